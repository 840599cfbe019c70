* ARKOSE-BIAS step source
.subckt ab_step vdda vss vbp cal_en chop vtp vtn

* Enable and chop complements
Xinvenable cal_en vss vss vdda vdda cal_enb sky130_fd_sc_hd__inv_1
Xinvchop chop vss vss vdda vdda chopb sky130_fd_sc_hd__inv_1

* Idle current, 0.5 uA, always on
XMidle top vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Copy vbp, 0.5 uA, steered to a dump while cal_en is low
* Keep the copy in saturation at all times and switch nothing on vbp, so that cal_en's edges
* put no charge on the reference.
XMcopy copy vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsteer_on copy cal_en local_n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsteer_off copy cal_enb dump_n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdump dump_n dump_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Local PMOS diode at the level of vbp, off and pulled to vdda while cal_en is low
XMlocal_n local_n local_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlocal_sink vbps local_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlocal_p vbps vbps vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlocal_off local_n cal_enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpullup vbps cal_en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Search current, 8 uA from the local bias
* Repeat the W=8 L=2 unit four times, so that each copy draws its own mismatch.
XMsearch_0 top vbps vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsearch_1 top vbps vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsearch_2 top vbps vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsearch_3 top vbps vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* String of 21 equal units, 2.35 kOhm each
* Taps at 21, 20 and 19 units give 0.42, 0.40 and 0.38 V at 8.5 uA, and stay in ratio at every corner.
* The capacitor charges between the outer taps through two units, 4.7 kOhm.
XR21 top mid vss sky130_fd_pr__res_high_po W=1 L=6.07
XR20 mid low vss sky130_fd_pr__res_high_po W=1 L=6.07
XR19 low n18 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR18 n18 n17 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR17 n17 n16 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR16 n16 n15 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR15 n15 n14 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR14 n14 n13 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR13 n13 n12 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR12 n12 n11 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR11 n11 n10 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR10 n10 n9 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR9 n9 n8 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR8 n8 n7 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR7 n7 n6 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR6 n6 n5 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR5 n5 n4 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR4 n4 n3 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR3 n3 n2 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR2 n2 n1 vss sky130_fd_pr__res_high_po W=1 L=6.07
XR1 n1 vss vss sky130_fd_pr__res_high_po W=1 L=6.07

* Chopper, chop low puts the high tap on vtp
XMtp_high top chopb vtp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn_low low chopb vtn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn_high top chop vtn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp_low low chop vtp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire loads
Cw_top top vss 5f
Cw_vbps vbps vss 5f
Cw_local_n local_n vss 2f
Cw_low low vss 5f
Cw_vtp vtp vss 5f
Cw_vtn vtn vss 5f
.ends
