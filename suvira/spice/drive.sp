$title
* Driver and load inverters on a $sections-section RC line, $process process at $temp C
.lib "$spice_lib" $process
.temp $temp
.param vdd=$supply tramp=$ramp trise=$rise_at tfall=$fall_at
.param $line_params

$driver
$load
vsupply vdd 0 {vdd}
vin in 0 pwl(0 0 {trise} 0 {trise+tramp} {vdd} {tfall} {vdd} {tfall+tramp} 0)
xdriver in near vdd 0 $driver_name
$line
xload far load_out vdd 0 $load_name

.control
set num_threads=1
set numdgt=9
$sweep
.endc
.end
