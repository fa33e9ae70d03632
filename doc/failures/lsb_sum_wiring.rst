LSB below 6 mV once the measured SUM wiring was in
==================================================

With the plate and wire loads measured on the redrawn shift_add in its
schematic, the mac bench at ss_cold read lsb_at_comparator as 5.97 mV against
the specification's 6 mV (`signoff sim signoff/silver_tally.toml mac
--corner ss_cold`, 2026-12-20, schematic).

Cause. The SUM nodes run across the whole core and carry about 290 fF of
wiring a side, where the former estimate was 40 fF. The last DAC step is
shared over that extra capacitance, so one LSB at the comparator shrank.

Fix. The replica stack of rwl_bias now takes 1.1 IBIAS (MPREP W = 2.2 um
against MPIN's 2 um), so V_RWL rises and an on cell draws about 1.1 IBIAS.
k rose by about 5 % at every corner in the rwl_droop bench (44.9 to 47.1 mV
at ss_cold), and the fresh-clone CI run of 13:10 read 6.32 mV at ss_cold
(schematic). The idle-row dummies were resized with it
(doc/failures/dummy_row_load.rst). At 1.2 IBIAS the droop pattern missed at
ff_hot, so the bias stays at 1.1. Less SUM wiring in the layout would win the
margin back without the extra current, and has not been tried.
