$title
* Driver and load inverters on $sections-section RC lines, $process process at $temp C
.lib "$spice_lib" $process
.temp $temp
.param vdd=$supply tramp=$ramp tedge=$edge_at vfrom=0 vto=$supply
.param $line_params

$driver
$load
vsupply vdd 0 {vdd}
vin in 0 pwl(0 {vfrom} {tedge} {vfrom} {tedge+tramp} {vto})
xdriver in near vdd 0 $driver_name
$line
xload far load_out vdd 0 $load_name
$coupled

.control
set num_threads=1
set numdgt=9
save $saved
$sweep
.endc
.end
