Whole-conversion mismatch
=========================

Every device of the macro draws its own mismatch (the kit's mismatch
models, one fixed seed a sample) and the whole circuit converts the four
patterns below at tt. Each entry is the code read less the ideal code,
in LSB. The comparator is the extracted layout, and everything else is
the schematic with estimated wire loads.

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
     - -1
     - -1
     - +0
     - -1
     - +0
     - -1
     - +0
     - -1
     - -1
   * - 7
     - 1
     - +0
     - +0
     - +0
     - +0
     - +0
     - +1
     - +0
     - +1
     - +0
     - +0
   * - 0
     - 0
     - -1
     - +0
     - +0
     - +0
     - -1
     - +0
     - -1
     - +0
     - +0
     - -1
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
