ARKOSE-BIAS vbp and ref_ok across the edges of cal_en

* Settled supply, enable high
Vdda vdda 0 {vdd}
Ven en 0 {vdd}

* cal_en rises at 5 us, falls at 15 us and rises again at 20 us, 1 ns edges
Vcal cal_en 0 PWL(0 0 5u 0 5.001u {vdd} 15u {vdd} 15.001u 0 20u 0 20.001u {vdd})

* Sequence held in reset with the replica on its dump
Vchop chop 0 0
Vrst rst 0 {vdd}
Vflip flip 0 0
Vdump dump 0 {vdd}

* Held code 32, half unit off
Xcode vdda 0 trim0 trim1 trim2 trim3 trim4 trim5 ab_code code=32
Vlock lock 0 0

* Every block on vbp that cal_en switches, and the bias path
Xref vdda 0 en vbp ref_ok ab_reference
Xdac vdda 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 lock idac ab_trim_dac
Xarr vdda 0 vbp idac o0 o1 o2 o3 o4 o5 o6 o7 ioutr ab_mirror_array
Xstep vdda 0 vbp cal_en chop vtp vtn ab_step
Xint vdda 0 vbp cal_en rst flip dump rout vg vout vref ab_integrator
Cw_vbp vbp 0 20f

* Outputs and the replica's diode at a channel diode's level
Vo0 o0 0 0.9
Vo1 o1 0 0.9
Vo2 o2 0 0.9
Vo3 o3 0 0.9
Vo4 o4 0 0.9
Vo5 o5 0 0.9
Vo6 o6 0 0.9
Vo7 o7 0 0.9
Vor ioutr 0 0.9
Vrout rout 0 0.7

.include benches/lib/ab_code.spice

.control
save v(vbp) v(ref_ok) v(vdda)
tran 5n 25u 0 10n

* Largest move of vbp within 3 us of each edge, from its level before the first
meas tran vbp_settled avg v(vbp) from=4u to=5u
let moved = abs(v(vbp) - vbp_settled)
meas tran kick_rise max moved from=5u to=8u
meas tran kick_fall max moved from=15u to=18u
meas tran kick_again max moved from=20u to=23u
let kick_rise_mv = kick_rise * 1e3
let kick_fall_mv = kick_fall * 1e3
let kick_again_mv = kick_again * 1e3
echo "vbp_kick_mv = $&kick_rise_mv"
echo "vbp_kick_mv = $&kick_fall_mv"
echo "vbp_kick_mv = $&kick_again_mv"

* Lowest ref_ok from the first edge on, as a share of vdda
let share = v(ref_ok) / v(vdda)
meas tran ref_ok_low min share from=4.5u to=25u
echo "ref_ok_min_share = $&ref_ok_low"
.endc
.end
