* ---------------------------------------------------------------------------
* three_state.sp  enable edge of one three-state point
* ---------------------------------------------------------------------------
* The output starts at the other rail by its initial condition, because a
* disabled output that drives only its load floats between the rails.

* point $number: $input to $output, state $state, slew $slew ns, load $load pF
alterparam snag_ramp=$ramp
alterparam snag_width=$width
alterparam snag_period=$period
$levels
$loads
$initial
reset
tran $step $stop 0 $step
meas tran delay_1 trig v($input) val=$half $in_1=1 td=$start_1 targ v($output) val=$half $edge_1=1 td=$start_1
meas tran slew_1 trig v($output) val=$from_1 $edge_1=1 td=$start_1 targ v($output) val=$to_1 $edge_1=1 td=$start_1
meas tran level_1 find v($output) at=$end
echo "$number $$&delay_1 $$&slew_1 $$&level_1" >> three_state.txt
destroy all
