ARKOSE-BIAS model characterisation, reference

* Set the ramp times in us, which the model bench replaces
.param settle_us = 5
.param top_us = 105
.param hold_us = 115
.param bottom_us = 215
.csparam stop = {bottom_us * 1e-6}
.csparam supply = {vdd}

* Supply, a slow rise from 1.0 V to 2.0 V and a slow fall back, en tied to it
* Ramp rather than sweep, since a DC sweep solves each point afresh and loses the checks' hysteresis.
Vdda vdda 0 PWL(0 0 {settle_us * 1u} 1.0 {top_us * 1u} 2.0 {hold_us * 1u} 2.0 {bottom_us * 1u} 1.0)
Ven en vdda 0
Xref vdda 0 en vbp ref_ok ab_reference
Cload_ok ref_ok 0 5f

* Load vbp with the gates of the blocks that copy it
Cload_vbp vbp vdda 3p

* Copy the core current
* Hold the copy's Vsd at 0.9 V, as a cascoded mirror in another block would.
XMcopy copy vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vcopy vdda copy 0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdda) i(vcopy) v(ref_ok) v(xref.headroom) v(xref.supply_low) v(xref.low_current) v(xref.low_headroom)
tran 20n $&stop
wrdata reference_ramps.txt v(vdda) i(vcopy) v(ref_ok) v(xref.headroom) v(xref.supply_low) v(xref.low_current) v(xref.low_headroom)

* Sweep the temperature at the corner's supply
alter vdda dc = $&supply
dc temp -20 85 5
wrdata reference_temperature.txt i(vcopy)
.endc
.end
