Codes read high at the hot corners
==================================

The first fresh-clone CI run read MAC = 0 as code 1 and MAC = 112 as 30 on
the main bench at fs_hot, and the mac bench read MAC = -120 as -31 at ff_hot.
A residue figure was added to main and mac: SUMP less SUMN just after XFER on
every MAC = 0 conversion, in MAC units (a quarter of the last DAC step of the
same conversion). With the first cut, `signoff sim signoff/silver_tally.toml
main --corner fs_hot` gave 8.3 MAC units on 2026-12-20.

Cause. When TRKB opens, the top plates already float, so whatever channel
charge of the bottom-plate switches stays on a bottom-plate node is carried
to a SUM node at transfer. That charge spreads over the bitline and the
bottom plates still joined to it. RBL0 to RBL2 kept their pad units with the
top plate on VREF, a large capacitance that took most of it, while RBL3 has
no pads, so CB3 kept about half of the charge of its 32 switches and put it
on SUMP. The bottom plate rose about 300 mV when TRKB opened. The lvt PMOS of
each switch (1 x 0.35 um) carried most of that charge at 1.4 V.

A block bench was written for this, benches/shift_add_residue.sp: precharge
leaves and current sinks stand in for the array, and after transfer the DAC
capacitors connect as the SAR would cancel MAC = -128 and MAC = 112, so the
bench prints the offset at MAC = 0 and the columns against the DAC at both
ends. It runs in about 10 s. Each line below is one run of
`signoff sim signoff/silver_tally.toml shift_add_residue --corner C` on
2026-12-20, in MAC units (offset, low end, high end).

.. list-table::
   :header-rows: 1

   * - Circuit
     - tt
     - fs_hot
   * - first cut
     - 7.5, -7.8, -0.6
     -
   * - pad tops switched by TRK
     - -0.23, -5.3, 6.5
     -
   * - and the bottom-plate PMOS at 0.42 x 0.35 um
     - -0.01, -0.29, 0.87
     - 0.00, -1.35, 2.09
   * - DAC switches moved into shift_add, one inv_2 for TRK and TRKB
     - -0.01, -0.51, 1.11
     - 0.03, -1.90, 2.58
   * - the same with inv_8 drivers
     - 0.14, -0.24, 0.45
     - 0.26, -1.79, 1.97

Two compensation schemes were tried and dropped: a half-size tgate with
inverted controls on every bottom plate (-5.5, -1.1, 10.8 at tt) and a
half-size lvt PMOS on every bottom plate (-1.7, 1.6, 1.9 at tt). Both
cancel at one bottom-plate voltage and add charge at the others.

Fix. A pad's top plate now goes to VREF through a TRK switch of its own, so
after TRK every bitline keeps the same capacitance and every capacitor unit
keeps the same share of the switch charge. The offset then falls to the
imbalance of 32 units on SUMP against 28 on SUMN. The bottom-plate PMOS is
now 0.42 x 0.35 um, the smallest lvt device, which cuts the charge left at
1.4 V by about six. The tgate_track bench at ss_cold then gives 1.25 mV
(limit 2 mV) instead of 0.015 mV. On the whole circuit at tt, a two-conversion
deck of the mac bench gave a residue of 0.008 MAC units at reltol 1e-4.

The crossed corner ff_hot_lv (ff, 1.7 V, 85 C) then read -2.4, -2.3 and 5.4
MAC units: with only 1.7 V on its gate, the off lvt PMOS leaked each plate
toward its discharged bitline for the rest of the conversion. shift_add now
returns every bitline to VREF through a small PMOS once TRKB has turned the
switches off (a delay cell behind TRKB_N keeps the two apart), so an open
switch holds only the few tens of mV between a plate and VREF. The same
bench then gave 0.15, -1.01 and 1.39 at ff_hot_lv and 0.29, -1.15 and 1.29
at fs_hot. What is left is the columns against the DAC at the hot corners,
about 1.3 MAC units at full scale.
