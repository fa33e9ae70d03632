Columns read 4 % strong against the replica
===========================================

The mac bench at tt gave a per-column gain error of up to 4.3 % against the
replica, and MAC = 112 read 29 instead of 28 on the main bench. The drop per
on cell in mid-window ranked exactly with the number of pad units on a
bitline: RBL0 (28 pads) fastest, RBL3 and RBLR (none and one) slowest.

Cause. The bottom plate of a column or DAC unit carries its track switch and
two open transfer or orientation switches. A pad unit had only a dummy track
switch, so each pad unit was two switch junctions light, about 33 fF on RBL0.

Fix. Each pad unit now has a dummy sum_switch unit with both sides on its
bitline. The all-rows-on pattern then gave 0.10 to 0.49 % at tt (a
one-conversion deck of the mac bench, run after the change).
