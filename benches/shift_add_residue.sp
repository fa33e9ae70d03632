silver-tally shift_add: SUM residue after transfer at MAC = 0, -128 and 112

* Each bitline is precharged by its own precharge device and discharged in the
* window by a current sink standing in for its on cells (1.44 uA a cell, so
* k is about 45 mV on 32 units). Three conversions: nothing on (MAC = 0),
* column 3 and the replica at 16 (MAC = -128), columns 0 to 2 at 16
* (MAC = 112). After XFER the DAC capacitors connect as the SAR would to
* cancel each sum, so what is left shows the columns against the DAC.

.param cell=1.44u
.param period=20n

vdd vdd 0 {vdd}
vref_src vref_drive 0 {vref}
rvref vref_drive vref 5
cvref vref 0 20p

* sar_ctrl's outputs, through the resistance of a small kit buffer
* slot k starts at 20 + 160k ns (cycle 0); window 20 to 40 ns of the slot
vpre pre_drive 0 pwl(0 0 39.9n 0 40n {vdd} 140n {vdd} 140.1n 0 199.9n 0 200n {vdd} 300n {vdd} 300.1n 0
+ 359.9n 0 360n {vdd} 460n {vdd} 460.1n 0)
rpre pre_drive pre_n 2k
vtrk trk_drive 0 pwl(0 {vdd} 60.9n {vdd} 61n 0 140n 0 140.1n {vdd} 220.9n {vdd} 221n 0 300n 0 300.1n {vdd}
+ 380.9n {vdd} 381n 0 460n 0 460.1n {vdd})
rtrk trk_drive trk 2k
vtrkb trkb_drive 0 pwl(0 {vdd} 69.9n {vdd} 70n 0 140n 0 140.1n {vdd} 229.9n {vdd} 230n 0 300n 0 300.1n {vdd}
+ 389.9n {vdd} 390n 0 460n 0 460.1n {vdd})
rtrkb trkb_drive trkb 2k
vrsts rsts_drive 0 pwl(0 {vdd} 69.9n {vdd} 70n 0 140n 0 140.1n {vdd} 229.9n {vdd} 230n 0 300n 0 300.1n {vdd}
+ 389.9n {vdd} 390n 0 460n 0 460.1n {vdd})
rrsts rsts_drive rsts 2k
vxfer xfer_drive 0 pwl(0 0 79.9n 0 80n {vdd} 129.9n {vdd} 130n 0 239.9n 0 240n {vdd} 289.9n {vdd} 290n 0
+ 399.9n 0 400n {vdd} 449.9n {vdd} 450n 0)
rxfer xfer_drive xfer 2k
* DAC steps after XFER (110 ns into the slot): b4 up in the MAC = 0 slot,
* every capacitor up in the MAC = -128 slot, b4 to b2 down in the MAC = 112 slot
vdp4 dp4_drive 0 pwl(0 0 109.9n 0 110n {vdd} 129.9n {vdd} 130n 0 269.9n 0 270n {vdd} 289.9n {vdd} 290n 0)
rdp4 dp4_drive dp4 2k
vdpl dpl_drive 0 pwl(0 0 269.9n 0 270n {vdd} 289.9n {vdd} 290n 0)
rdpl dpl_drive dpl 2k
vdn dn_drive 0 pwl(0 0 429.9n 0 430n {vdd} 449.9n {vdd} 450n 0)
rdn dn_drive dn 2k

* on cells: the replica's sixteen in every window
ireplica rblr 0 pwl(0 0 40n 0 40.3n {16*cell} 60n {16*cell} 60.3n 0 200n 0 200.3n {16*cell} 220n {16*cell} 220.3n 0
+ 360n 0 360.3n {16*cell} 380n {16*cell} 380.3n 0)
icol3 rbl3 0 pwl(0 0 200n 0 200.3n {16*cell} 220n {16*cell} 220.3n 0)
icol0 rbl0 0 pwl(0 0 360n 0 360.3n {16*cell} 380n {16*cell} 380.3n 0)
icol1 rbl1 0 pwl(0 0 360n 0 360.3n {16*cell} 380n {16*cell} 380.3n 0)
icol2 rbl2 0 pwl(0 0 360n 0 360.3n {16*cell} 380n {16*cell} 380.3n 0)

.include $ROOT/benches/bitline_load.spice

xsa vdd 0 vref rbl0 rbl1 rbl2 rbl3 rblr trk trkb xfer rsts
+ dpl dpl dpl dpl dp4 0 0 dn dn dn sump sumn shift_add

* the comparator in reset loads the SUM nodes
vclkc clkc 0 0
xcmp vdd 0 clkc sump sumn outp outn comparator

.option reltol=1e-4
.control
set num_threads=1
save v(sump) v(sumn)
tran 0.1n 460n 0 0.2n
let found = vector(6)
let slot = 0
while slot < 3
  let t_res = 109.5n + 160n * slot
  let t_step = 129.5n + 160n * slot
  meas tran pres find v(sump) at=$&t_res
  meas tran nres find v(sumn) at=$&t_res
  meas tran pstep find v(sump) at=$&t_step
  meas tran nstep find v(sumn) at=$&t_step
  let found[2 * slot] = pres - nres
  let found[2 * slot + 1] = pstep - nstep
  let slot = slot + 1
end
* b4 is 64 MAC units; the two full-scale slots end near -4 and 0
let unit = (found[1] - found[0]) / 64
let offset = found[0] / unit
let low_end = (found[3] - found[0]) / unit + 4
let high_end = (found[5] - found[0]) / unit
echo "residue_mac = $&offset"
echo "dac_error_low_mac = $&low_end"
echo "dac_error_high_mac = $&high_end"
.endc
.end
