* comparator decision time with 1 mV across the inputs

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref vrefr 0 {vref}
.csparam vhalf={vdd/2}

* CLKC at 50 MHz, rising at 10 ns and every 20 ns after
vclk clkr 0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rclk clkr clkc 200

* flop clock rises as CLKC falls, as sar_ctrl takes the decision
vflop flopr 0 pulse({vdd} 0 10n 150p 150p 9.85n 20n)
rflop flopr flopclk 200

* +-0.5 mV about VREF, 8 ns before each CLKC rise. The sign alternates so
* that every decision moves the SR latch.
vstepp inpr vrefr pwl(0 -0.5m 22n -0.5m 22.15n 0.5m 42n 0.5m 42.15n -0.5m 62n -0.5m 62.15n 0.5m
+ 82n 0.5m 82.15n -0.5m)
vstepn innr vrefr pwl(0 0.5m 22n 0.5m 22.15n -0.5m 42n -0.5m 42.15n 0.5m 62n 0.5m 62.15n -0.5m
+ 82n -0.5m 82.15n 0.5m)

* both inputs through 1 kohm into 1.5 pF, as the SUM nodes
rinp inpr inp 1k
rinn innr inn 1k
xsump inp vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
xsumn inn vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1

xdut vdd vss clkc inp inn outp outn comparator

* decision flop of sar_ctrl on OUTP
xflop flopclk outp vss vss vdd vdd decision sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save clkc outp outn
tran 10p 100n

* OUTP rises on the decisions at 30 and 70 ns, OUTN on those at 50 and 90 ns
meas tran clk2 when v(clkc)=$&vhalf rise=2
meas tran clk3 when v(clkc)=$&vhalf rise=3
meas tran clk4 when v(clkc)=$&vhalf rise=4
meas tran clk5 when v(clkc)=$&vhalf rise=5
meas tran outp2 when v(outp)=$&vhalf rise=1 td=25n
meas tran outn3 when v(outn)=$&vhalf rise=1 td=45n
meas tran outp4 when v(outp)=$&vhalf rise=1 td=65n
meas tran outn5 when v(outn)=$&vhalf rise=1 td=85n

let decision_ns = 1e9 * max(max(outp2 - clk2, outn3 - clk3), max(outp4 - clk4, outn5 - clk5))
print decision_ns
.endc
.end
