Idle-row dummies too heavy for the V_RWL droop
==============================================

The wordline driver of an idle row switches a dummy load onto V_RWL in place
of its wordline, so V_RWL should see the same load whatever the activation
pattern. With four dummy gates of the read port's own size (W = 1 um,
L = 4 um, source and drain on VSS), vrwl_droop_pattern read 2.82 mV at ff_hot
against 2 mV.

Cause. With one row active, V_RWL stayed above its settled value in the
window (droop of -1.5 mV), while with every row active it fell 1.3 mV below
it at ff_hot. A read port in saturation shows about two thirds of its gate to
the wordline, and its channel charge is set by the port's own source, so the
dummy, whose channel sits on VSS, took more of the boost's charge than the
row it stands for. Longer dummies made it worse: L = 5 and 6 um gave 4.04
and 4.68 mV at ff_hot.

Fix. The dummies are L = 2 um. The rwl_droop bench with each length, run
with `signoff sim` on 2026-12-20 (droop with all rows less droop with one
row, in mV):

.. list-table::
   :header-rows: 1

   * - Dummy L
     - ss_cold
     - tt
     - ff_hot
   * - 4 um
     - 1.43
     - 1.86
     - 2.82
   * - 3.5 um
     -
     -
     - 2.26
   * - 3 um
     - 0.67
     - 0.94
     - 1.75
   * - 2.5 um
     - 0.35
     - 0.56
     - 1.30
   * - 2.5 um, replica at 1.1 IBIAS
     - 0.43
     - 0.77
     - 2.12
   * - 2 um, replica at 1.1 IBIAS
     - 0.20
     - 0.51
     - 1.80
   * - 2 um, replica at 1.2 IBIAS
     - 0.33
     - 0.87
     - 3.29

The droop with every row active (0.03, 0.28 and 1.34 mV at 1:1) does not
depend on the dummies, because none is switched in then. The last three rows
came after the replica current was raised to 1.1 IBIAS to win back the LSB
that the drawn core's SUM wiring took (5.97 mV at ss_cold against 6, mac
bench). The higher V_RWL moves the balance, so the dummies went down to
L = 2 um with it. At 1.2 IBIAS with the same dummies the droop pattern
missed at ff_hot (3.29 mV), so the bias stays at 1.1.
