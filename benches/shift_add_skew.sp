silver-tally shift_add: transfer interlock against skewed control edges

.param cell=1.44u

vdd vdd 0 {vdd}
vref_src vref_drive 0 {vref}
rvref vref_drive vref 5
cvref vref 0 20p

* sar_ctrl's outputs, through the resistance of a small kit buffer
* slot k starts at 20 + 160k ns, window 20 to 40 ns into the slot
vpre pre_drive 0 pwl(0 0 39.9n 0 40n {vdd} 140n {vdd} 140.1n 0 199.9n 0 200n {vdd} 300n {vdd} 300.1n 0
+ 359.9n 0 360n {vdd} 460n {vdd} 460.1n 0 519.9n 0 520n {vdd} 620n {vdd} 620.1n 0)
rpre pre_drive pre_n 2k
vtrk trk_drive 0 pwl(0 {vdd} 60.9n {vdd} 61n 0 140n 0 140.1n {vdd} 220.9n {vdd} 221n 0 300n 0 300.1n {vdd}
+ 380.9n {vdd} 381n 0 460n 0 460.1n {vdd} 540.9n {vdd} 541n 0 620n 0 620.1n {vdd})
rtrk trk_drive trk 2k
vtrkb trkb_drive 0 pwl(0 {vdd} 69.9n {vdd} 70n 0 140n 0 140.1n {vdd} 229.9n {vdd} 230n 0 300n 0 300.1n {vdd}
+ 389.9n {vdd} 390n 0 460n 0 460.1n {vdd} 549.9n {vdd} 550n 0 620n 0 620.1n {vdd})
rtrkb trkb_drive trkb 2k
vrsts rsts_drive 0 pwl(0 {vdd} 69.9n {vdd} 70n 0 140n 0 140.1n {vdd} 229.9n {vdd} 230n 0 300n 0 300.1n {vdd}
+ 389.9n {vdd} 390n 0 460n 0 460.1n {vdd} 559.9n {vdd} 560n 0 620n 0 620.1n {vdd})
rrsts rsts_drive rsts 2k
* XFER comes 10 ns after TRKB and RSTS in slot 1 and 2 ns ahead of both in
* slot 2. In slot 3 RSTS falls 10 ns late and XFER 2 ns ahead of it, after
* TRKB. The interlock must hold the skewed edges off, so that slots 1 to 3
* end on the same residue.
vxfer xfer_drive 0 pwl(0 0 79.9n 0 80n {vdd} 129.9n {vdd} 130n 0 239.9n 0 240n {vdd} 289.9n {vdd} 290n 0
+ 387.9n 0 388n {vdd} 449.9n {vdd} 450n 0 557.9n 0 558n {vdd} 609.9n {vdd} 610n 0)
rxfer xfer_drive xfer 2k

* DAC steps 110 ns into the slot: b4 up at MAC = 0, b4 to b2 down at MAC = 112
vdp4 dp4_drive 0 pwl(0 0 109.9n 0 110n {vdd} 129.9n {vdd} 130n 0)
rdp4 dp4_drive dp4 2k
vdn dn_drive 0 pwl(0 0 269.9n 0 270n {vdd} 289.9n {vdd} 290n 0 429.9n 0 430n {vdd} 449.9n {vdd} 450n 0
+ 589.9n 0 590n {vdd} 609.9n {vdd} 610n 0)
rdn dn_drive dn 2k

* on cells: the replica's sixteen in every window, columns 0 to 2 from slot 1
ireplica rblr 0 pwl(0 0 40n 0 40.3n {16*cell} 60n {16*cell} 60.3n 0 200n 0 200.3n {16*cell} 220n {16*cell} 220.3n 0
+ 360n 0 360.3n {16*cell} 380n {16*cell} 380.3n 0 520n 0 520.3n {16*cell} 540n {16*cell} 540.3n 0)
icol0 rbl0 0 pwl(0 0 200n 0 200.3n {16*cell} 220n {16*cell} 220.3n 0 360n 0 360.3n {16*cell} 380n {16*cell} 380.3n 0
+ 520n 0 520.3n {16*cell} 540n {16*cell} 540.3n 0)
icol1 rbl1 0 pwl(0 0 200n 0 200.3n {16*cell} 220n {16*cell} 220.3n 0 360n 0 360.3n {16*cell} 380n {16*cell} 380.3n 0
+ 520n 0 520.3n {16*cell} 540n {16*cell} 540.3n 0)
icol2 rbl2 0 pwl(0 0 200n 0 200.3n {16*cell} 220n {16*cell} 220.3n 0 360n 0 360.3n {16*cell} 380n {16*cell} 380.3n 0
+ 520n 0 520.3n {16*cell} 540n {16*cell} 540.3n 0)

.include $ROOT/benches/bitline_load.spice

xsa vdd 0 vref rbl0 rbl1 rbl2 rbl3 rblr trk trkb xfer rsts
+ 0 0 0 0 dp4 0 0 dn dn dn sump sumn shift_add

* comparator in reset on the SUM nodes
vclkc clkc 0 0
xcmp vdd 0 clkc sump sumn outp outn comparator

.option reltol=1e-4
.control
set num_threads=1
save v(sump) v(sumn)
tran 0.1n 620n 0 0.2n
let found = vector(8)
let slot = 0
while slot < 4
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

* b4 is 64 MAC units
let unit = (found[1] - found[0]) / 64
let normal = (found[3] - found[0]) / unit
let early = (found[5] - found[0]) / unit
let rsts_late = (found[7] - found[0]) / unit
let skew_error = early - normal
let rsts_skew_error = rsts_late - normal
echo "residue_normal_mac = $&normal"
echo "residue_early_mac = $&early"
echo "residue_rsts_late_mac = $&rsts_late"
echo "skew_error_mac = $&skew_error"
echo "skew_error_rsts_mac = $&rsts_skew_error"
.endc
.end
