$title
* The driver inverter into a lumped load at the Liberty table's index points, $process process at $temp C
.lib "$spice_lib" $process
.temp $temp
.param vdd=$supply tramp=$ramp tedge=$edge_at vfrom=0 vto=$supply

$driver
vsupply vdd 0 {vdd}
vin in 0 pwl(0 {vfrom} {tedge} {vfrom} {tedge+tramp} {vto})
xdriver in out vdd 0 $driver_name
cload out 0 $load

.control
set num_threads=1
set numdgt=9
save v(in) v(out)
$sweep
.endc
.end
