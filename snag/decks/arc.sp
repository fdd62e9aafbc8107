* SNAG batch deck: $cell at $corner, written by $command
* ---------------------------------------------------------------------------
* arc.sp  delay, slew, charge and leakage of one cell
* ---------------------------------------------------------------------------
$models
.include $netlist
.temp $temp

* ngspice's own iteration limits, stated because they bound every run, and
* the gmin of every step (deck.py)
.options itl1=100 itl2=50 itl4=10 gmin=$gmin

.param snag_vdd=$vdd snag_start=$start snag_ramp=$ramp snag_width=$width snag_period=$period
$levels
$load_values

* supplies
vpwr VPWR 0 {snag_vdd}
vpb  VPB  0 {snag_vdd}
vgnd VGND 0 0
vnb  VNB  0 0

* inputs and loads
$sources
$loads
$three_state

xcell $ports $cell

.control
set num_threads=1
rusage netloadtime
$steps

* ngspice's own peak size, last so that it covers every step of the batch
rusage space
.endc
.end
