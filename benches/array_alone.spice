ARKOSE-BIAS mirror array alone, output shift from 1.2 V to 0.45 V at 4.2 uA

* Supply
Vsupply vdda 0 {vdd}

* Bias the cascode branch from a copy of the reference's vbp diode at its 2 uA
Ivbp vbp 0 2u
XMvbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Array, the largest locked current in
Iin vdda idac 4.2u
Xarr vdda 0 vbp idac o0 o1 o2 o3 o4 o5 o6 o7 orr ab_mirror_array

* Every output on its own meter
Vo0 o0 0 0.45
Vo1 o1 0 0.45
Vo2 o2 0 0.45
Vo3 o3 0 0.45
Vo4 o4 0 0.45
Vo5 o5 0 0.45
Vo6 o6 0 0.45
Vo7 o7 0 0.45
Vor orr 0 0.45

.control
set num_threads=1

* Outputs at 0.45 V
op
let low_Vo0 = -i(Vo0)
let low_Vo1 = -i(Vo1)
let low_Vo2 = -i(Vo2)
let low_Vo3 = -i(Vo3)
let low_Vo4 = -i(Vo4)
let low_Vo5 = -i(Vo5)
let low_Vo6 = -i(Vo6)
let low_Vo7 = -i(Vo7)
let low_Vor = -i(Vor)

* Outputs at 1.2 V
alter Vo0 dc = 1.2
alter Vo1 dc = 1.2
alter Vo2 dc = 1.2
alter Vo3 dc = 1.2
alter Vo4 dc = 1.2
alter Vo5 dc = 1.2
alter Vo6 dc = 1.2
alter Vo7 dc = 1.2
alter Vor dc = 1.2
op

* Report each output, judged at the worst
let low_ua = op1.low_Vo0 * 1e6
let high_ua = -i(Vo0) * 1e6
let shift = 100 * abs(low_ua - high_ua) / high_ua
echo "iout_low_ua = $&low_ua"
echo "iout_high_ua = $&high_ua"
echo "iout_shift_pct = $&shift"
let low_ua = op1.low_Vo1 * 1e6
let high_ua = -i(Vo1) * 1e6
let shift = 100 * abs(low_ua - high_ua) / high_ua
echo "iout_low_ua = $&low_ua"
echo "iout_high_ua = $&high_ua"
echo "iout_shift_pct = $&shift"
let low_ua = op1.low_Vo2 * 1e6
let high_ua = -i(Vo2) * 1e6
let shift = 100 * abs(low_ua - high_ua) / high_ua
echo "iout_low_ua = $&low_ua"
echo "iout_high_ua = $&high_ua"
echo "iout_shift_pct = $&shift"
let low_ua = op1.low_Vo3 * 1e6
let high_ua = -i(Vo3) * 1e6
let shift = 100 * abs(low_ua - high_ua) / high_ua
echo "iout_low_ua = $&low_ua"
echo "iout_high_ua = $&high_ua"
echo "iout_shift_pct = $&shift"
let low_ua = op1.low_Vo4 * 1e6
let high_ua = -i(Vo4) * 1e6
let shift = 100 * abs(low_ua - high_ua) / high_ua
echo "iout_low_ua = $&low_ua"
echo "iout_high_ua = $&high_ua"
echo "iout_shift_pct = $&shift"
let low_ua = op1.low_Vo5 * 1e6
let high_ua = -i(Vo5) * 1e6
let shift = 100 * abs(low_ua - high_ua) / high_ua
echo "iout_low_ua = $&low_ua"
echo "iout_high_ua = $&high_ua"
echo "iout_shift_pct = $&shift"
let low_ua = op1.low_Vo6 * 1e6
let high_ua = -i(Vo6) * 1e6
let shift = 100 * abs(low_ua - high_ua) / high_ua
echo "iout_low_ua = $&low_ua"
echo "iout_high_ua = $&high_ua"
echo "iout_shift_pct = $&shift"
let low_ua = op1.low_Vo7 * 1e6
let high_ua = -i(Vo7) * 1e6
let shift = 100 * abs(low_ua - high_ua) / high_ua
echo "iout_low_ua = $&low_ua"
echo "iout_high_ua = $&high_ua"
echo "iout_shift_pct = $&shift"
let low_ua = op1.low_Vor * 1e6
let high_ua = -i(Vor) * 1e6
let shift = 100 * abs(low_ua - high_ua) / high_ua
echo "iout_low_ua = $&low_ua"
echo "iout_high_ua = $&high_ua"
echo "iout_shift_pct = $&shift"
.endc
.end
