Departures from the architecture
================================

Each of these was made while building the first whole-circuit cut. Each
stands in signoff/pending until the architecture is reviewed again.

Pattern sets. The sixteen converter patterns were to reach both MAC = -128 and
MAC = 112 with two weight sets, set A holding every weight from -8 to 7 once.
Set A reaches only -36 to 28, and the two extremes need every row at -8 and
every row at 7, so a single set B can reach one of them. Set B holds -8 in
every row, which takes the sign column and the replica to full scale together
and gives column 3 alone at half scale (MAC = -64). MAC = 112 is reached by
the main bench, which writes 7 into every row.

Order at the end of the window. RDEN falls on cycle 2's rising edge and TRK
follows about a nanosecond later, the reverse of the plan's order (see
doc/failures/window_end.rst).

V_RWL bias. V_RWL comes from a source follower from VDD biased by a replica of
the read port, boosted to sixteen times IBIAS from START until the window
closes, instead of a diode-connected copy at eight times IBIAS, which could
not refill the 1 pC that the wordlines draw in each conversion.

Switches. Only the bottom-plate track switches use low-threshold devices. The
top-plate track, transfer, orientation and SUM reset switches use
standard-threshold devices (see doc/failures/dac_leakage.rst).

Benches. mac and ripple are command benches that run one ngspice process for
each weight set and ripple level, because the d_cosim view of sar_ctrl runs
only one transient in a process (see doc/failures/cosim_single_transient.rst).
