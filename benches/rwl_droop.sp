* V_RWL start-up and droop, all rows active against one row

.param ibias=1.5u

* supply and bias current ramp up together, nothing preset on V_RWL
vvdd vdd 0 pwl(0 0 50n {vdd})
vvss vss 0 0
vvref vref 0 pwl(0 0 50n {vref})
ibias ibias 0 pwl(0 0 50n {ibias})

* 50 MHz clock once the supply is up
vclk clk_src 0 pulse(0 {vdd} 60n 150p 150p 9.85n 20n)
rclk clk_src clk 200

* every weight bit written to 1, rows 0 to 15 on the rising edges from 100 ns
vwe we_src 0 pwl(
+ 0 0 95n 0 95.15n {vdd} 415n {vdd}
+ 415.15n 0)
rwe we_src we 200
vwaddr0 waddr0_src 0 pwl(
+ 0 0 115n 0 115.15n {vdd} 135n {vdd}
+ 135.15n 0 155n 0 155.15n {vdd} 175n {vdd}
+ 175.15n 0 195n 0 195.15n {vdd} 215n {vdd}
+ 215.15n 0 235n 0 235.15n {vdd} 255n {vdd}
+ 255.15n 0 275n 0 275.15n {vdd} 295n {vdd}
+ 295.15n 0 315n 0 315.15n {vdd} 335n {vdd}
+ 335.15n 0 355n 0 355.15n {vdd} 375n {vdd}
+ 375.15n 0 395n 0 395.15n {vdd} 415n {vdd}
+ 415.15n 0)
rwaddr0 waddr0_src waddr0 200
vwaddr1 waddr1_src 0 pwl(
+ 0 0 135n 0 135.15n {vdd} 175n {vdd}
+ 175.15n 0 215n 0 215.15n {vdd} 255n {vdd}
+ 255.15n 0 295n 0 295.15n {vdd} 335n {vdd}
+ 335.15n 0 375n 0 375.15n {vdd} 415n {vdd}
+ 415.15n 0)
rwaddr1 waddr1_src waddr1 200
vwaddr2 waddr2_src 0 pwl(
+ 0 0 175n 0 175.15n {vdd} 255n {vdd}
+ 255.15n 0 335n 0 335.15n {vdd} 415n {vdd}
+ 415.15n 0)
rwaddr2 waddr2_src waddr2 200
vwaddr3 waddr3_src 0 pwl(
+ 0 0 255n 0 255.15n {vdd} 415n {vdd}
+ 415.15n 0)
rwaddr3 waddr3_src waddr3 200
vwdata wdata_src 0 pwl(0 0 50n {vdd})
rwdata0 wdata_src wdata0 200
rwdata1 wdata_src wdata1 200
rwdata2 wdata_src wdata2 200
rwdata3 wdata_src wdata3 200

* four conversions back to back, control as sar_ctrl drives it
vbusy busy_src 0 pwl(
+ 0 0 500.5n 0 500.65n {vdd} 690.5n {vdd}
+ 690.65n 0 700.5n 0 700.65n {vdd} 890.5n {vdd}
+ 890.65n 0 900.5n 0 900.65n {vdd} 1090.5n {vdd}
+ 1090.65n 0 1100.5n 0 1100.65n {vdd} 1290.5n {vdd}
+ 1290.65n 0)
rbusy busy_src busy 200
vpre pre_n_src 0 pwl(
+ 0 0 50n {vdd} 500.5n {vdd} 500.65n 0
+ 520.5n 0 520.65n {vdd} 700.5n {vdd} 700.65n 0
+ 720.5n 0 720.65n {vdd} 900.5n {vdd} 900.65n 0
+ 920.5n 0 920.65n {vdd} 1100.5n {vdd} 1100.65n 0
+ 1120.5n 0 1120.65n {vdd})
rpre pre_n_src pre_n 200
vrden rden_src 0 pwl(
+ 0 0 510.5n 0 510.65n {vdd} 541.0n {vdd}
+ 541.15n 0 710.5n 0 710.65n {vdd} 741.0n {vdd}
+ 741.15n 0 910.5n 0 910.65n {vdd} 941.0n {vdd}
+ 941.15n 0 1110.5n 0 1110.65n {vdd} 1141.0n {vdd}
+ 1141.15n 0)
rrden rden_src rden 200

