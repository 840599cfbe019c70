ARKOSE-BIAS calibration settling after cal_en

* Settled supplies, en raised as in the trim loop
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 PWL(0 0 0.5u 0 0.51u {vdd})

* Bench clock through 50 ohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50

* Device under test, the outputs held at a channel diode's level
Xdut vdda vddd 0 en 0 clk outputs outputs outputs outputs outputs outputs outputs outputs
+ trim0 trim1 trim2 trim3 trim4 trim5 lock arkose_bias
Voutputs outputs 0 1.0
Clock lock 0 20f

* Logic cell with the SAR that holds its first trial for eight periods, written by make settling
.include build/rtl_settling/ab_logic.spice
.include cells/arkose_bias.spice

.control
set xtrtol=3
save v(xdut.cal_en) v(xdut.vout) v(xdut.vg) v(xdut.vref) v(xdut.rst) v(xdut.dump) v(xdut.strobe) v(trim5)
tran 2.5n 15u 0 2.5n
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settling.txt v(xdut.cal_en) v(xdut.vout) v(xdut.vg) v(xdut.vref) v(xdut.rst) v(xdut.dump) v(xdut.strobe) v(trim5)
.endc
.end
