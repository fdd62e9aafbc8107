* SNAG threshold sweep, drain at 50 mV, bulk at source
* ---------------------------------------------------------------------------
* vth.sp  constant-current threshold sweep
* ---------------------------------------------------------------------------
$header

* gate drive, inverted for PMOS
vg  g   0  dc 0
ep  gp  0  g 0 -1

* devices under test
$devices

.control
set num_threads=1
set wr_singlescale
set numdgt=12
dc vg 0 $stop $step
wrdata $output $currents
.endc
.end
