Shift-only counter passed an unknown START into the count
=========================================================

To take the hold term out of the cycle counter, we first wrote it as a plain
shift with bit 0 loaded from ``~count[4] & (taken | count[0])``. The gate
netlist lost ten cells, but the reset test of sar_ctrl in Icarus reported 61
unknown outputs and 143 failures, starting with BUSY unknown right after the
power-up reset.

Cause. The test powers up with START unknown. The gate of the counter clock
is unknown too until hold_fall has seen a falling edge, so the counter takes
an edge just after RST_N rises. The old ``if (taken)`` form held the count at
00000 when taken was unknown, but the expression passed the unknown straight
into bit 0, and from there into every decoded output. The same form also made
the idle term of taken redundant, so the test that drops that term from the
RTL no longer failed.

Fix. Bit 0 is now set by ``if (taken)`` and otherwise keeps
``count[0] & ~count[4]``. An unknown START holds the count at 00000 as before.
Without the idle term, a START in the second half of a conversion would set
bit 0 among the falling bits, so the mutation test fails again. The netlist
keeps the smaller next-state logic (90 cells against 101). The reset test
reports 0 unknown outputs and 0 failures, and all 45 tests of ``make test``
pass.
