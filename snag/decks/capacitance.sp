* ---------------------------------------------------------------------------
* capacitance.sp  input charge over swing, outputs unloaded
* ---------------------------------------------------------------------------
* The steps run on the batch circuit, so they cost no second model load.

* pin $pin
alterparam snag_ramp=$ramp
alterparam snag_width=$width
alterparam snag_period=$period
$levels
$loads
$initial
reset
tran $step $stop 0 $step
meas tran charge_rise integ i(vin_$pin) from=$start_1 to=$start_2
meas tran charge_fall integ i(vin_$pin) from=$start_2 to=$stop
echo "$number $$&charge_rise $$&charge_fall" >> capacitance.txt
destroy all
