Figures that moved between two runs of the same decks
=====================================================

The fresh-clone CI runs of 17:19 and 18:48 on 2026-12-20 ran the same decks
and gave slightly different figures: energy 31.514 against 31.512 pJ, the
ss_cold stack margin 612.9 against 613.0 mV, and the 50 mV ripple at ss_cold
0 against 1 LSB.

Cause. Each build extracts the drawn shift_add again, and Magic writes the
wiring capacitors of the same layout in another order on every run (two
extractions in a row began with different capacitors). The two netlists
held the same devices and the same capacitors, and the order of a netlist's
elements moves the simulator's rounding.

Fix. scripts/merge_parallel.py writes the capacitors after the devices, each
with its nets in sorted order and all sorted by their nets. Two extractions
of the layout then gave the same netlist byte for byte, and a test feeds the
same capacitors in two orders. The run of 19:37 was on that tree; a fourth
run to show that its figures repeat was not made.
