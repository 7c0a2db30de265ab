$title
* On-current of each driver's n and p side, as the driver writer draws it, beside bare devices of its fingers
.lib "$spice_lib" $process
.temp $temp

$subckts
$instances

.control
set num_threads=1
set numdgt=9
op
$prints
.endc
.end
