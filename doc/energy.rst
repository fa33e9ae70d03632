Energy per conversion
=====================

The energy row of the specification is judged on ``conversion_pj`` of the
energy bench at tt. The bench runs the whole macro with sar_ctrl as
transistors and integrates the charge drawn over one 200 ns conversion slot
from the START edge, on the worst pattern (every weight -1, every row
active). Each block is fed from a supply of its own, every one through the
package resistance and inductance and the decoupling of the shared rail, so
the bench prints one figure per block beside the total.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it holds
   * - energy_sar_ctrl_pj
     - sar_ctrl, with its output drivers and the gates and wiring they charge
   * - energy_write_pj
     - the array's write registers, clock gates, decoder and write drivers
   * - energy_cells_pj
     - the data and replica cells
   * - energy_front_pj
     - the read front end with rwl_bias, the wordline charge and IBIAS's current
   * - energy_shift_add_pj
     - the switch drivers of the shift-add block, which now holds the DAC too
   * - energy_comparator_pj
     - the comparator
   * - energy_vref_pj
     - the charge drawn from VREF, at VREF
   * - energy_clock_pj
     - the charge the bench's clock source sends into the clock pins, at VDD
   * - conversion_pj
     - the sum of all of the above

The clock pins need a word. An ideal voltage source with 150 ps edges takes
back most of the pins' energy on its falling edge, which a CMOS clock driver
never does. We therefore count only the charge the source sends out and
charge it at VDD, as a driver on the same rail would draw it.

Results
-------

Every figure is from the schematic, from
``signoff sim signoff/silver_tally.toml energy --corner tt`` on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Figure (pJ)
     - Before
     - sar_ctrl gated
     - Write control gated too
     - Delay cells on the enables
     - Lighter drivers
   * - sar_ctrl
     - 10.76
     - 7.08
     - 7.08
     - 7.32
     - 6.70
   * - write path
     - 1.21
     - 1.21
     - 0.13
     - 0.13
     - 0.13
   * - cells
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - read front end
     - 6.91
     - 6.90
     - 6.90
     - 6.90
     - 6.90
   * - shift-add switch drivers
     - 1.34
     - 1.34
     - 1.34
     - 1.33
     - 1.33
   * - comparator
     - 2.87
     - 3.57
     - 3.57
     - 3.58
     - 3.54
   * - VREF
     - 5.08
     - 5.10
     - 5.10
     - 5.34
     - 5.34
   * - clock pins
     - 1.29
     - 0.49
     - 0.34
     - 0.34
     - 0.35
   * - conversion_pj
     - 29.46
     - 25.70
     - 24.47
     - 24.93
     - 24.28

Before (05:02 to 05:14) has sar_ctrl and the write control as they were in
the first whole-circuit cut. The second
column (05:50 to 06:02) has the new sar_ctrl and the old write control, and
the third (05:35 to 05:47) both changes. The fourth (06:39 to 06:51) adds the
second delay cell on each DAC enable described below, and a rerun of that
tree from 10:27 to 10:35 gave the same figures within 0.01 pJ. Lighter
drivers (11:22 to 11:29) is the tree as it stands, with the smaller output
drivers and the shift-only counter of sar_ctrl.
The comparator and the shift-add block were being revised while these runs
were made, which is why the comparator, the shift-add drivers and VREF moved
between runs that did not touch them.

The tree as it lands adds the measured plate and wire loads of the redrawn
shift_add and the shorter idle-row dummies of the wordline drivers. On it the
bench gave 24.84 pJ (12:27 to 12:33): sar_ctrl 6.68, read front end 6.90,
VREF 5.43, comparator 4.03, shift-add drivers 1.32, clock pins 0.35 and write
path 0.13. The comparator's rise came with the heavier SUM nodes of the
measured loads and was not traced further.

Where the charge goes
---------------------

To split each block further, we ran a copy of the energy bench in which every
kit cell of sar_ctrl, every instance of the read front end and each branch of
rwl_bias draws its supply through a 0 V source of its own, and integrated
each source over the same slot. The copy gave the block totals of the bench
within 0.04 pJ. The table is from its run of 11:01 to 11:07, on the tree
before the driver change, with the sar_ctrl column repeated from a run of
11:42 to 11:50 on the tree as it stands.

