Departures from the architecture
================================

The window order, the follower bias of V_RWL, the pattern sets' ends and the
spread of k are now part of the architecture as built. The departures below
came later, and each stands in signoff/pending until the architecture is
reviewed again.

One drawn core. The DAC's track and orientation switches moved from a block
of their own (cdac) into shift_add, which already held the DAC capacitors.
Every switch that touches a plate is then drawn with the array, and one TRK
and one TRKB driver (inv_8) serve every plate, so the columns and the DAC see
the same switch edges. The DAC remains a separate group of capacitors and
switches inside the core. A second reason is the sign-off's netlist: with
both blocks listed as cells, it wrote the shared switch subcircuits twice and
ngspice rejected the deck (see signoff/pending, row one_core).

Pad top plates and bitline restore. A pad's top plate goes to VREF through a
TRK switch instead of sitting on VREF, so every bitline holds the same
capacitance once TRK has opened, and every bitline goes back to VREF once its
bottom plates are off it (see doc/failures/transfer_offset.rst).

A slice for every bitline. The architecture draws all 160 capacitor units
as one common-centroid array. The drawn core gives each bitline a slice of
32 units instead, split into parts of 1, 1, 2, 4, 8 and 16 units the way the
DAC is, with each part's switches directly below and above its own columns.
The first core, drawn as one array, ran every plate on long buses and put
315 to 391 fF of wiring on each bitline. The slices bring that to 138 to
147 fF (doc/failures/shift_add_parasitics.rst). The cost is that a gradient across
the 380 um of the array now moves the column weights against the DAC, which
no bench simulates (see signoff/pending, row slices).

Benches. mac and ripple are plain decks again, one ngspice process for each
corner. The second weight set is written through the write path inside the
same transient, and the ripple level steps between conversions.
