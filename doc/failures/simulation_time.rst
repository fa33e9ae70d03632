Simulation time of the whole circuit
====================================

The first one-conversion deck of the whole circuit at tt (275 ns of
simulated time, sar_ctrl through d_cosim) took 16 minutes of CPU, against the
one minute a conversion that the CPU budget assumed.

Cause. The circuit has about 10,200 equations, most of them in kit standard
cells, and ngspice used the Sparse 1.3 solver. It also cuts the truncation
tolerance trtol from 7 to 1 when XSPICE devices are present, which doubled the
number of time points. Each clock edge cost 120 to 250 time points, and the
array's ten write registers and the bench's clocked load registers were
clocked on every edge.

Fix. The decks of the whole circuit run with `.options klu xtrtol=7` (KLU
halved the time, xtrtol another 1.7 times). The bench loads CODE, DONE and BUSY
with one gate input each instead of clocked registers, and the array's address
and data registers take their clock through kit clock gates only in a write
cycle. The same deck then took 6.7 minutes of CPU, about 1.5 s a nanosecond.
KLU is set in these decks only, because it failed on the tgate_track deck
(time step too small), which runs with Sparse.