.. list-table::
   :header-rows: 1

   * - Group
     - pJ before
     - pJ now
   * - sar_ctrl, flops
     - 2.23
     - 2.20
   * - sar_ctrl, other logic gates
     - 1.11
     - 0.78
   * - sar_ctrl, counter clock gate and the count clock it drives
     - 0.74
     - 0.74
   * - sar_ctrl, twelve delay cells
     - 0.53
     - 0.53
   * - sar_ctrl, CLKC driver and the comparator's clock pins
     - 0.76
     - 0.64
   * - sar_ctrl, TRK, TRKB and RDEN drivers with their loads
     - 1.12
     - 1.10
   * - sar_ctrl, the other 21 drivers, PRE_N among them
     - 0.84
     - 0.70
   * - rwl_bias, boost units through their drain switch
     - 4.21
     -
   * - rwl_bias, always-on follower
     - 0.80
     -
   * - rwl_bias, IBIAS diode and replica branch
     - 1.07
     -
   * - row drivers, replica driver and boost gate
     - 0.60
     -
   * - activation latches
     - 0.20
     -
   * - VREF through the precharge devices
     - 1.33
     -
   * - VREF through shift_add
     - 4.01
     -

Most of sar_ctrl's charge is clocking rather than switching of its outputs.
The seven flops on the gated count clock take about 27 fJ each per cycle
whether their data changes or not, and the clock gate and the count clock
net add about 74 fJ a cycle. In the read front end, the boost units draw
1.15 pJ from the START edge until RDEN rises, 2.03 pJ while the wordlines
charge and 0.97 pJ in the window. The window's share is the standing current
of their fifteen switched loads, about 25 uA, and the first share is that
current plus the kick of the drain switch described under V_RWL boost. In
this bench V_RWL is still 48 mV short of its settled 806 mV at the START
edge, so the kick lifts it to 0.97 V before the wordlines rise. Only the
wordline charge, about 1 pC, is work the conversion needs.

VREF's charge is mostly signal. The cells take about 0.72 V off each of the
five bitlines in the window, which VREF replaces through the top plates and
the restore devices. The precharge devices draw 0.84 pJ in the first half
cycle, while the bitlines return from the 1.26 V they float at before START,
and 0.38 pJ in the half cycle where the wordlines are up and the precharge
still on.

The bench measures the first conversion after power-up, which costs a little
more than the ones after it. A scratch copy of the bench with a second START
on the cycle after BUSY falls (run of 11:38 to 11:49) gave 24.25 pJ for the
second conversion, against 24.76 pJ for the first in the probe run of 11:42
to 11:50 on the same tree. V_RWL stood at 806 mV at the second START edge
against 766 mV at the first, and the read front end and sar_ctrl each drew
0.26 pJ less. We keep judging the first conversion.

sar_ctrl
--------

The first cut clocked thirteen sequencer flops on every edge and the ten
decision and enable flops on all six SAR edges. We now count the cycles with
a 5-bit Johnson counter behind one kit clock gate (sky130_fd_sc_hd__dlclkp_1)
that passes CLK only from the START edge to cycle 9. Every rising-edge control
(PRE_N, the hold that opens TRK, XFER and the DAC enables) is one gate of two
counter bits, and since a Johnson counter changes one bit an edge, none of
them can glitch. The two falling-edge followers, which hold BUSY to the
falling edge of cycle 9 and open TRKB and RSTS, take the falling edge of the
same gated clock. Each decision flop is clocked once, by the rising edge of
its own DAC enable, and the code register once, by the counter's last bit as
it falls on cycle 9. Both come a little after the rising edge, where the
comparator's output latch still holds the decision of the falling edge
before, so CMPP is settled at both.

The gate also stays open while the hold's falling-edge copy differs from its
rising-edge copy. After a reset this passes the next falling edge, so TRK,
TRKB and RSTS still close half a cycle after RST_N, whichever phase of the
clock RST_N comes in. The sequence and the two delay cells between RDEN and
TRK stayed as they were. sar_ctrl fell from 10.76 to 7.08 pJ and
the clock pins from 1.29 to 0.49 pJ.

