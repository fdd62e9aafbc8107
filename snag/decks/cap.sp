* cap.sp  input charge over swing, output unloaded
* Included by arc.sp, so it runs on the batch circuit without a second
* model load.
.control
$steps
.endc
