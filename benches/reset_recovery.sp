silver-tally reset_recovery: START while busy, a reset inside a conversion, and the conversions after it
.include $ROOT/spice/silver_tally.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

* supply
vsupply vdd_src 0 {vdd}
.include $ROOT/benches/package.spice
* the rail starts charged, like the stored weights
.ic v(vdd)={vdd} v(vdd_pkg)={vdd}

* The fixture's clock rises at 10 ns + 20 ns n, and every input changes 5 ns
* ahead of the edge it meets. The conversions start on the edges at 70, 270,
* 410 and 610 ns. START comes again at cycle 5 of the first one (170 ns).
* RST_N falls 5 ns after cycle 5 of the second one (370 ns), while b4 and b3
* are connected, and rises one cycle later.
vrst_n rst_n_drive 0 pwl(0 0 45n 0 45.15n {vdd} 375n {vdd} 375.15n 0 395n 0 395.15n {vdd})
rrst_n rst_n_drive rst_n 500
vstart start_drive 0 pwl(0 0 65n 0 65.15n {vdd} 85n {vdd} 85.15n 0
+ 165n 0 165.15n {vdd} 185n {vdd} 185.15n 0
+ 265n 0 265.15n {vdd} 285n {vdd} 285.15n 0
+ 405n 0 405.15n {vdd} 425n {vdd} 425.15n 0
+ 605n 0 605.15n {vdd} 625n {vdd} 625.15n 0)
rstart start_drive start 500

* Activations: every row for the first three conversions, even rows for the last
vact_even act_even_drive 0 pwl(0 0 65n 0 65.15n {vdd})
vact_odd act_odd_drive 0 pwl(0 0 65n 0 65.15n {vdd} 605n {vdd} 605.15n 0)
ract0 act_even_drive act0 500
ract1 act_odd_drive act1 500
ract2 act_even_drive act2 500
ract3 act_odd_drive act3 500
ract4 act_even_drive act4 500
ract5 act_odd_drive act5 500
ract6 act_even_drive act6 500
ract7 act_odd_drive act7 500
ract8 act_even_drive act8 500
ract9 act_odd_drive act9 500
ract10 act_even_drive act10 500
ract11 act_odd_drive act11 500
ract12 act_even_drive act12 500
ract13 act_odd_drive act13 500
ract14 act_even_drive act14 500
ract15 act_odd_drive act15 500

* Write port idle
vwrite_idle write_idle 0 0
rwe write_idle we 500
rwaddr0 write_idle waddr0 500
rwaddr1 write_idle waddr1 500
rwaddr2 write_idle waddr2 500
rwaddr3 write_idle waddr3 500
rwdata0 write_idle wdata0 500
rwdata1 write_idle wdata1 500
rwdata2 write_idle wdata2 500
rwdata3 write_idle wdata3 500

