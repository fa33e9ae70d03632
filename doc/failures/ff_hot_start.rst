mac and ripple failed to start at ff_hot
========================================

In the first full CI run every mac and ripple process at ff_hot stopped after
26 fs with "Timestep too small", on a storage node or the boost node.

Cause. These decks set the weights by initial conditions and start with uic,
so every other node starts at 0 V, the rail included, while the supply source
behind the package resistance and inductance is already at 1.9 V. The stored
cells then fought their own rail, and at ff_hot the step could not converge.
main starts from a supply ramp and tt and ss_cold got through.

Fix. mac and ripple set initial conditions on the rail nodes too, so the run
starts with the rail charged. A one-conversion probe and the full mac and
ripple benches then ran at ff_hot.