A decision flop now loads on the same edge that opens its capacitor's DP and
DN gates, so the delay on the enable must outlast the flop's clock-to-output
time. One delay cell did at tt but not at ss_cold, so each enable passes two
(sky130_fd_sc_hd__dlygate4sd3_1), which costs 0.24 pJ.

Output drivers and counter
^^^^^^^^^^^^^^^^^^^^^^^^^^

Only PRE_N, TRK, TRKB and RDEN keep a buf_4, because they load every
precharge device, every bottom-plate switch and every row driver, and their
edges set the window. XFER, RSTS, CLKC and the ten DP and DN lines drive an
inverter and at most 32 small switch gates each and have half a cycle to
settle, so they now have a buf_2 like CODE, DONE and BUSY. The
counter also lost its hold term. The gated clock only runs while a START is
taken, while a conversion runs, or for the falling edge after a reset, and in
the last case the count is 00000, so the count simply shifts. Only bit 0
needs a term of its own, which is set by the START and then kept until
count[4] is set. This took the netlist from 101 to 90 cells, and sar_ctrl fell
from 7.32 to 6.70 pJ. The next-state logic gave 0.33 pJ of that, the CLKC
driver 0.12 pJ and the other lighter drivers 0.13 pJ. The latency bench
at ss_cold, the sar_ctrl check at tt and main at tt still pass (runs of 11:35
to 11:41, 11:41 and 11:29 to 11:38).

Write control
-------------

The write registers used to see CLK in every cycle of a read. One kit clock
gate in the array now passes CLK from the rising edge of a write to the
rising edge after it, where the write-enable and enable flops clear, and the
address gate, the data gate, the clock inverter and the wordline delay run
from that gated clock. A write on the START edge is still performed, because
BUSY is low on that edge, and one during BUSY never opens the gate. The write
path fell from 1.21 to 0.13 pJ and the clock pins by another 0.15 pJ.

V_RWL boost
-----------

rwl_bias runs fifteen extra follower units with their read-port loads from
the START edge until RDEN falls. We tried two shorter boosts and kept
neither, because both broke the V_RWL rows of the rwl_droop bench. The table
gives ``signoff sim signoff/silver_tally.toml rwl_droop --corner tt`` on
2026-12-20 for each, on the schematic. The bias energy is that bench's
bias_pj, the charge of rwl_bias's devices over one conversion at VDD.

.. list-table::
   :header-rows: 1

   * - Boost (rwl_droop at tt)
     - Droop (mV)
     - Droop difference, all rows against one (mV)
     - Rise in the window (mV)
     - Bias energy (pJ)
   * - START edge to RDEN falling, as built
     - 0.28
     - 1.86
     - 14.4
     - 5.93
   * - START edge to the end of precharge
     - -1.77
     - 3.00
     - 12.2
     - 4.90
   * - RDEN rising to the end of precharge
     - -25.7
     - 31.5
     - 79.3
     - 4.80

The cause is the drain switch of the boost units. Switching it swings the
units' common drain between V_RWL and VDD, and their gate-drain overlap
kicks the follower's gate, which only the 1.5 uA of the replica branch can
restore. When the boost starts as the wordlines rise, the follower's gate is
still high when the window opens and V_RWL sits up to 80 mV high through it.
The bitlines then swing further, and in the energy bench (run of 05:13 to
05:25) VREF rose from 5.1 to 8.4 pJ. When the boost ends as the window opens,
the kick cuts the follower off, V_RWL floats on its decoupling through the
window, and the bitlines' coupling into it depends on the pattern. A shorter
boost needs a switch that does not move the units' drains, so the boost
stays as built.

What is left
------------

The tree as it stands gives 24.28 pJ against 20 pJ in the run of 11:22 to
11:29. shift_add has since taken the plate and wire loads of its extraction,
and the run of 11:50 to 11:58 gives 24.79 pJ on the same sar_ctrl and read
front end: the comparator rose from 3.54 to 3.97 pJ and VREF from 5.34 to
5.45 pJ. What remains of the total, from that run, is the following.