* Every row holds 7 (columns 0 to 2 set, sign column clear)
.ic v(xdut.xarray.xbit0_0.q)={vdd} v(xdut.xarray.xbit0_0.qb)=0 v(xdut.xarray.xbit0_1.q)={vdd} v(xdut.xarray.xbit0_1.qb)=0
+ v(xdut.xarray.xbit0_2.q)={vdd} v(xdut.xarray.xbit0_2.qb)=0 v(xdut.xarray.xbit0_3.q)=0 v(xdut.xarray.xbit0_3.qb)={vdd}
.ic v(xdut.xarray.xbit1_0.q)={vdd} v(xdut.xarray.xbit1_0.qb)=0 v(xdut.xarray.xbit1_1.q)={vdd} v(xdut.xarray.xbit1_1.qb)=0
+ v(xdut.xarray.xbit1_2.q)={vdd} v(xdut.xarray.xbit1_2.qb)=0 v(xdut.xarray.xbit1_3.q)=0 v(xdut.xarray.xbit1_3.qb)={vdd}
.ic v(xdut.xarray.xbit2_0.q)={vdd} v(xdut.xarray.xbit2_0.qb)=0 v(xdut.xarray.xbit2_1.q)={vdd} v(xdut.xarray.xbit2_1.qb)=0
+ v(xdut.xarray.xbit2_2.q)={vdd} v(xdut.xarray.xbit2_2.qb)=0 v(xdut.xarray.xbit2_3.q)=0 v(xdut.xarray.xbit2_3.qb)={vdd}
.ic v(xdut.xarray.xbit3_0.q)={vdd} v(xdut.xarray.xbit3_0.qb)=0 v(xdut.xarray.xbit3_1.q)={vdd} v(xdut.xarray.xbit3_1.qb)=0
+ v(xdut.xarray.xbit3_2.q)={vdd} v(xdut.xarray.xbit3_2.qb)=0 v(xdut.xarray.xbit3_3.q)=0 v(xdut.xarray.xbit3_3.qb)={vdd}
.ic v(xdut.xarray.xbit4_0.q)={vdd} v(xdut.xarray.xbit4_0.qb)=0 v(xdut.xarray.xbit4_1.q)={vdd} v(xdut.xarray.xbit4_1.qb)=0
+ v(xdut.xarray.xbit4_2.q)={vdd} v(xdut.xarray.xbit4_2.qb)=0 v(xdut.xarray.xbit4_3.q)=0 v(xdut.xarray.xbit4_3.qb)={vdd}
.ic v(xdut.xarray.xbit5_0.q)={vdd} v(xdut.xarray.xbit5_0.qb)=0 v(xdut.xarray.xbit5_1.q)={vdd} v(xdut.xarray.xbit5_1.qb)=0
+ v(xdut.xarray.xbit5_2.q)={vdd} v(xdut.xarray.xbit5_2.qb)=0 v(xdut.xarray.xbit5_3.q)=0 v(xdut.xarray.xbit5_3.qb)={vdd}
.ic v(xdut.xarray.xbit6_0.q)={vdd} v(xdut.xarray.xbit6_0.qb)=0 v(xdut.xarray.xbit6_1.q)={vdd} v(xdut.xarray.xbit6_1.qb)=0
+ v(xdut.xarray.xbit6_2.q)={vdd} v(xdut.xarray.xbit6_2.qb)=0 v(xdut.xarray.xbit6_3.q)=0 v(xdut.xarray.xbit6_3.qb)={vdd}
.ic v(xdut.xarray.xbit7_0.q)={vdd} v(xdut.xarray.xbit7_0.qb)=0 v(xdut.xarray.xbit7_1.q)={vdd} v(xdut.xarray.xbit7_1.qb)=0
+ v(xdut.xarray.xbit7_2.q)={vdd} v(xdut.xarray.xbit7_2.qb)=0 v(xdut.xarray.xbit7_3.q)=0 v(xdut.xarray.xbit7_3.qb)={vdd}
.ic v(xdut.xarray.xbit8_0.q)={vdd} v(xdut.xarray.xbit8_0.qb)=0 v(xdut.xarray.xbit8_1.q)={vdd} v(xdut.xarray.xbit8_1.qb)=0
+ v(xdut.xarray.xbit8_2.q)={vdd} v(xdut.xarray.xbit8_2.qb)=0 v(xdut.xarray.xbit8_3.q)=0 v(xdut.xarray.xbit8_3.qb)={vdd}
.ic v(xdut.xarray.xbit9_0.q)={vdd} v(xdut.xarray.xbit9_0.qb)=0 v(xdut.xarray.xbit9_1.q)={vdd} v(xdut.xarray.xbit9_1.qb)=0
+ v(xdut.xarray.xbit9_2.q)={vdd} v(xdut.xarray.xbit9_2.qb)=0 v(xdut.xarray.xbit9_3.q)=0 v(xdut.xarray.xbit9_3.qb)={vdd}
.ic v(xdut.xarray.xbit10_0.q)={vdd} v(xdut.xarray.xbit10_0.qb)=0 v(xdut.xarray.xbit10_1.q)={vdd} v(xdut.xarray.xbit10_1.qb)=0
+ v(xdut.xarray.xbit10_2.q)={vdd} v(xdut.xarray.xbit10_2.qb)=0 v(xdut.xarray.xbit10_3.q)=0 v(xdut.xarray.xbit10_3.qb)={vdd}
.ic v(xdut.xarray.xbit11_0.q)={vdd} v(xdut.xarray.xbit11_0.qb)=0 v(xdut.xarray.xbit11_1.q)={vdd} v(xdut.xarray.xbit11_1.qb)=0
+ v(xdut.xarray.xbit11_2.q)={vdd} v(xdut.xarray.xbit11_2.qb)=0 v(xdut.xarray.xbit11_3.q)=0 v(xdut.xarray.xbit11_3.qb)={vdd}
.ic v(xdut.xarray.xbit12_0.q)={vdd} v(xdut.xarray.xbit12_0.qb)=0 v(xdut.xarray.xbit12_1.q)={vdd} v(xdut.xarray.xbit12_1.qb)=0
+ v(xdut.xarray.xbit12_2.q)={vdd} v(xdut.xarray.xbit12_2.qb)=0 v(xdut.xarray.xbit12_3.q)=0 v(xdut.xarray.xbit12_3.qb)={vdd}
.ic v(xdut.xarray.xbit13_0.q)={vdd} v(xdut.xarray.xbit13_0.qb)=0 v(xdut.xarray.xbit13_1.q)={vdd} v(xdut.xarray.xbit13_1.qb)=0
+ v(xdut.xarray.xbit13_2.q)={vdd} v(xdut.xarray.xbit13_2.qb)=0 v(xdut.xarray.xbit13_3.q)=0 v(xdut.xarray.xbit13_3.qb)={vdd}
.ic v(xdut.xarray.xbit14_0.q)={vdd} v(xdut.xarray.xbit14_0.qb)=0 v(xdut.xarray.xbit14_1.q)={vdd} v(xdut.xarray.xbit14_1.qb)=0
+ v(xdut.xarray.xbit14_2.q)={vdd} v(xdut.xarray.xbit14_2.qb)=0 v(xdut.xarray.xbit14_3.q)=0 v(xdut.xarray.xbit14_3.qb)={vdd}
.ic v(xdut.xarray.xbit15_0.q)={vdd} v(xdut.xarray.xbit15_0.qb)=0 v(xdut.xarray.xbit15_1.q)={vdd} v(xdut.xarray.xbit15_1.qb)=0
+ v(xdut.xarray.xbit15_2.q)={vdd} v(xdut.xarray.xbit15_2.qb)=0 v(xdut.xarray.xbit15_3.q)=0 v(xdut.xarray.xbit15_3.qb)={vdd}

