ARKOSE-BIAS ref_ok against the channel diode's headroom

* Supply, a slow rise to 2.0 V and a slow fall to 1.0 V, then back to the corner's level
Vdda vdda 0 PWL(0 0 5u 1.0 105u 2.0 115u 2.0 215u 1.0 220u {vdd})

* Reference, enabled from its own supply
Xref vdda 0 vdda vbp ref_ok ab_reference

* Load vbp with the gates of the blocks that copy it
Cload_vbp vbp vdda 3p

* A channel's tail-bias diode at its nominal 2.4 uA
* Feed it from an ideal source so that only the diode sets the headroom that the array would see.
XMdiode ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 W=160 L=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
Ibias ibias 0 2.4u

* Load ref_ok with a logic input
Cload_ok ref_ok 0 5f

.control
set num_threads=1
save v(vdda) v(ibias) v(ref_ok) v(xref.headroom)
echo "headroom_trip: slow ramps"
tran 50n 220u

* Headroom left by the channel diode where ref_ok rises and falls
let half = 0.5 * v(vdda)
meas tran t_rise when v(ref_ok)=0.8 rise=1
meas tran t_fall when v(ref_ok)=0.8 fall=1 from=105u
meas tran vdda_rise_v find v(vdda) at=t_rise
meas tran vdda_fall_v find v(vdda) at=t_fall
meas tran headroom_rise_v find v(ibias) at=t_rise
meas tran headroom_fall_v find v(ibias) at=t_fall
meas tran copy_rise_v find v(xref.headroom) at=t_rise
.endc
.end
