* ---------------------------------------------------------------------------
* disable.sp  disable edge of one three-state slew
* ---------------------------------------------------------------------------
* The start time moves to let the pull settle the output, and is put back
* for the steps that follow.

* disable $number: $input to $output, state $state, slew $slew ns
alterparam snag_start=$settle
alterparam snag_ramp=$ramp
alterparam snag_width=$width
alterparam snag_period=$period
$levels
$loads
$initial
$pull
reset
tran $step $stop 0 $step
meas tran current find i(vprobe_$output) at=$start_1
meas tran settled find i(vprobe_$output) at=$before
let snag_cut = current * $share
meas tran delay trig v($input) val=$half $in_1=1 td=$start_1 targ i(vprobe_$output) val=$$&snag_cut $current_edge=1 td=$start_1
meas tran level find v($output) at=$end
echo "$number $$&current $$&settled $$&delay $$&level" >> disable.txt
alterparam snag_start=$start
destroy all
