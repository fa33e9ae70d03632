* the shared rail from vdd_src through the package's resistance and
* inductance, with the on-chip decoupling and its series resistance
rsupply vdd_src vdd_pkg 0.5
lsupply vdd_pkg vdd 0.5n
cdecap vdd vdd_esr 200p
resr vdd_esr 0 1
