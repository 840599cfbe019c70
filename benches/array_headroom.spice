* ARKOSE-BIAS mirror array headroom at 4.2 uA

* Supply and bias
Vsupply vdda 0 {vdd}
Xref vdda 0 vdda vbp ref_ok ab_reference

* Array, 4.2 uA in
Iin vdda idac 4.2u
Xarr vdda 0 vbp idac o0 o1 o2 o3 o4 o5 o6 o7 orr ab_mirror_array

* Outputs, iout0 swept, the rest at a channel diode level
Vo0 o0 0 0.45
Vo1 o1 0 0.9
Vo2 o2 0 0.9
Vo3 o3 0 0.9
Vo4 o4 0 0.9
Vo5 o5 0 0.9
Vo6 o6 0 0.9
Vo7 o7 0 0.9
Vor orr 0 0.9

.control
* Output at 0.45 V
op
let low_ua = -i(Vo0)*1e6
set low = "$&low_ua"
let vcas_v = v(xarr.vcas)
echo "iout_low_ua = $&low_ua"
echo "vcas_v = $&vcas_v"

* Output at 1.2 V
alter Vo0 dc = 1.2
op
let high_ua = -i(Vo0)*1e6
echo "iout_high_ua = $&high_ua"
let shift = 100 * ($low - high_ua) / high_ua
echo "iout_headroom_pct = $&shift"

* Sweep iout0 from 0 V to the supply for the datasheet
let top_v = v(vdda)
dc Vo0 0 $&top_v 0.01
let iout0_ua = -i(Vo0)*1e6
set wr_singlescale
set wr_vecnames
wrdata headroom_sweep.txt iout0_ua
.endc
.end
