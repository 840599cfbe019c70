* ARKOSE-BIAS distribution mirror
.subckt ab_mirror_array vdda vss vbp idac iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ioutr

* Cascode bias
* Size the bias diode so that the main devices keep about 0.25 V at 4.2 uA, ss, -20 C.
XMbp vcas vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbn vcas vcas vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Master, two fingers
* Two W=1.5 fingers make W=3 L=8.4, 25 um2 and gm/Id near 8 at 2.4 uA, tt.
* The layout places the two fingers of every device symmetrically about the row centre.
XMm_main_a master idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm_main_b master idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm_cascode_a idac vcas master vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMm_cascode_b idac vcas master vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Outputs, two fingers each
* Wide cascodes keep their Vdsat near 0.1 V at 4.2 uA.
XMo_iout0_main_a iout0_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout0_main_b iout0_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout0_cascode_a iout0 vcas iout0_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout0_cascode_b iout0 vcas iout0_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout1_main_a iout1_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout1_main_b iout1_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout1_cascode_a iout1 vcas iout1_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout1_cascode_b iout1 vcas iout1_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout2_main_a iout2_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout2_main_b iout2_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout2_cascode_a iout2 vcas iout2_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout2_cascode_b iout2 vcas iout2_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout3_main_a iout3_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout3_main_b iout3_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout3_cascode_a iout3 vcas iout3_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout3_cascode_b iout3 vcas iout3_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout4_main_a iout4_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout4_main_b iout4_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout4_cascode_a iout4 vcas iout4_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout4_cascode_b iout4 vcas iout4_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout5_main_a iout5_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout5_main_b iout5_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout5_cascode_a iout5 vcas iout5_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout5_cascode_b iout5 vcas iout5_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout6_main_a iout6_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout6_main_b iout6_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout6_cascode_a iout6 vcas iout6_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout6_cascode_b iout6 vcas iout6_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout7_main_a iout7_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout7_main_b iout7_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_iout7_cascode_a iout7 vcas iout7_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_iout7_cascode_b iout7 vcas iout7_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_ioutr_main_a ioutr_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_ioutr_main_b ioutr_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo_ioutr_cascode_a ioutr vcas ioutr_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_ioutr_cascode_b ioutr vcas ioutr_source vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Row-end dummies
* Draw them at the fingers' own sizes and short them to vss, so that LVS drops them.
XMd_main_left vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd_cascode_left vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMd_main_right vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd_cascode_right vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ab_mirror_array
