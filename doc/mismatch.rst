Whole-conversion mismatch
=========================

Every device instance of the macro draws its own mismatch (the kit's
mismatch models, one fixed seed a sample) and the whole circuit converts
the four patterns below at tt. Each entry is the code read less the ideal
code, in LSB. The comparator and shift_add are their extracted layouts;
in shift_add the fingers of each switch and the units of each capacitor
are merged into one instance, which draws one mismatch for the whole
part, as the schematic's instances with m do. Everything else is the
schematic with estimated wire loads.

Run: ``signoff sim signoff/silver_tally.toml mismatch --corner tt --samples 10 -j 4`` on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - MAC
     - ideal code
     - seed 1
     - seed 2
     - seed 3
     - seed 4
     - seed 5
     - seed 6
     - seed 7
     - seed 8
     - seed 9
     - seed 10
   * - 56
     - 14
     - -1
     - +0
     - -1
     - -1
     - -1
     - -1
     - -1
     - -1
     - +0
     - +0
   * - 7
     - 1
     - +0
     - +1
     - +0
     - +0
     - +0
     - +0
     - +0
     - +1
     - +1
     - +1
   * - 0
     - 0
     - +0
     - +0
     - -1
     - +0
     - +0
     - -1
     - +0
     - +0
     - +0
     - +0
   * - -128
     - -32
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0

The largest error over every seed and pattern is 1 LSB.

This page is written by scripts/mismatch_record.py from the run above.
