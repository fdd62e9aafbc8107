* ---------------------------------------------------------------------------
* disable_search_step.sp  one pull, load and slew of the criterion search
* ---------------------------------------------------------------------------
* The operating point is solved with the enable pin low, so Z starts at its
* driven level. The pin rises at start. Every threshold is timed from its
* 50% crossing, and the enabled current and level are read at start.

* step $number: pull $kohm kohm, load $load pF, slew $slew ns
alterparam snag_ramp=$ramp
alterparam snag_width=$width
alterparam snag_period=$period
alterparam r_pull=$ohm
alterparam c_load=$farad
reset
tran $step $stop 0 $step
meas tran on_current find i(vprobe) at=$start
meas tran on_level find v($output) at=$start
$measures
echo "$number $$&on_current $$&on_level $values" >> search.txt
destroy all