.option reltol=1e-3
* solver and tolerances as in the mac bench
.options klu xtrtol=4 bypass=1 vntol=1e-5 abstol=1e-11
.control
set num_threads=1
save v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.sump) v(xdut.sumn)
tran 0.1n 805n 0 1n uic

* Codes at cycle 9.6 of the first, third and fourth conversions, judged by
* scripts/conversions.py against tests/cases/reset_patterns.txt
meas tran vdd_first find v(vdd) at=262n
meas tran bit0_first find v(code0) at=262n
meas tran bit1_first find v(code1) at=262n
meas tran bit2_first find v(code2) at=262n
meas tran bit3_first find v(code3) at=262n
meas tran bit4_first find v(code4) at=262n
meas tran bit5_first find v(code5) at=262n
echo "conversion 0 quiet $&bit5_first $&bit4_first $&bit3_first $&bit2_first $&bit1_first $&bit0_first $&vdd_first" >> codes.txt
meas tran vdd_after find v(vdd) at=602n
meas tran bit0_after find v(code0) at=602n
meas tran bit1_after find v(code1) at=602n
meas tran bit2_after find v(code2) at=602n
meas tran bit3_after find v(code3) at=602n
meas tran bit4_after find v(code4) at=602n
meas tran bit5_after find v(code5) at=602n
echo "conversion 1 quiet $&bit5_after $&bit4_after $&bit3_after $&bit2_after $&bit1_after $&bit0_after $&vdd_after" >> codes.txt
meas tran vdd_settled find v(vdd) at=802n
meas tran bit0_settled find v(code0) at=802n
meas tran bit1_settled find v(code1) at=802n
meas tran bit2_settled find v(code2) at=802n
meas tran bit3_settled find v(code3) at=802n
meas tran bit4_settled find v(code4) at=802n
meas tran bit5_settled find v(code5) at=802n
echo "conversion 2 quiet $&bit5_settled $&bit4_settled $&bit3_settled $&bit2_settled $&bit1_settled $&bit0_settled $&vdd_settled" >> codes.txt

* DONE only at cycle 9 of the first, third and fourth conversions. It must
* stay low from the second START edge until cycle 9 of the third conversion.
let half = vdd_first / 2
meas tran done_early_first max v(done) from=75n to=248n
meas tran done_first find v(done) at=256n
meas tran done_early_after max v(done) from=275n to=588n
meas tran done_after find v(done) at=596n
meas tran done_early_settled max v(done) from=615n to=788n
meas tran done_settled find v(done) at=796n
let done_errors = (done_early_first gt half) + (done_first lt half) + (done_early_after gt half)
+ + (done_after lt half) + (done_early_settled gt half) + (done_settled lt half)
echo "reset_done_errors = $&done_errors"

* SUM difference after XFER, before the first decision, on the first and
* third conversions, in MAC units of the first conversion's last DAC step
meas tran step_before_p find v(xdut.sump) at=229.5n
meas tran step_before_n find v(xdut.sumn) at=229.5n
meas tran step_after_p find v(xdut.sump) at=238n
meas tran step_after_n find v(xdut.sumn) at=238n
let mac_unit = abs((step_after_p - step_after_n) - (step_before_p - step_before_n)) / 4
meas tran sum_first_p find v(xdut.sump) at=139.5n
meas tran sum_first_n find v(xdut.sumn) at=139.5n
meas tran sum_after_p find v(xdut.sump) at=479.5n
meas tran sum_after_n find v(xdut.sumn) at=479.5n
let sum_shift = ((sum_after_p - sum_after_n) - (sum_first_p - sum_first_n)) / mac_unit
echo "reset_sum_shift_mac = $&sum_shift"
.endc
.end
