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
     - After
   * - sar_ctrl
     - 10.76
     - 7.08
     - 7.08
     - 7.32
   * - write path
     - 1.21
     - 1.21
     - 0.13
     - 0.13
   * - cells
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - read front end
     - 6.91
     - 6.90
     - 6.90
     - 6.90
   * - shift-add switch drivers
     - 1.34
     - 1.34
     - 1.34
     - 1.33
   * - comparator
     - 2.87
     - 3.57
     - 3.57
     - 3.58
   * - VREF
     - 5.08
     - 5.10
     - 5.10
     - 5.34
   * - clock pins
     - 1.29
     - 0.49
     - 0.34
     - 0.34
   * - conversion_pj
     - 29.46
     - 25.70
     - 24.47
     - 24.93

Before (05:02 to 05:14) has sar_ctrl and the write control as they were in
the first whole-circuit cut. The second
column (05:50 to 06:02) has the new sar_ctrl and the old write control, and
the third (05:35 to 05:47) both changes. After (06:39 to 06:51) is the tree as
it stands, with the second delay cell on each DAC enable described below.
The comparator and the shift-add block were being revised while these runs
were made, which is why the comparator, the shift-add drivers and VREF moved
between runs that did not touch them.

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
clock RST_N comes in. The sequence, the two delay cells between RDEN and TRK
and the output drivers are unchanged. sar_ctrl fell from 10.76 to 7.08 pJ and
the clock pins from 1.29 to 0.49 pJ.

A decision flop now loads on the same edge that opens its capacitor's DP and
DN gates, so the delay on the enable must outlast the flop's clock-to-output
time. One delay cell did at tt but not at ss_cold, so each enable passes two
(sky130_fd_sc_hd__dlygate4sd3_1), which costs 0.24 pJ.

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

After these changes the total is 24.93 pJ against 20 pJ. What remains, from
the After run, is the following.

.. list-table::
   :header-rows: 1

   * - Block
     - pJ
     - Where it goes (estimated from the circuit)
   * - sar_ctrl
     - 7.32
     - the output drivers with the loads of the switch controls, CLKC's six
       pulses, the counter and the delay cells
   * - read front end
     - 6.90
     - rwl_bias 5.93 in the rwl_droop bench at tt, about 2 of it the boost,
       the rest the wordline charge and the static bias of 4.5 uA
   * - VREF
     - 5.34
     - the bitline swing, and the cell current through the precharge devices
       while the wordlines and the precharge overlap for half a cycle
   * - comparator
     - 3.58
     - the comparator, under revision
   * - shift-add switch drivers
     - 1.33
     - the plate switches' control inverters

Closing the gap needs work beyond these three cuts. The largest items are
the comparator against its budget of 1 pJ, the precharge overlap in VREF,
which the conversion sequence fixes, and a boost switch that does not kick
the follower's gate.
