Departures from the architecture
================================

The window order, the follower bias of V_RWL, the pattern sets' ends and the
spread of k are part of the architecture as built. The three departures of
the drawn core below came later. A review of the drawn core read each of them
against the specification, accepted all three, and the architecture now
carries them, so none stands in signoff/pending any more.

One drawn core. The DAC's track and orientation switches moved from a block
of their own (cdac) into shift_add, which already held the DAC capacitors.
Every switch that touches a plate is then drawn with the array, and one TRK
and one TRKB driver (inv_8) serve every plate, so the columns and the DAC see
the same switch edges. The DAC remains a separate group of capacitors and
switches inside the core. A second reason is the sign-off's netlist: with
both blocks listed as cells, it wrote the shared switch subcircuits twice and
ngspice rejected the deck. The review found that every handover still keeps
half a cycle, and that a reset which ties RBLR to a SUM node for 2 to 3 ns
discards that conversion anyway.

Pad top plates and bitline restore. A pad's top plate goes to VREF through a
TRK switch instead of sitting on VREF, so every bitline holds the same
capacitance once TRK has opened, and every bitline goes back to VREF once its
bottom plates are off it (see doc/failures/transfer_offset.rst). The coupled
charge on the held plates matches within about 0.15 MAC units at MAC = 112.
After the restore a pad's floating top plate rises with its bitline, to about
2.25 V at ff_hot, so the well junction of its PMOS TRK switch is forward
biased until TRK closes again. A pad's charge is never transferred, and the
crossed corner ff at 1.7 V and 85 C, where that junction is biased furthest,
holds the shift_add_residue rows (doc/crossed_corners.rst).

A slice for every bitline. The architecture draws all 160 capacitor units
as one common-centroid array. The drawn core gives each bitline a slice of
32 units instead, split into parts of 1, 1, 2, 4, 8 and 16 units the way the
DAC is, with each part's switches directly below and above its own columns.
The first core, drawn as one array, ran every plate on long buses and put
315 to 391 fF of wiring on each bitline. The slices bring that to 138 to
147 fF (doc/failures/shift_add_parasitics.rst). The cost is that a gradient across
the 380 um of the array now moves the column weights against the DAC. Each
part sits where the DAC part of its size sits in its own slice, so a gradient
of the MIM capacitance must reach 6 to 14 % per 100 um to move one MAC unit.
No bench simulates such a gradient.

Benches. mac and ripple are plain decks again, one ngspice process for each
corner. The second weight set is written through the write path inside the
same transient, and the ripple level steps between conversions.
