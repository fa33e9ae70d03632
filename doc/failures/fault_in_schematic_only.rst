Planted fault missed once the benches simulated the drawn core
==============================================================

In the fresh-clone CI run of 17:19 to 18:06 on 2026-12-20, the planted
sign_column_orientation fault of signoff/silver_tally.toml was not caught:
no item of transfer_dac_balance went from pass to fail, and silver_tally
ended SIGNOFF FAIL.

Cause. The fault's patch changed spice/shift_add.spice alone. That run was
the first in which the benches simulated shift_add from its extracted
layout, so the patched schematic reached only the LVS netlist, and the
simulated core was the unpatched one.

Fix. The patch now plants the same slip in the schematic and in the layout
script (the sign column's C3 cases drawn like the other columns), as a
designer who miswired the schematic would have drawn it, so LVS still
matches. The fault entry rebuilds the extracted core (`make
build/extracted/shift_add_merged.spice`). Its patched core, built and run by
hand with `signoff sim ... shift_add_residue --corner tt`, read a DAC
balance of 220 MAC units against 2, and the fresh-clone runs of 18:48 and
19:37 caught the fault.
