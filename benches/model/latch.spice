ARKOSE-BIAS model characterisation, latch offset

* Set the virtual ground's level, which the model bench replaces
.param vg_v = 0.65
.csparam low = {vg_v - 0.02}
.csparam high = {vg_v + 0.02}

* Preamplifier on, vout swept about vg
Vdda vdda 0 {vdd}
Vcal cal_en 0 {vdd}
Vstrobe strobe 0 0
Vg vg 0 {vg_v}
Vout vout 0 {vg_v}
Xlat vdda 0 cal_en strobe vout vg dec ab_latch

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xlat.pre_out_p) v(xlat.pre_out_n)
dc vout $&low $&high 0.2m
wrdata latch.txt v(xlat.pre_out_p) v(xlat.pre_out_n)
.endc
.end
