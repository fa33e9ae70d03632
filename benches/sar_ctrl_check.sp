sar_ctrl check: conversion time, code and handover order
.include $ROOT/spice/sar_ctrl_cosim.spice

* Supply and controls, real edges through 100 ohm
vsupply vdd 0 {vdd}
vclock clk_src 0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rclock clk_src clk 100
vreset rst_src 0 pwl(0 0 15n 0 15.15n {vdd})
rreset rst_src rst_n 100
vstart start_src 0 pwl(0 0 41n 0 41.15n {vdd} 61n {vdd} 61.15n 0)
rstart start_src start 100

* Comparator stand-in: the START edge is at 50 ns, CLKC rises at 120 ns + 20 ns i,
* and decision i (1 0 1 1 0 1) is presented 2 ns later. Expected CODE is 001101 (13).
vcomparator cmpp_src 0 pwl(0 0
+ 122n 0 122.15n {vdd}
+ 142n {vdd} 142.15n 0
+ 162n 0 162.15n {vdd}
+ 202n {vdd} 202.15n 0
+ 222n 0 222.15n {vdd})
rcomparator cmpp_src cmpp 100

xdut vdd 0 clk rst_n start cmpp pre_n rden trk trkb xfer rsts clkc
+ dp0 dp1 dp2 dp3 dp4 dn0 dn1 dn2 dn3 dn4 code0 code1 code2 code3 code4 code5 done busy sar_ctrl

* Estimated loads of the next stage: switch gates and wiring, 20 fF on CLKC
cpre_n pre_n 0 30f
crden rden 0 30f
ctrk trk 0 30f
ctrkb trkb 0 30f
cxfer xfer 0 20f
crsts rsts 0 20f
cclkc clkc 0 20f
cdp0 dp0 0 8f
cdp1 dp1 0 8f
cdp2 dp2 0 8f
cdp3 dp3 0 8f
cdp4 dp4 0 8f
cdn0 dn0 0 8f
cdn1 dn1 0 8f
cdn2 dn2 0 8f
cdn3 dn3 0 8f
cdn4 dn4 0 8f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
cdone done 0 5f
cbusy busy 0 5f

.csparam supply = {vdd}

.control
set num_threads=1
save clk done trk rden trkb rsts xfer dp0 dp1 dp2 dp3 dp4 dn0 dn1 dn2 dn3 dn4
+ code0 code1 code2 code3 code4 code5
tran 50p 260n
let half = supply / 2

* Sentinels, so a measure that fails cannot leave a value behind
let t_start = -999
let t_done = -999
let t_trk = -999
let t_rden = -999
let t_trkb = -999
let t_rsts = -999
let t_xfer = -999
let c0 = -999
let w4 = -999
let w2 = -999
let w1 = -999
let c1 = -999
let c2 = -999
let c3 = -999
let c4 = -999
let c5 = -999
let p0 = -999
let p1 = -999
let p2 = -999
let p3 = -999
let p4 = -999
let n0 = -999
let n1 = -999
let n2 = -999
let n3 = -999
let n4 = -999

* Edges after the START edge, the rising CLK edge at 50 ns
meas tran t_start when v(clk)=half rise=1 td=45n
meas tran t_done when v(done)=half rise=1 td=45n
meas tran t_trk when v(trk)=half fall=1 td=45n
meas tran t_rden when v(rden)=half fall=1 td=45n
meas tran t_trkb when v(trkb)=half fall=1 td=45n
meas tran t_rsts when v(rsts)=half fall=1 td=45n
meas tran t_xfer when v(xfer)=half rise=1 td=45n

* Steering in cycle 8 with every capacitor on, CODE after DONE
meas tran p0 find v(dp0) at=225n
meas tran n0 find v(dn0) at=225n
meas tran p1 find v(dp1) at=225n
meas tran n1 find v(dn1) at=225n
meas tran p2 find v(dp2) at=225n
meas tran n2 find v(dn2) at=225n
meas tran p3 find v(dp3) at=225n
meas tran n3 find v(dn3) at=225n
meas tran p4 find v(dp4) at=225n
meas tran n4 find v(dn4) at=225n
meas tran c0 find v(code0) at=250n
meas tran c1 find v(code1) at=250n
meas tran c2 find v(code2) at=250n
meas tran c3 find v(code3) at=250n
meas tran c4 find v(code4) at=250n
meas tran c5 find v(code5) at=250n

* Wrong-way pulses where b4, b2 and b1 close with DN while their decision flop
* still holds the 0 of reset
meas tran w4 max v(dp4) from=129n to=134n
meas tran w2 max v(dp2) from=169n to=174n
meas tran w1 max v(dp1) from=189n to=194n

let failed = 0
if t_start eq -999
  let failed = failed + 1
end
if t_done eq -999
  let failed = failed + 1
end
if t_trk eq -999
  let failed = failed + 1
end
if t_rden eq -999
  let failed = failed + 1
end
if t_trkb eq -999
  let failed = failed + 1
end
if t_rsts eq -999
  let failed = failed + 1
end
if t_xfer eq -999
  let failed = failed + 1
end
if w4 eq -999
  let failed = failed + 1
end
if w2 eq -999
  let failed = failed + 1
end
if w1 eq -999
  let failed = failed + 1
end
if c0 eq -999
  let failed = failed + 1
end
if c1 eq -999
  let failed = failed + 1
end
if c2 eq -999
  let failed = failed + 1
end
if c3 eq -999
  let failed = failed + 1
end
if c4 eq -999
  let failed = failed + 1
end
if c5 eq -999
  let failed = failed + 1
end
if p0 eq -999
  let failed = failed + 1
end
if p1 eq -999
  let failed = failed + 1
end
if p2 eq -999
  let failed = failed + 1
end
if p3 eq -999
  let failed = failed + 1
end
if p4 eq -999
  let failed = failed + 1
end
if n0 eq -999
  let failed = failed + 1
end
if n1 eq -999
  let failed = failed + 1
end
if n2 eq -999
  let failed = failed + 1
end
if n3 eq -999
  let failed = failed + 1
end
if n4 eq -999
  let failed = failed + 1
end

if failed gt 0
  echo measures failed: $&failed
  quit 1
end

let done_ns = (t_done - t_start) * 1e9
echo done_ns = $&done_ns

* Expected CODE 001101 (13)
let code = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half) + 8 * (c3 gt half) + 16 * (c4 gt half) + 32 * (c5 gt half)
echo code = $&code
let code_ok = code eq 13
echo code_ok = $&code_ok

* DN4..DN0 follow decisions d0..d4 = 1 0 1 1 0, DP the complement
let dn = (n0 gt half) + 2 * (n1 gt half) + 4 * (n2 gt half) + 8 * (n3 gt half) + 16 * (n4 gt half)
let dp = (p0 gt half) + 2 * (p1 gt half) + 4 * (p2 gt half) + 8 * (p3 gt half) + 16 * (p4 gt half)
let steer_ok = (dn eq 22) & (dp eq 9)
echo steer_ok = $&steer_ok

let wrong_way = w4
if w2 gt wrong_way
  let wrong_way = w2
end
if w1 gt wrong_way
  let wrong_way = w1
end
let wrong_way_mv = 1000 * wrong_way
echo wrong_way_mv = $&wrong_way_mv

let order_ok = (t_trk gt t_rden) & (t_trkb gt t_trk) & (t_rsts gt t_rden) & (t_xfer gt t_trkb) & (t_xfer gt t_rsts)
echo order_ok = $&order_ok
.endc
.end
