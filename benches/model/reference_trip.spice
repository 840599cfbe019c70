ARKOSE-BIAS model characterisation, reference current check

* Sweep vbp from 1.5 V to 0.8 V below the supply
.csparam force_low = {max(0, vdd - 1.5)}
.csparam force_high = {vdd - 0.8}

* Settled supply and en
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Xref vdda 0 en vbp ref_ok ab_reference
Cload_ok ref_ok 0 5f

* Force vbp, and so the core current, from the bench
* Override the core's own loop, since on a supply ramp the supply detector hides this check.
Vforce vbp 0 {vdd}

* Copy the core current
XMcopy copy vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vcopy vdda copy 0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vcopy) v(xref.low_current)
dc vforce $&force_low $&force_high 2m
wrdata reference_trip.txt i(vcopy) v(xref.low_current)
.endc
.end