.. list-table::
   :header-rows: 1

   * - Block
     - pJ
     - Where it goes
   * - sar_ctrl
     - 6.68
     - the clocking of the seven counter and follower flops, the clock gate,
       CLKC's six pulses, and the TRK, TRKB and RDEN loads
   * - read front end
     - 6.90
     - the boost units of rwl_bias (4.2), of which about 1 pC of wordline
       charge is needed and the rest is their standing load current and the
       turn-on kick, then the 4.5 uA of static bias and the row drivers
   * - VREF
     - 5.45
     - the charge the cells take off the five bitlines, and the precharge
   * - comparator
     - 3.97
     - about 0.65 pJ a decision, most of it in the reset phase after each
   * - shift-add switch drivers
     - 1.32
     - the plate switches' control inverters

Every further cut that we can see needs a change in a drawn or locked leaf.
The expected savings below are read off the probe run of 11:01 to 11:07.

.. list-table::
   :header-rows: 1

   * - Change
     - Leaf
     - Expected saving (pJ)
   * - Boost units without their switched loads, with the always-on unit
       kept as the reference, so that the boost draws only the wordline
       charge
     - rwl_bias
     - about 1.5 (25 uA for 40 ns)
   * - A boost switch that leaves the units' drains at VDD (a switch in the
       sources, or a dummy that cancels the gate-drain kick), after which the
       boost can start at RDEN rising
     - rwl_bias
     - 0.5 to 0.9 (the 1.15 pJ drawn from the START edge to RDEN rising)
   * - A comparator nearer its budget of 1 pJ
     - comparator
     - up to 3

With the first two, the total would be about 22.5 pJ, so the comparator's
budget has to be met as well before the row is. Neither rwl_bias change may
leave V_RWL more sensitive to the supply, so each needs the rwl_droop bench
at the three corners and the ripple bench before it is taken.

The extracted core
------------------

In the fresh-clone CI run of 17:19 to 18:06 on 2026-12-20, the first with
the drawn shift_add simulated from its extraction, the bench gave 31.51 pJ,
against 25.3 pJ on the schematic with estimated plate loads in the CI run of
13:10 to 13:58. That run's per-block figures were not kept; the table sets
the extracted core beside the schematic run of 12:27 to 12:33 (24.84 pJ),
which had the replica at IBIAS where it now runs at 1.1 IBIAS.

.. list-table::
   :header-rows: 1

   * - Block
     - Schematic, 12:27 (pJ)
     - Extracted core, CI 17:19 (pJ)
   * - sar_ctrl
     - 6.68
     - 9.19
   * - write path
     - 0.13
     - 0.13
   * - read front end
     - 6.90
     - 7.07
   * - shift-add switch drivers
     - 1.32
     - 5.13
   * - comparator
     - 4.03
     - 4.00
   * - VREF
     - 5.43
     - 5.65
   * - clock pins
     - 0.35
     - 0.35
   * - conversion_pj
     - 24.84
     - 31.51

The schematic's estimated loads held the plates, the bitlines and the SUM
nodes, but not the control lines. In the drawn core every bitline has a
slice of its own, so each control line crosses the five slices of the
380 um array. The project's extraction (`make
build/extracted/shift_add_merged.spice`) puts about 195 fF on each of
XFER_ON and XFER_OFF, 145 to 187 fF on TRK, TRKB and their complements,
about 80 fF on RSTS and on the bitline restore line, and about 50 fF on each
DP and DN line and its complement, some 2.4 pF in all, most of it switched
once a conversion. The inverters inside shift_add pay for the complements
(1.32 to 5.13 pJ), and sar_ctrl, whose drivers charge TRK, TRKB, XFER, RSTS
and the DP and DN lines, for most of the rest (6.68 to 9.19 pJ).

A review of the drawn core then found that stacking the slices in rows does
not shorten these lines, because each part's switches sit under its own
columns and every line must still reach all 86 columns, and that fewer switch
units are ruled out by tracking at ss_cold and by the waiting DAC's leak. The
cuts in reach (the comparator's input pair sized for 2 mV sigma, the boost
switch's drain kick, precharge held while idle, wider line spacing and
drivers sized to their lines) would give about 25 to 27 pJ. Meeting 20 pJ
needs the core itself to shrink, with a smaller unit capacitor or a tighter
column pitch, which is to be shown on paper and in one extracted run of
shift_add_residue and this bench before it is taken.
