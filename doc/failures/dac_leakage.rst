Waiting DAC capacitors lost charge through low-threshold switches
=================================================================

The first whole-circuit conversion at tt (MAC = 11) read 4 instead of 2. The
residue on the SUM nodes after each DAC step showed the smaller capacitors
weaker than their weight: b2 gave 12 % less per unit than b3, and b1 and b0
less again.

Cause. Every switch of shift_add and cdac was the low-threshold transmission
gate. A DAC capacitor that waits for its turn has both plates floating, each
held by two open switches to SUMP and SUMN, which sit 0.3 V away. The
low-threshold devices leak enough in the 20 to 100 ns of waiting to shrink the
capacitor's voltage, and the capacitors that wait longest are the smallest.

Fix. The architecture asks for low-threshold devices only in the bottom-plate
track switches, whose nodes swing from 0.55 to 1.4 V. The top-plate track,
transfer, orientation and SUM reset switches now use the leaf sum_switch, a
transmission gate of nfet_01v8 and pfet_01v8. The same conversion then read 3
(within 1 LSB), and the residues fit a linear charge model to within 0.4 mV
(one-conversion deck at tt, run after the change).
