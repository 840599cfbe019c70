ARKOSE-BIAS replica mirror lag over one window

* Supplies, channel on its own
Vdda vdda 0 {vdd}
Vddch vddch 0 {vdd}

* Reference for vbp
Xref vdda 0 vdda vbp ref_ok ab_reference

* Tail sink, 2.4 uA into each tail-bias diode
Itail_replica ioutr 0 2.4u
Itail_channel ibias_channel 0 2.4u

* Virtual ground at the level of vref
* Copy the integrator's vref setting, a vbp copy into its three resistors, and buffer it ideally.
XMvref_copy vref_set vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRvref1 vref_set vref_r1 0 sky130_fd_pr__res_high_po W=0.35 L=108
XRvref2 vref_r1 vref_r2 0 sky130_fd_pr__res_high_po W=0.35 L=108
XRvref3 vref_r2 0 0 sky130_fd_pr__res_high_po W=0.35 L=108
Evref vref 0 vref_set 0 1
Vrout rout vref 0

* Chopped step on the held gates, 38 mV, the level that the capacitor reaches
* Reverse at the phi1s of clocks 6 and 12, with 1 ns edges centred on 650 ns and 1250 ns.
* Step 0 V at DC, so that the operating point below sees balanced gates.
Vcm cm 0 0.4
Vstep_p vinp cm DC 0 AC 0.5 PWL(0 19m 649.5n 19m 650.5n -19m 1249.5n -19m 1250.5n 19m)
Vstep_n cm vinn DC 0 AC 0.5 PWL(0 19m 649.5n 19m 650.5n -19m 1249.5n -19m 1250.5n 19m)

* Mirror swap at the phi1s of clock 9
Vswap swap 0 DC 0 PWL(0 0 949.9n 0 950.1n {vdd})

* Replica under test
Xrep vdda 0 vbp ioutr vinp vinn rout swap ab_replica

* Bench channel at the same tail current and common mode
* Close it in unity feedback at DC through 1 GH, and short its output at AC to read its gm.
Vcm_channel cm_channel 0 DC 0.4 AC 1
Xchannel vddch 0 ibias_channel cm_channel feedback_channel out_channel ab_channel
Lfeedback out_channel feedback_channel 1G
Cfeedback feedback_channel 0 1
Vmeter out_channel out_short 0
Cshort out_short 0 1

.include benches/lib/ab_channel.spice

.control
set num_threads=1

* Compare the pair's drains with the channel's at balance
op
let diode_side_mv = 1000 * (v(xrep.mirror) - v(xchannel.mirror))
let output_side_mv = 1000 * (v(xrep.fold) - v(out_channel))
let drain_delta = max(abs(diode_side_mv), abs(output_side_mv))
let vref_level = v(vref)
let supply = v(vdda)
set supply_text = "$&supply"
echo "diode_side_delta_mv = $&diode_side_mv"
echo "output_side_delta_mv = $&output_side_mv"
echo "drain_delta_mv = $&drain_delta"
echo "vref_v = $&vref_level"

* Compare the replica's gm with the channel's, in each swap state
ac lin 1 1k 1k
let gm_channel = mag(i(vmeter))
let gm_straight = mag(i(vrout))
set gm_channel = "$&gm_channel"
set gm_straight = "$&gm_straight"
alter vswap dc = $supply_text
ac lin 1 1k 1k
let gm_swapped = mag(i(vrout))
let gm_replica = ($gm_straight + gm_swapped) / 2
let gm_channel_us = $gm_channel * 1e6
let gm_replica_us = gm_replica * 1e6
let gm_match = 100 * (gm_replica / $gm_channel - 1)
echo "gm_channel_us = $&gm_channel_us"
echo "gm_replica_us = $&gm_replica_us"
echo "gm_match_pct = $&gm_match"
alter vswap dc = 0

* Run the window, clocks 3 to 14 from 350 ns
save i(vrout) v(xrep.mirror) v(xrep.fold) v(xrep.gate)
tran 0.05n 1600n 0 0.1n

