* ARKOSE-BIAS bench channel
.subckt ab_channel vddch vss ibias inp inn out

* Tail-bias diode, sunk by ibias
* W=160 L=4 keeps W/L at 40, a Vsg of 1.11 V at ss, -20 C, and 0.65% of current mismatch against the replica's copy.
XMdiode ibias ibias vddch vddch sky130_fd_pr__pfet_01v8 W=160 L=4 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Tail
XMtail tail ibias vddch vddch sky130_fd_pr__pfet_01v8 W=160 L=4 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Input pair, the replica's devices
XMinn out inn tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinp mirror inp tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror load
XMmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmirrorout out mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load, 5 pF
XCload out vss sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85

* Estimated wire loads
Cw_ibias ibias vss 5f
Cw_tail tail vss 3f
.ends
