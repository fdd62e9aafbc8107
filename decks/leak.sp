* leak.sp  supply power at every input state
* Included by arc.sp. The default gmin of 1e-12 S is kept, as in a plain
* ngspice run, and it sets most of the leakage of small hvt cells at tt.
.control
$steps
.endc
