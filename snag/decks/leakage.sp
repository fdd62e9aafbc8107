* ---------------------------------------------------------------------------
* leakage.sp  supply power of one input state
* ---------------------------------------------------------------------------
* reset applies the levels and keeps the deck's options, so the operating
* point is solved at the gmin of every step (deck.py).

* state $state
$levels
$initial
reset
op
let snag_power = -$vdd * (i(vpwr) + i(vpb))
echo "$number $$&snag_power" >> leakage.txt
destroy all
