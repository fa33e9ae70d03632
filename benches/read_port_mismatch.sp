* two data cells on one V_RWL: cell-to-cell mismatch of the read current

* mismatch is drawn when the run asks for samples
.param MC_MM_SWITCH=1
.param ibias=1.5u

vvdd vdd 0 {vdd}
vvss vss 0 0

* bias block boosted, as in the window
ibias ibias 0 {ibias}
rboost boost vdd 1k
xbias ibias boost vrwl vdd vss rwl_bias

* both cells written high and read at mid swing
rwwl wwl vdd 1k
rwbl wbl vdd 1k
rwblb wblb vss 1k
xcell_a wwl wbl wblb vrwl rbl_a vdd vss bitcell_8t
xcell_b wwl wbl wblb vrwl rbl_b vdd vss bitcell_8t
vrbl_a rbl_a 0 1.0
vrbl_b rbl_b 0 1.0

.control
set num_threads=1
save i(vrbl_a) i(vrbl_b)
op
* the difference of two cells carries the mismatch of both, hence the root 2
let read_mismatch_pct = 100 * (i(vrbl_a) - i(vrbl_b)) / (0.5 * (i(vrbl_a) + i(vrbl_b))) / sqrt(2)
print read_mismatch_pct
.endc

.end
