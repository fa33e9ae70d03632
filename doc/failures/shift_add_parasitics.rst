Residue and DAC balance on the first drawn core
===============================================

The first drawn shift_add passed DRC, LVS and extraction, but in the
fresh-clone CI run of 2026-12-20 `signoff/shift_add.toml` read the SUM
residue at MAC = 0 as 0.40 to 1.27 MAC units on the extracted core, 1.27 at
fs_hot against a limit of 1. The schematic read 0.01 to 0.29.

Cause. In the first core all 160 units sat in one 20 x 8 common-centroid
array, two units to a run. Every run sent its bottom plate down on a metal3
track and its top plate up on a metal4 track to collector lines in the switch
banks below and above the array. The collector lines were lengthened so that
every bitline carried the same length of them, with a VSS shield between
each pair. Extraction put 6.4 to 7.2 fF of wiring on the bottom plate of each
column unit and 6.4 to 8.4 fF on its top plate, and up to 14 fF on the units
of b1 and b0, where the schematic assumed 0.6 and 0.2 fF. With that much
capacitance on the floating plates, the channel charge that the track
switches leave on them no longer balanced between SUMP and SUMN.

Fix. The core was redrawn so that every plate reaches its switches directly:

- Every bitline owns a slice of 32 units, in parts of 1, 1, 2, 4, 8 and 16
  units, which is how the DAC divides. The five slices are drawn alike, so
  column 3 is built like the DAC with its pad unit, and column k like the DAC
  part of its size. A part sits in columns of two units.
- Each part's switches sit straight below (bottom plates) and above (top
  plates) its own columns. A column's plates reach their bus through one
  short drop, metal3 down and metal4 up, and each plate net has one bus.
- The ring row above and below each column is a dummy shorted onto the plate
  that passes through it. The ring's side columns are on VSS.

Three effects then showed on the extracted core that the schematic does not
have, and each was dealt with in the layout:

1. The extraction writes the diffusion of a shorted device a second time on
   that device. The pad bitlines carry the pads' shorted dummy switches, so
   RBL0 to RBL2 extracted about 2 % heavier than RBL3. Shorted balance
   switches of 4 and 2 units on RBL3 and RBLR evened the extracted loads out,
   but they would have made those two bitlines about 1 % heavy on silicon,
   so they were taken out again (see below). The core is now judged on the
   project's own extraction with distributed junction areas
   (doc/failures/dummy_diffusion.rst).
2. XFER, RSTS and the bitline restore switch while the DAC's plates float,
   and their lines passed under the replica slice. Their spines now run in an
   empty column right of that slice, so the lines start beyond the DAC.
3. Each switch's gate stub faced the next switch's first data strap, which in
   every part was the same SUM node, so TRK coupled 5.8 fF to SUMN and 1.6 fF
   to SUMP. Every other part is now drawn in reverse order (3.9 and 3.5 fF).

The table compares the two cores. Wiring figures are the sums of the
capacitors that `signoff extract signoff/shift_add.toml shift_add` wrote on
each net, less the 1.1 fF of plate-to-plate fringe that each unit has beside
its MIM. Tracking loads come from an AC analysis at 1 MHz of the extracted
netlist at tt, with TRK and TRKB high and every other node held, run from a
scratch deck that is not part of the project. The wiring part of a tracking
load is the load less that of the same netlist without its capacitors.

.. list-table::
   :header-rows: 1

   * - Figure
     - First core
     - Redrawn core
   * - bottom plate, column unit
     - 6.4 to 7.2 fF
     - 2.3 to 2.7 fF
   * - top plate, column unit
     - 6.4 to 8.4 fF
     - 2.0 to 2.4 fF
   * - bottom and top plate, b4 to b1 unit
     - 6.4 to 10.6 fF
     - 2.1 to 3.3 fF
   * - bottom and top plate, b0
     - 14.4 and 14.5 fF
     - 6.1 and 6.6 fF
   * - tracking load, RBL0 to RBL3
     - 1079 to 1089 fF
     - 910 to 913 fF
   * - tracking load, RBLR
     - 1154 fF
     - 912 fF
   * - wiring part of the tracking loads
     - 315 to 391 fF
     - 138 to 147 fF
   * - SUMP and SUMN wiring
     - 273 and 277 fF
     - 288 and 290 fF
   * - residue at MAC = 0
     - 0.40 to 1.27
     - 0.26 to 0.64
   * - columns against the DAC, MAC = -128
     - not run
     - -0.83 to 1.15
   * - columns against the DAC, MAC = 112
     - not run
     - -1.47 to 0.71

The residue and DAC figures of the redrawn core in the table come from
`signoff run signoff/shift_add.toml` on 2026-12-20 with the balance switches
in, in MAC units over tt, ss_cold, ff_hot, sf_cold and fs_hot. The
schematic's estimated plate and wire loads are the measured ones from the
same extraction.

Without the balance switches the same run reads the residue at 0.43 to 1.09
(1.09 at fs_hot), the columns against the DAC at MAC = -128 at -2.78 to
-0.43 and at MAC = 112 at -2.27 to -0.22, so all three rows miss on the
extracted core by what the double count puts on the pad bitlines. They stand
in signoff/pending with a reason that starts with 'tool:', and the same bench
on the schematic with the measured loads stands in for them: 0.53, -1.50 and
1.39 MAC units at fs_hot, the worst corner (`signoff sim
signoff/silver_tally.toml shift_add_residue` at the five corners, same day).
Those rows are now met on the project's own extraction with distributed
junction areas, at the five corners and at the six crossed ones
(doc/failures/dummy_diffusion.rst).

The array is no longer one common-centroid array, since every bitline has
its own slice. A gradient across the 380 um of the array would move the
column weights against the DAC, which no bench here simulates. The dummy
ring is also open where the spines cross it.
