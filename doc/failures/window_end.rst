Replica bitline fell on after the window closed
===============================================

In the first whole-circuit run at tt, RBLR fell a further 113 mV in the
nanosecond after TRK opened, while the column bitlines moved 7 to 14 mV.

Cause. sar_ctrl took RDEN down after TRK. Once the top plates float, a bitline
keeps only its pads and wiring, so the replica bitline (one pad unit) and
RBL3 (none) lose most of their capacitance while their wordlines are still
falling. The extra swing enters the transferred charge through the bottom-plate
parasitics, and it is not in proportion between the bitlines. The replica
wordline made it worse, because its driver was the same as a data row's but
carries sixteen read ports instead of four.

Fix. RDEN now falls first on cycle 2's rising edge and ends the window on every
bitline at once. TRK follows through two kit delay cells inside sar_ctrl, about
a nanosecond later, so no bitline moves once its plates float. The replica
wordline driver is four times as strong (m = 4), so RWLR falls with the same
time constant as a data row. The extra fall of RBLR after the window dropped to
47 mV on the next run, and the per-cell drop of the columns and the replica
agree within 3.5 % at small column counts (one-conversion deck at tt).
