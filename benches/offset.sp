* comparator input-referred offset by a search on INP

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

* INP against INN, set by the search below
vstep inpr vrefr dc 0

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

* Bisection on INP: each step is one decision from reset (CLKC rises at
* 10 ns), read 0.5 ns before CLKC falls; twelve steps resolve 7 uV.
let low = -15m
let high = 15m
let step = 0
while step < 12
  let middle = (low + high) / 2
  alter vstep dc = $&middle
  tran 50p 20n
  meas tran decided find v(outp) at=19.5n
  meas tran supply find v(vdd) at=19.5n
  if decided > supply / 2
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset_mv = 1000 * (low + high) / 2
if abs(offset_mv) < 14.9
  print offset_mv
else
  echo "no decision of 1 between -15 mV and +15 mV"
end
.endc
.end
