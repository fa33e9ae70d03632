* read port of one data cell against its bitline, V_RWL from the bias block

.param ibias=1.5u

vvdd vdd 0 {vdd}
vvss vss 0 0

* bias block boosted, as in the window
ibias ibias 0 {ibias}
rboost boost vdd 1k
xbias ibias boost vrwl vdd vss rwl_bias

* Q written high through the write port and held there
rwwl wwl vdd 1k
rwbl wbl vdd 1k
rwblb wblb vss 1k
xcell wwl wbl wblb vrwl rbl vdd vss bitcell_8t

* bitline forced by the sweep
vrbl rbl 0 1.4

.control
set num_threads=1
save i(vrbl) v(vrwl) v(xcell.mid) v(xcell.q)
dc vrbl 0.3 1.4 0.01
let icell = -i(vrbl)
meas dc i_high find icell at=1.4
meas dc i_low find icell at=0.55
meas dc v_rwl find v(vrwl) at=1.4
let cell_current_ua = 1e6*i_high
let cell_current_low_ua = 1e6*i_low
let early_voltage_v = 0.5*(i_high + i_low)*(1.4 - 0.55)/(i_high - i_low)
let v_rwl_mv = 1000*v_rwl
print cell_current_ua cell_current_low_ua early_voltage_v v_rwl_mv

* margin of the wordline device at the end of a full-scale swing
alter vrbl dc=0.55
op
let stack_margin_mv = 1000*(0.55 - v(xcell.mid) - @m.xcell.xmrw.msky130_fd_pr__nfet_01v8[vdsat])
print stack_margin_mv
.endc

.end
