* ---------------------------------------------------------------------------
* leakage.sp  supply power of one input state
* ---------------------------------------------------------------------------
* reset restores the deck's options, so gmin is set after it. ngspice's
* default gmin of 1e-12 S would carry most of the off current of small hvt
* cells. These steps come last, because the lowered gmin stays set.

* state $state
$levels
$initial
reset
option gmin=$gmin
op
let snag_power = -$vdd * (i(vpwr) + i(vpb))
echo "$number $$&snag_power" >> leakage.txt
destroy all
