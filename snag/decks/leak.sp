* leak.sp  supply power at every input state
* Included by arc.sp, so it runs last on the batch circuit. The steps set
* gmin to 1e-15 S first, because the default carries most of the off current.
.control
$steps
.endc
