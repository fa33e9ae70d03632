Pad bitline diffusion counted again in the extracted core
=========================================================

The drawn shift_add missed its three rows on the extracted core: the SUM
residue at MAC = 0 read 1.09 MAC units at fs_hot against 1, and the DAC
balance -2.78 and -2.27 MAC units against 2 (`signoff run
signoff/shift_add.toml`, 2026-12-20). The schematic with the measured wire
loads met all three at every corner.

Cause. In Magic's netlist as the sign-off writes it, one shorted dummy on
each pad bitline (a switch whose drain and source are both that bitline; the
pad bitlines carry one for every pad unit and switch kind, 32 to 56 of them)
carries the bitline's whole diffusion on its source: as = 11.92 um2 of n
diffusion on RBL0, which is the total that the same extraction written with
distributed areas (ext2spice -d) gives the net. The other terminals on the
net still carry their own areas, so the net's diffusion is counted about one
and a half times: summed over the terminals on RBL0, that netlist holds 18.2
um2 of n diffusion and 18.4 um2 of p diffusion, where the distributed one
holds 11.9 and 12.1 um2. RBL3, with four shorted dummies, holds 4.5 and 2.6
um2 in both. The extra junction capacitance made RBL0 to RBL2 about 2 % heavy against RBL3
and RBLR. The wire and plate capacitances of the two netlists agree
(3,206 fF in all, and the same on every bitline and SUM node).

The previous fix, a shorted balance switch on RBL3 and RBLR, met the rows on
that netlist but would have left those two bitlines about 1 % heavy on
silicon, and was taken out.

Fix. The project extracts the core itself (layout/extract_shift_add.tcl):
the same flattened Magic extraction with distributed junction areas. Its
nets take the names of the sign-off's extraction, and the fingers of each
switch are merged into one instance with m (scripts/merge_parallel.py),
1,988 kit devices into 227. signoff/shift_add.toml and
signoff/silver_tally.toml name that netlist as the core's `extracted`
netlist. Runs of the shift_add_residue bench with `signoff sim` on
2026-12-20, in MAC units:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - residue
     - DAC balance low
     - DAC balance high
   * - Magic, one device a finger
     - tt
     - 0.746
     - -1.578
     - -1.030
   * - the same, fingers merged
     - tt
     - 0.750
     - -1.578
     - -1.038
   * - distributed areas, fingers merged
     - tt
     - 0.609
     - -0.357
     - 0.014
   * - distributed areas, fingers merged
     - ss_cold
     - 0.458
     - 0.392
     - -1.318
   * - distributed areas, fingers merged
     - ff_hot
     - 0.780
     - -1.158
     - 0.612
   * - distributed areas, fingers merged
     - sf_cold
     - 0.369
     - 0.673
     - -1.039
   * - distributed areas, fingers merged
     - fs_hot
     - 0.864
     - -1.463
     - 0.913

The first two rows show that merging the fingers keeps the result (within
0.01 MAC units) and took the run from 216 to 24 s of CPU. Merging keeps each
group's summed junction area and the sidewall that the kit's model sees (PS
less W for each finger, none below zero); with plain means it took W off the
sidewall once per finger, and the DAC balance moved by 0.28 MAC units.
