* comparator input-referred offset by a staircase on INP

* mismatch is drawn when the run asks for samples
.param MC_MM_SWITCH=1

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref vrefr 0 {vref}

* CLKC at 50 MHz, high in the second half of each cycle
vclk clkr 0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rclk clkr clkc 200

* flop clock rises as CLKC falls, as sar_ctrl takes the decision
vflop flopr 0 pulse({vdd} 0 10n 150p 150p 9.85n 20n)
rflop flopr flopclk 200

* INP staircase from -15 mV to +15 mV in 0.25 mV steps, one a cycle, 8 ns before CLKC rises
vstep inpr vrefr pwl(0n -15m 22n -15m 22.15n -14.75m 42n -14.75m 42.15n -14.5m 62n -14.5m 62.15n -14.25m 82n
+ -14.25m 82.15n -14m 102n -14m 102.15n -13.75m 122n -13.75m 122.15n -13.5m 142n -13.5m
+ 142.15n -13.25m 162n -13.25m 162.15n -13m 182n -13m 182.15n -12.75m 202n -12.75m 202.15n
+ -12.5m 222n -12.5m 222.15n -12.25m 242n -12.25m 242.15n -12m 262n -12m 262.15n -11.75m
+ 282n -11.75m 282.15n -11.5m 302n -11.5m 302.15n -11.25m 322n -11.25m 322.15n -11m 342n
+ -11m 342.15n -10.75m 362n -10.75m 362.15n -10.5m 382n -10.5m 382.15n -10.25m 402n
+ -10.25m 402.15n -10m 422n -10m 422.15n -9.75m 442n -9.75m 442.15n -9.5m 462n -9.5m
+ 462.15n -9.25m 482n -9.25m 482.15n -9m 502n -9m 502.15n -8.75m 522n -8.75m 522.15n -8.5m
+ 542n -8.5m 542.15n -8.25m 562n -8.25m 562.15n -8m 582n -8m 582.15n -7.75m 602n -7.75m
+ 602.15n -7.5m 622n -7.5m 622.15n -7.25m 642n -7.25m 642.15n -7m 662n -7m 662.15n -6.75m
+ 682n -6.75m 682.15n -6.5m 702n -6.5m 702.15n -6.25m 722n -6.25m 722.15n -6m 742n -6m
+ 742.15n -5.75m 762n -5.75m 762.15n -5.5m 782n -5.5m 782.15n -5.25m 802n -5.25m 802.15n
+ -5m 822n -5m 822.15n -4.75m 842n -4.75m 842.15n -4.5m 862n -4.5m 862.15n -4.25m 882n
+ -4.25m 882.15n -4m 902n -4m 902.15n -3.75m 922n -3.75m 922.15n -3.5m 942n -3.5m 942.15n
+ -3.25m 962n -3.25m 962.15n -3m 982n -3m 982.15n -2.75m 1002n -2.75m 1002.15n -2.5m 1022n
+ -2.5m 1022.15n -2.25m 1042n -2.25m 1042.15n -2m 1062n -2m 1062.15n -1.75m 1082n -1.75m
+ 1082.15n -1.5m 1102n -1.5m 1102.15n -1.25m 1122n -1.25m 1122.15n -1m 1142n -1m 1142.15n
+ -0.75m 1162n -0.75m 1162.15n -0.5m 1182n -0.5m 1182.15n -0.25m 1202n -0.25m 1202.15n 0m
+ 1222n 0m 1222.15n 0.25m 1242n 0.25m 1242.15n 0.5m 1262n 0.5m 1262.15n 0.75m 1282n 0.75m
+ 1282.15n 1m 1302n 1m 1302.15n 1.25m 1322n 1.25m 1322.15n 1.5m 1342n 1.5m 1342.15n 1.75m
+ 1362n 1.75m 1362.15n 2m 1382n 2m 1382.15n 2.25m 1402n 2.25m 1402.15n 2.5m 1422n 2.5m
+ 1422.15n 2.75m 1442n 2.75m 1442.15n 3m 1462n 3m 1462.15n 3.25m 1482n 3.25m 1482.15n 3.5m
+ 1502n 3.5m 1502.15n 3.75m 1522n 3.75m 1522.15n 4m 1542n 4m 1542.15n 4.25m 1562n 4.25m
+ 1562.15n 4.5m 1582n 4.5m 1582.15n 4.75m 1602n 4.75m 1602.15n 5m 1622n 5m 1622.15n 5.25m
+ 1642n 5.25m 1642.15n 5.5m 1662n 5.5m 1662.15n 5.75m 1682n 5.75m 1682.15n 6m 1702n 6m
+ 1702.15n 6.25m 1722n 6.25m 1722.15n 6.5m 1742n 6.5m 1742.15n 6.75m 1762n 6.75m 1762.15n
+ 7m 1782n 7m 1782.15n 7.25m 1802n 7.25m 1802.15n 7.5m 1822n 7.5m 1822.15n 7.75m 1842n
+ 7.75m 1842.15n 8m 1862n 8m 1862.15n 8.25m 1882n 8.25m 1882.15n 8.5m 1902n 8.5m 1902.15n
+ 8.75m 1922n 8.75m 1922.15n 9m 1942n 9m 1942.15n 9.25m 1962n 9.25m 1962.15n 9.5m 1982n
+ 9.5m 1982.15n 9.75m 2002n 9.75m 2002.15n 10m 2022n 10m 2022.15n 10.25m 2042n 10.25m
+ 2042.15n 10.5m 2062n 10.5m 2062.15n 10.75m 2082n 10.75m 2082.15n 11m 2102n 11m 2102.15n
+ 11.25m 2122n 11.25m 2122.15n 11.5m 2142n 11.5m 2142.15n 11.75m 2162n 11.75m 2162.15n 12m
+ 2182n 12m 2182.15n 12.25m 2202n 12.25m 2202.15n 12.5m 2222n 12.5m 2222.15n 12.75m 2242n
+ 12.75m 2242.15n 13m 2262n 13m 2262.15n 13.25m 2282n 13.25m 2282.15n 13.5m 2302n 13.5m
+ 2302.15n 13.75m 2322n 13.75m 2322.15n 14m 2342n 14m 2342.15n 14.25m 2362n 14.25m
+ 2362.15n 14.5m 2382n 14.5m 2382.15n 14.75m 2402n 14.75m 2402.15n 15m
+ )

* both inputs through 1 kohm into 1.5 pF, as the SUM nodes
rinp inpr inp 1k
rinn vrefr inn 1k
xsump inp vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
xsumn inn vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1

xdut vdd vss clkc inp inn outp outn comparator

* decision flop of sar_ctrl on OUTP
xflop flopclk outp vss vss vdd vdd decision sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save outp vdd
tran 50p 2.42u
linearize outp vdd

* first cycle that decides 1, read 0.5 ns before CLKC falls
let found = 0
let k = 0
while k < 121
  if found = 0
    if v(outp)[400 * k + 390] > v(vdd)[400 * k + 390] / 2
      let found = 1
      let offset_mv = -15 + 0.25 * k
    end
  end
  let k = k + 1
end
if found = 1
  print offset_mv
else
  echo "no decision of 1 between -15 mV and +15 mV"
end
.endc
.end
