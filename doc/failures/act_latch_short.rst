The activation latch was shorted to its own input
=================================================

The main bench at tt read 8 for its second conversion, whose vector
(MAC = 56, code 14) is replaced one cycle after the START edge by one with
MAC = 7. The code belonged to neither vector.

Cause. read_frontend named the latch outputs act0 to act15, beside its ports
ACT0 to ACT15. SPICE ignores case, so each latch drove its own input node and
ACT reached the row drivers unlatched. The mac and ripple benches hold ACT
steady through a conversion and could not see it.

Fix. The held nodes are named act_held0 to act_held15. A check over every
block of the project for a node that differs from a port only in case found
no other. The late-vector case of the main bench is the test that found it.
