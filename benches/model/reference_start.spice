ARKOSE-BIAS model characterisation, reference start-up

* Set en's rise and the run's end in us, which the model bench replaces
.param en_rise_us = 0.5
.param stop_us = 5.5
.csparam stop = {stop_us * 1e-6}

* Settled supply, en raised in 10 ns as in the trim loop
Vdda vdda 0 {vdd}
Ven en 0 PWL(0 0 {en_rise_us * 1u} 0 {en_rise_us * 1u + 10n} {vdd})
Xref vdda 0 en vbp ref_ok ab_reference
Cload_ok ref_ok 0 5f

* Load vbp with the gates of the blocks that copy it
Cload_vbp vbp vdda 3p

* Copy the core current
XMcopy copy vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vcopy vdda copy 0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(en) i(vcopy) v(ref_ok) v(xref.low_current)
tran 2n $&stop
wrdata reference_start.txt v(en) i(vcopy) v(ref_ok) v(xref.low_current)
.endc
.end
