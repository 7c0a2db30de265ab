$title
* Ideal step into the $sections-section RC line alone, far end open
.param $line_params

vin near 0 pwl(0 0 $step_rise 1)
$line

.control
set num_threads=1
set numdgt=9
tran $tstep $stop 0 $tmax
meas tran m_line_far_end_v max v(far)
if m_line_far_end_v > 0.5
  meas tran m_line_delay when v(far)=0.5 rise=1
  let line_delay = m_line_delay - $step_rise / 2
  print line_delay
end
let line_far_end_v = m_line_far_end_v
print line_far_end_v
.endc
.end
