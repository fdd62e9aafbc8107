* arc.sp  delay, slew and supply charge of sensitised arcs
* $cell at $corner, written by $command
$models
.include $netlist
.temp $temp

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

xcell $ports $cell

.control
set num_threads=1
rusage netloadtime
$steps
.endc
$includes
.end
