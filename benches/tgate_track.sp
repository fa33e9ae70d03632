* tgate tracking a bottom plate of 360 fF over 0.55 to 1.4 V

* supplies and enables
vdd vdd 0 {vdd}
vss vss 0 0
ven enr 0 {vdd}
venb enbr 0 0
ren enr en 1k
renb enbr enb 1k

* staircase of 16 levels 50 mV apart, each stepped up by 0.1 V and back with 150 ps edges
vin inr 0 pwl(0n 0.55 10n 0.55 10.15n 0.65 20n 0.65 20.15n 0.55 30n 0.55 30.15n 0.6 40n 0.6 40.15n 0.7
+ 50n 0.7 50.15n 0.6 60n 0.6 60.15n 0.65 70n 0.65 70.15n 0.75 80n 0.75 80.15n 0.65 90n
+ 0.65 90.15n 0.7 100n 0.7 100.15n 0.8 110n 0.8 110.15n 0.7 120n 0.7 120.15n 0.75 130n
+ 0.75 130.15n 0.85 140n 0.85 140.15n 0.75 150n 0.75 150.15n 0.8 160n 0.8 160.15n 0.9 170n
+ 0.9 170.15n 0.8 180n 0.8 180.15n 0.85 190n 0.85 190.15n 0.95 200n 0.95 200.15n 0.85 210n
+ 0.85 210.15n 0.9 220n 0.9 220.15n 1 230n 1 230.15n 0.9 240n 0.9 240.15n 0.95 250n 0.95
+ 250.15n 1.05 260n 1.05 260.15n 0.95 270n 0.95 270.15n 1 280n 1 280.15n 1.1 290n 1.1
+ 290.15n 1 300n 1 300.15n 1.05 310n 1.05 310.15n 1.15 320n 1.15 320.15n 1.05 330n 1.05
+ 330.15n 1.1 340n 1.1 340.15n 1.2 350n 1.2 350.15n 1.1 360n 1.1 360.15n 1.15 370n 1.15
+ 370.15n 1.25 380n 1.25 380.15n 1.15 390n 1.15 390.15n 1.2 400n 1.2 400.15n 1.3 410n 1.3
+ 410.15n 1.2 420n 1.2 420.15n 1.25 430n 1.25 430.15n 1.35 440n 1.35 440.15n 1.25 450n
+ 1.25 450.15n 1.3 460n 1.3 460.15n 1.4 470n 1.4 470.15n 1.3
+ )
rin inr a 100
xdut a b en enb vdd vss tgate m=20

* 20 MIM units of 3 x 3 um
xcap b vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=20

* second copy with 10 mV across it for the on-resistance sweep
vsweep pa 0 0.55
vdrop pc pa 10m
xron pa pb en enb vdd vss tgate
rprobe pc pb 1

.control
set num_threads=1
save b i(vdrop)

* worst on-resistance over the input range
dc vsweep 0.55 1.4 0.005
let ron = 0.01 / abs(i(vdrop)) - 1
let tgate_ron_max_kohm = vecmax(ron) / 1000
print tgate_ron_max_kohm

* settling error 5 ns after each step, read on a 20 ps grid
tran 20p 480n
linearize b
let worst = -1
let k = 0
while k < 16
  let level = 0.55 + 0.05 * k
  let up = v(b)[1500 * k + 754]
  let down = v(b)[1500 * k + 1254]
  let error = abs(up - level - 0.1)
  if error > worst
    let worst = error
  end
  let error = abs(down - level)
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let track_error_mv = worst * 1000
print track_error_mv
.endc
.end
