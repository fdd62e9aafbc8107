* ---------------------------------------------------------------------------
* point.sp  one grid point, both input edges
* ---------------------------------------------------------------------------
* The input rises at start_1 and falls at start_2. Edge 1 and edge 2 name
* the output edges that follow, rise or fall by the arc's sense.

* point $number: $input to $output, state $state, slew $slew ns, load $load pF
alterparam snag_ramp=$ramp
alterparam snag_width=$width
alterparam snag_period=$period
$levels
$loads
$initial
reset
tran $step $stop 0 $step
meas tran delay_1 trig v($input) val=$half rise=1 td=$start_1 targ v($output) val=$half $edge_1=1 td=$start_1
meas tran slew_1 trig v($output) val=$from_1 $edge_1=1 td=$start_1 targ v($output) val=$to_1 $edge_1=1 td=$start_1
meas tran delay_2 trig v($input) val=$half fall=1 td=$start_2 targ v($output) val=$half $edge_2=1 td=$start_2
meas tran slew_2 trig v($output) val=$from_2 $edge_2=1 td=$start_2 targ v($output) val=$to_2 $edge_2=1 td=$start_2
let snag_supply = i(vpwr) + i(vpb)
meas tran charge_1 integ snag_supply from=$start_1 to=$start_2
meas tran charge_2 integ snag_supply from=$start_2 to=$stop
meas tran level_1 find v($output) at=$start_2
meas tran level_2 find v($output) at=$end
echo "$number $$&delay_1 $$&slew_1 $$&delay_2 $$&slew_2 $$&charge_1 $$&charge_2 $$&level_1 $$&level_2" >> points.txt
destroy all
