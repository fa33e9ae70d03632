* silver-tally bench fixture: references, clock, the macro and its loads

* VREF from a reference buffer of about 5 ohms, decoupled on the board
vref_src vref_drive 0 {vref}
rvref vref_drive vref 5
cvref vref 0 20p

* IBIAS sinks 1.5 uA from the macro's bias diode, with its own output resistance
iibias ibias 0 1.5u
ribias ibias 0 100meg

* 50 MHz clock from a 50 ohm driver, 150 ps edges
vclk clk_drive 0 pulse(0 {vdd} 10n 0.15n 0.15n 9.85n 20n)
rclk clk_drive clk 50

xdut vdd 0 vref ibias clk rst_n start
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ we waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 code0 code1 code2 code3 code4 code5 done busy silver_tally

* next stage: CODE, DONE and BUSY drive one gate input each (the input of
* the register that takes them), powered apart so the macro's energy is not
* charged with it
vload_supply vdd_load 0 {vdd}
xload0 code0 0 0 vdd_load vdd_load load_q0 sky130_fd_sc_hd__buf_1
xload1 code1 0 0 vdd_load vdd_load load_q1 sky130_fd_sc_hd__buf_1
xload2 code2 0 0 vdd_load vdd_load load_q2 sky130_fd_sc_hd__buf_1
xload3 code3 0 0 vdd_load vdd_load load_q3 sky130_fd_sc_hd__buf_1
xload4 code4 0 0 vdd_load vdd_load load_q4 sky130_fd_sc_hd__buf_1
xload5 code5 0 0 vdd_load vdd_load load_q5 sky130_fd_sc_hd__buf_1
xloadd done 0 0 vdd_load vdd_load load_qd sky130_fd_sc_hd__buf_1
xloadb busy 0 0 vdd_load vdd_load load_qb sky130_fd_sc_hd__buf_1
