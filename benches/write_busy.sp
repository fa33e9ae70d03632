silver-tally write_busy: a write on the START edge is taken, one while BUSY is high is ignored
.include $ROOT/spice/cim_array.spice

vsupply vdd 0 {vdd}

* 50 MHz clock, rising edges at 10 + 20 n ns
vclk clk_drive 0 pulse(0 {vdd} 10n 0.15n 0.15n 9.85n 20n)
rclk clk_drive clk 50

* BUSY as sar_ctrl drives it: up just after the START edge at 50 ns, down
* after the falling edge of cycle 9 (here 100 ns)
vbusy busy_drive 0 pwl(0 0 50.4n 0 50.55n {vdd} 100.4n {vdd} 100.55n 0)
rbusy busy_drive busy 200

* writes of 1111 on the edges at 50 ns (row 2), 90 ns and 130 ns (row 5)
vwe we_drive 0 pwl(0 0 45n 0 45.15n {vdd} 65n {vdd} 65.15n 0 85n 0 85.15n {vdd} 105n {vdd} 105.15n 0
+ 125n 0 125.15n {vdd} 145n {vdd} 145.15n 0)
rwe we_drive we 500
vaddr0 addr0_drive 0 pwl(0 0 85n 0 85.15n {vdd})
raddr0 addr0_drive waddr0 500
vaddr1 addr1_drive 0 pwl(0 0 45n 0 45.15n {vdd} 85n {vdd} 85.15n 0)
raddr1 addr1_drive waddr1 500
vaddr2 addr2_drive 0 pwl(0 0 85n 0 85.15n {vdd})
raddr2 addr2_drive waddr2 500
vaddr3 addr3_drive 0 0
raddr3 addr3_drive waddr3 500
vdata data_drive 0 pwl(0 0 45n 0 45.15n {vdd})
rdata0 data_drive wdata0 500
rdata1 data_drive wdata1 500
rdata2 data_drive wdata2 500
rdata3 data_drive wdata3 500

* read side idle: wordlines low, bitlines held at VREF as the precharge would
xarray vdd vdd 0 clk we busy waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rbl0 rbl1 rbl2 rbl3 rblr cim_array
vref vref 0 {vref}
rrbl0 vref rbl0 1k
rrbl1 vref rbl1 1k
rrbl2 vref rbl2 1k
rrbl3 vref rbl3 1k
rrblr vref rblr 1k

.ic v(xarray.xbit2_0.q)=0 v(xarray.xbit2_0.qb)={vdd}
.ic v(xarray.xbit2_1.q)=0 v(xarray.xbit2_1.qb)={vdd}
.ic v(xarray.xbit2_2.q)=0 v(xarray.xbit2_2.qb)={vdd}
.ic v(xarray.xbit2_3.q)=0 v(xarray.xbit2_3.qb)={vdd}
.ic v(xarray.xbit5_0.q)=0 v(xarray.xbit5_0.qb)={vdd}
.ic v(xarray.xbit5_1.q)=0 v(xarray.xbit5_1.qb)={vdd}
.ic v(xarray.xbit5_2.q)=0 v(xarray.xbit5_2.qb)={vdd}
.ic v(xarray.xbit5_3.q)=0 v(xarray.xbit5_3.qb)={vdd}

.csparam supply={vdd}
.control
set num_threads=1
tran 0.1n 170n 0 0.5n uic
let half = supply / 2
let errors = 0
meas tran q_start_edge_0 find v(xarray.xbit2_0.q) at=80n
if q_start_edge_0 lt half
  let errors = errors + 1
end
meas tran q_start_edge_1 find v(xarray.xbit2_1.q) at=80n
if q_start_edge_1 lt half
  let errors = errors + 1
end
meas tran q_start_edge_2 find v(xarray.xbit2_2.q) at=80n
if q_start_edge_2 lt half
  let errors = errors + 1
end
meas tran q_start_edge_3 find v(xarray.xbit2_3.q) at=80n
if q_start_edge_3 lt half
  let errors = errors + 1
end
meas tran q_busy_high_0 find v(xarray.xbit5_0.q) at=125n
if q_busy_high_0 gt half
  let errors = errors + 1
end
meas tran q_busy_high_1 find v(xarray.xbit5_1.q) at=125n
if q_busy_high_1 gt half
  let errors = errors + 1
end
meas tran q_busy_high_2 find v(xarray.xbit5_2.q) at=125n
if q_busy_high_2 gt half
  let errors = errors + 1
end
meas tran q_busy_high_3 find v(xarray.xbit5_3.q) at=125n
if q_busy_high_3 gt half
  let errors = errors + 1
end
meas tran q_after_busy_0 find v(xarray.xbit5_0.q) at=165n
if q_after_busy_0 lt half
  let errors = errors + 1
end
meas tran q_after_busy_1 find v(xarray.xbit5_1.q) at=165n
if q_after_busy_1 lt half
  let errors = errors + 1
end
meas tran q_after_busy_2 find v(xarray.xbit5_2.q) at=165n
if q_after_busy_2 lt half
  let errors = errors + 1
end
meas tran q_after_busy_3 find v(xarray.xbit5_3.q) at=165n
if q_after_busy_3 lt half
  let errors = errors + 1
end
echo "write_busy_errors = $&errors"
.endc
.end
