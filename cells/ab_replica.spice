* ARKOSE-BIAS replica pair
.subckt ab_replica vdda vss vbp ioutr vinp vinn rout swap

* Tail-bias diode, sunk by ioutr
* Copy the channel's diode. W=160 L=4 keeps the channel's W/L for its Vsg and cuts its mismatch to 0.65% of tail current.
XMdiode ioutr ioutr vdda vdda sky130_fd_pr__pfet_01v8 W=160 L=4 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Tail, the channel's device
XMtail tail ioutr vdda vdda sky130_fd_pr__pfet_01v8 W=160 L=4 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Input pair, gm/Id about 10 at 1.2 uA a side
XMinp fold vinp tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinn mirror vinn tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror load, the channel's devices
* Drive both gates from the buffer, so that the swap moves drains only.
XMmirror_a drain_a gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmirror_b drain_b gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate buffer, a PMOS pair in unity gain from the diode side's drain to the gates
* Keep the diode side's drain at the gates' level, as in the channel's diode. The pair's offset moves that drain by a few mV and drives no current into it. The swap still cancels the mirror devices' gain error and offset, and the buffer's offset costs about 0.008% of gm per mV.
* Two copies of the sink bias's source, about 2.4 uA, within the vdda budget
XMbuf_tail buf_tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=10 L=1.5 for gm/Id near 15 at 1.2 uA a side. Wider or longer pairs gained under 0.01% of lag and rang more.
XMbuf_in buf_diode mirror buf_tail buf_tail sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbuf_feedback gate gate buf_tail buf_tail sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Keep the load small, so that its own pole sits well above the loop's
XMbuf_diode buf_diode buf_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbuf_out gate buf_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Damp the buffer's loop from the diode side's drain to the gates
* 30 kOhm and 0.3 pF hold the reversals' overshoot under 9% at every corner. Block DC with the capacitor, because a bare resistor loads the buffer's finite gain and moved the replica's gm by up to -0.9%.
* Put the resistor on the gates' side, so that its own capacitance loads the gates rather than the diode side's drain.
XCdamp mirror damp sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XRdamp damp gate vss sky130_fd_pr__res_high_po W=0.35 L=29

* Swap complement
Xinv_swap swap vss vss vdda vdda swap_b sky130_fd_sc_hd__inv_1

* Mirror swap, a diode and b output while swap is low
* Size each switch for under 4 mV at 1.2 uA, so that it carries the current and sets no voltage.
XMswitch_a_diode mirror swap_b drain_a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch_b_output fold swap_b drain_b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch_b_diode mirror swap drain_b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch_a_output fold swap drain_a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Fold the output current through a regulated common-gate cascode
* Hold the fold node near 0.45 V, so that rout works from about 0.6 V up and covers vref at every corner.
XMsink fold nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcascode rout vcn fold vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsource rout vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascode gain boost, 0.5 uA from vbp
* Regulate the fold node with a common-source stage. A plain cascode left 1/gm of 40 kOhm at the fold against 3 MOhm of device output resistance, and the replica lost 1.3% of its current there.
XMbias vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=8 L=0.5 sets the fold near 0.42 V at tt and 0.48 V at ss, -20 C, close to a channel output at its 0.40 V common mode.
XMboost vcn fold vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sink bias, a copy of the source current into a copy of the sink
* Keep sink and source 1:1 with equal devices. A narrow diode scaled the sink by 1.7 and left an offset current as large as the signal.
XMsinkbias nbias vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsinkdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold capacitor, 0.2 pF between the gates
* Hold the step differentially, not to ground. The switched capacitor refreshes only the difference at each phase 1s, and its plates' small parasitics can then also pull the gates' common mode back to the taps' 0.4 V. Caps to ground let injection walk the common mode down to 0.3 V at ff, 85 C, where the pair leaves saturation.
XChold vinp vinn sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85

* Estimated wire loads
Cw_ioutr ioutr vss 5f
Cw_tail tail vss 3f
Cw_mirror mirror vss 3f
Cw_gate gate vss 3f
Cw_buf_tail buf_tail vss 2f
Cw_buf_diode buf_diode vss 1f
Cw_damp damp vss 2f
Cw_drain_a drain_a vss 2f
Cw_drain_b drain_b vss 2f
Cw_fold fold vss 3f
Cw_vcn vcn vss 2f
Cw_rout rout vss 5f
Cw_vinp vinp vss 3f
Cw_vinn vinn vss 3f
Cw_swap swap vss 2f
.ends
