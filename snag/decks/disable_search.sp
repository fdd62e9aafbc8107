* SNAG disable criterion search: $cell at $corner, A $level, written by $command
* ---------------------------------------------------------------------------
* disable_search.sp  ebufn_8 released against a pull to the other rail
* ---------------------------------------------------------------------------
$models
.include $netlist
.temp $temp

* ngspice's own iteration limits, stated because they bound every run
.options itl1=100 itl2=50 itl4=10

.param snag_vdd=$vdd snag_start=$start snag_ramp=$ramp snag_width=$width snag_period=$period
.param r_pull=1000 c_load=0

* supplies
vpwr VPWR 0 {snag_vdd}
vpb  VPB  0 {snag_vdd}
vgnd VGND 0 0
vnb  VNB  0 0

* inputs
vdata   $data   0 $data_level
venable $enable 0 pulse(0 {snag_vdd} {snag_start} {snag_ramp} {snag_ramp} {snag_width} {snag_period})

* Z through the current probe, pull and load
$probe
rpull $net $rail {r_pull}
cload $net 0 {c_load}

xcell $ports $cell

.control
set num_threads=1
rusage netloadtime
$steps
.endc
.end
