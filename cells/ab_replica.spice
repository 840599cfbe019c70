* ARKOSE-BIAS replica pair
.subckt ab_replica vdda vss vbp ioutr vinp vinn rout

* Tail-bias diode, sunk by ioutr
* Use the channel's own tail-bias device. Its Vsg of 1.08 V at ss, -20 C leaves 0.52 V for the mirror output at 1.6 V.
XMdiode ioutr ioutr vdda vdda sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Tail
XMtail tail ioutr vdda vdda sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Input pair, gm/Id about 10 at 1.2 uA a side
XMinp fold vinp tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinn mirror vinn tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror load, small for speed
* Keep the mirror pole near 1 ns. A slow mirror lags the output at each chop, and the lag is lost charge that reads as about 1.2% of gm at W=2 L=4.
XMmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmirrorout fold mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Fold the output current through a small common-gate cascode
* Hold the fold node near 0.4 V, so that rout works from about 0.5 V up and covers vref at every corner.
XMsink fold nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcascode rout vcn fold vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsource rout vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascode bias, 0.5 uA from vbp, one cascode Vgs above 500 kOhm
XMbias vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcascodediode vcn vcn vcres vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRcascode1 vcres rc1 vss sky130_fd_pr__res_high_po W=0.35 L=124.9
XRcascode2 rc1 rc2 vss sky130_fd_pr__res_high_po W=0.35 L=124.9
XRcascode3 rc2 rc3 vss sky130_fd_pr__res_high_po W=0.35 L=124.9
XRcascode4 rc3 vss vss sky130_fd_pr__res_high_po W=0.35 L=124.9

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
Cw_fold fold vss 3f
Cw_rout rout vss 5f
Cw_vinp vinp vss 3f
Cw_vinn vinn vss 3f
.ends