* Refuse a run that stopped before the window's end
* Check the last time point, because a measure window past the data reads 0 rather than failing.
let run_end = time[length(time) - 1]
if run_end < 1599n
  echo "mirror_lag: the run stopped at $&run_end s, before the window's end"
  quit 1
end

* Settled current near the end of each segment
meas tran settled_1 avg i(vrout) from=628n to=648n
meas tran settled_2 avg i(vrout) from=928n to=948n
meas tran settled_3 avg i(vrout) from=1228n to=1248n
meas tran settled_4 avg i(vrout) from=1528n to=1548n

* Charge of each segment
meas tran charge_1 integ i(vrout) from=350n to=650n
meas tran charge_2 integ i(vrout) from=650n to=950n
meas tran charge_3 integ i(vrout) from=950n to=1250n
meas tran charge_4 integ i(vrout) from=1250n to=1550n

* Compare with the settled current held over each segment, chop signs + - - +
let segment = 300n
let ideal = segment * (settled_1 - settled_2 - settled_3 + settled_4)
let lost_1 = settled_1 * segment - charge_1
let lost_2 = -(settled_2 * segment - charge_2)
let lost_3 = -(settled_3 * segment - charge_3)
let lost_4 = settled_4 * segment - charge_4
let mirror_lag = 100 * (lost_2 + lost_4) / ideal
let swap_glitch = 100 * lost_3 / ideal
let settled_check = 100 * lost_1 / ideal
echo "mirror_lag_pct = $&mirror_lag"
echo "swap_glitch_pct = $&swap_glitch"
echo "first_segment_pct = $&settled_check"

* Express each reversal's loss as the delay of an ideal step
let reversal_down = lost_2 / (settled_1 - settled_2)
let reversal_up = lost_4 / (settled_4 - settled_3)
let delay_down_ns = reversal_down * 1e9
let delay_up_ns = reversal_up * 1e9
echo "lag_delay_ns = $&delay_down_ns"
echo "lag_delay_ns = $&delay_up_ns"

* Read the overshoot of each chop reversal, against the step between the settled currents
meas tran peak_up max i(vrout) from=650n to=750n
meas tran peak_down min i(vrout) from=1250n to=1350n
let overshoot_up = 100 * (peak_up - settled_2) / (settled_2 - settled_1)
let overshoot_down = 100 * (settled_4 - peak_down) / (settled_3 - settled_4)
let overshoot = max(overshoot_up, overshoot_down)
echo "overshoot_up_pct = $&overshoot_up"
echo "overshoot_down_pct = $&overshoot_down"
echo "overshoot_pct = $&overshoot"

* Read the gates' overshoot at the first reversal, the buffer's own step
meas tran gate_before avg v(xrep.gate) from=630n to=648n
meas tran gate_after avg v(xrep.gate) from=930n to=948n
meas tran gate_peak min v(xrep.gate) from=650n to=750n
let gate_overshoot = 100 * (gate_after - gate_peak) / (gate_before - gate_after)
echo "gate_overshoot_pct = $&gate_overshoot"

* Read the mirror node's time constant at the first reversal, to 63% of its swing
meas tran mirror_before avg v(xrep.mirror) from=630n to=648n
meas tran mirror_after avg v(xrep.mirror) from=930n to=948n
let mirror_target = mirror_before + 0.632 * (mirror_after - mirror_before)
let mirror_swing_mv = 1000 * (mirror_after - mirror_before)
meas tran mirror_time when v(xrep.mirror)=$&mirror_target td=650n
let mirror_tau = (mirror_time - 650n) * 1e9
echo "mirror_swing_mv = $&mirror_swing_mv"
echo "mirror_tau_ns = $&mirror_tau"

* Read the fold's time constant the same way
meas tran fold_before avg v(xrep.fold) from=630n to=648n
meas tran fold_after avg v(xrep.fold) from=930n to=948n
let fold_target = fold_before + 0.632 * (fold_after - fold_before)
let fold_swing_mv = 1000 * (fold_after - fold_before)
meas tran fold_time when v(xrep.fold)=$&fold_target td=650n
let fold_tau = (fold_time - 650n) * 1e9
echo "fold_swing_mv = $&fold_swing_mv"
echo "fold_tau_ns = $&fold_tau"
.endc
.end
