One d_cosim transient per ngspice process
=========================================

The mac and ripple decks were first written to run two and six transients in
one ngspice process, changing the weight set and ripple level with
alterparam and reset between them.

Cause. After a reset, the d_cosim instance of sar_ctrl reports "This VVP
simulation has already run and can not be reused" and drives nothing, so
every transient after the first converts nothing. No way round it was found
in ngspice 45.

Fix. mac and ripple are command benches. scripts/spice_runs.py writes one deck
for each weight set and ripple level from the same bench deck, runs them as
separate ngspice processes side by side (one thread each), and gathers their
codes. The weights are still set by initial conditions.
