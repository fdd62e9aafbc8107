* ---------------------------------------------------------------------------
* off_capacitance.sp  three-state output charge over swing, driver off
* ---------------------------------------------------------------------------
* The output's drive source moves the pin through a 1 ohm resistor while
* the inputs hold the driver off.

* output $output, state $state
alterparam snag_ramp=$ramp
alterparam snag_width=$width
alterparam snag_period=$period
$levels
$loads
$initial
reset
tran $step $stop 0 $step
meas tran charge_rise integ i(vdrive_$output) from=$start_1 to=$start_2
meas tran charge_fall integ i(vdrive_$output) from=$start_2 to=$stop
echo "$number $$&charge_rise $$&charge_fall" >> off_capacitance.txt
destroy all
