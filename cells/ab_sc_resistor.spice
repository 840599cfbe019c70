* ARKOSE-BIAS switched capacitor
.subckt ab_sc_resistor vdda vss vtp vtn vinp vinn vg vref p1 p1b p1s p1sb p2 p2b rst

* Switched capacitor, 1.2 pF between plates A and B
XCsc platea plateb sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35

* Phase 1, plates to the step taps near 0.4 V
XMp1a vtp p1 platea vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1b vtn p1 plateb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Dummies on the plate side of each phase 1 switch, 0.7 of its width
* Cancel the phase 1 injection on the plates. The plates' common mode has only their parasitics to hold it, so the injection moves it by tens of mV, and phase 1s passes that shift to the replica's gates.
XMdummy_p1a platea p1b platea vss sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMdummy_p1b plateb p1b plateb vss sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* Phase 1s, plates to the replica's hold nodes
XMp1sa platea p1s vinp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1sb plateb p1s vinn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Half-size dummies on both sides of each phase 1s switch
XMdummy_pa platea p1sb platea vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdummy_ip vinp p1sb vinp vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdummy_pb plateb p1sb plateb vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdummy_in vinn p1sb vinn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Steer plate A's phase 2 by rst
* Send plate A to vref while rst is high, so that in reset the capacitor does not load vg
* and vout together through the reset resistor, and is still emptied each period. rst changes
* only in the gap after phase 1, while phase 2 is open, so the gating makes no runt.
Xinvreset rst vss vss vdda vdda rstb sky130_fd_sc_hd__inv_1
Xgate_vg p2b rst vss vss vdda vdda p2vg sky130_fd_sc_hd__nor2_1
Xgate_vgb p2vg vss vss vdda vdda p2vgb sky130_fd_sc_hd__inv_1
Xgate_ref p2b rstb vss vss vdda vdda p2ref sky130_fd_sc_hd__nor2_1
Xgate_refb p2ref vss vss vdda vdda p2refb sky130_fd_sc_hd__inv_1

* Phase 2, plate A to the virtual ground and plate B to vref
* Use transmission gates, since the plates sit near vref where an NMOS alone is weak at ss, -20 C, 1.6 V.
* Keep them small, since half of plate A's parasitic capacitance adds to the packet as if it were part of XCsc.
XMp2an platea p2vg vg vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2ap platea p2vgb vg vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2bn plateb p2 vref vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2bp plateb p2b vref vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Plate A to vref in reset
* Half the width of the phase 2 gate, since phase 1 recharges the plates anyway and each
* femtofarad on plate A adds to the packet.
XMp2rn platea p2ref vref vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2rp platea p2refb vref vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads
Cw_platea platea vss 5f
Cw_plateb plateb vss 5f
Cw_p2vg p2vg vss 2f
Cw_p2ref p2ref vss 2f
.ends