* row 0 always active, the others only in the first two conversions
vact0 act0_src 0 pwl(0 0 50n {vdd})
ract0 act0_src act0 200
vact act_src 0 pwl(0 0 50n {vdd} 895n {vdd} 895.15n 0)
ract1 act_src act1 200
ract2 act_src act2 200
ract3 act_src act3 200
ract4 act_src act4 200
ract5 act_src act5 200
ract6 act_src act6 200
ract7 act_src act7 200
ract8 act_src act8 200
ract9 act_src act9 200
ract10 act_src act10 200
ract11 act_src act11 200
ract12 act_src act12 200
ract13 act_src act13 200
ract14 act_src act14 200
ract15 act_src act15 200

.include $ROOT/spice/cim_array.spice
.include $ROOT/spice/read_frontend.spice

xarray vdd vdd vss clk we busy waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlr rbl0 rbl1 rbl2 rbl3 rblr cim_array
xfront vdd vss vref ibias pre_n rden busy act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlr rbl0 rbl1 rbl2 rbl3 rblr read_frontend

* shift-add load estimate, 32 capacitor units and wiring on every bitline
cload_rbl0 rbl0 vss 0.68p
cload_rbl1 rbl1 vss 0.68p
cload_rbl2 rbl2 vss 0.68p
cload_rbl3 rbl3 vss 0.68p
cload_rblr rblr vss 0.68p


* KLU gives the same droop figures in about 175 s a corner against 330 to
* 660 s without it (doc/cpu_time.rst)
.options klu
.control
set num_threads=1
save v(vdd) v(xfront.vrwl) v(rblr) v(rbl0) v(xarray.xbit15_3.q)
save @m.xfront.xbias.xmpin.msky130_fd_pr__pfet_01v8[id] @m.xfront.xbias.xmprep.msky130_fd_pr__pfet_01v8[id]
save @m.xfront.xbias.xmf0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xfront.xbias.xmpsw.msky130_fd_pr__pfet_01v8[id]
save @m.xfront.xbias.xmpb.msky130_fd_pr__pfet_01v8[id]
tran 1n 1145n

* start-up: from VDD at 90% until V_RWL stays within 5 mV of its value before the first START
meas tran vsup find v(vdd) at=495n
meas tran t_vdd90 when v(vdd)=0.9*vsup rise=1
meas tran vrwl_final find v(xfront.vrwl) at=495n
let off_band = (abs(v(xfront.vrwl) - vrwl_final) gt 0.005) * (time lt 495e-9)
let t_last = vecmax(off_band * time)
let vrwl_startup_ns = 1e9*(t_last - t_vdd90)

* droop in the second window of each pair, against the value settled before the pair
meas tran settled_all find v(xfront.vrwl) at=500n
meas tran lowest_all min v(xfront.vrwl) from=720.65n to=740.5n
meas tran settled_one find v(xfront.vrwl) at=900n
meas tran lowest_one min v(xfront.vrwl) from=1120.65n to=1140.5n
meas tran highest_all max v(xfront.vrwl) from=720.65n to=740.5n
meas tran highest_one max v(xfront.vrwl) from=1120.65n to=1140.5n
let vrwl_settled_mv = 1000*settled_all
let vrwl_droop_mv = 1000*(settled_all - lowest_all)
let vrwl_droop_one_mv = 1000*(settled_one - lowest_one)
let vrwl_droop_diff_mv = abs(vrwl_droop_mv - vrwl_droop_one_mv)
let vrwl_rise_mv = 1000*max(highest_all - settled_all, highest_one - settled_one)

* replica bitline swing in the second window, sixteen cells on
meas tran rblr_open find v(rblr) at=720.65n
meas tran rblr_close find v(rblr) at=740.5n
let k_mv = 1000*(rblr_open - rblr_close)/16

* bias supply charge over the second conversion: IBIAS diode, replica branch, follower, boost inverter
let ibias_supply = abs(@m.xfront.xbias.xmpin.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xfront.xbias.xmprep.msky130_fd_pr__pfet_01v8[id])
let ibias_supply = ibias_supply + abs(@m.xfront.xbias.xmf0.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xfront.xbias.xmpsw.msky130_fd_pr__pfet_01v8[id])
let ibias_supply = ibias_supply + abs(@m.xfront.xbias.xmpb.msky130_fd_pr__pfet_01v8[id])
let pbias = ibias_supply*v(vdd)
meas tran ebias integ pbias from=700.5n to=900.5n
let bias_pj = 1e12*ebias
meas tran q15 find v(xarray.xbit15_3.q) at=495n
let weight_ok = q15 gt 0.6*vsup

print vrwl_settled_mv vrwl_startup_ns vrwl_droop_mv vrwl_droop_one_mv vrwl_droop_diff_mv vrwl_rise_mv k_mv bias_pj weight_ok
.endc

.end
