* ARKOSE-BIAS distribution mirror
.subckt ab_mirror_array vdda vss vbp idac iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ioutr

* Cascode bias
* Size the bias diode so that the main devices keep about 0.25 V at 4.2 uA, ss, -20 C.
XMbp vcas vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbn vcas vcas vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Master
* W=3 L=8.4 gives 25 um2 and gm/Id near 8 at 2.4 uA, tt.
XMm_main master idac vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMm_cascode idac vcas master vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Outputs
* Wide cascodes keep their Vdsat near 0.1 V at 4.2 uA.
XMo_iout0_main iout0_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMo_iout0_cascode iout0 vcas iout0_source vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo_iout1_main iout1_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMo_iout1_cascode iout1 vcas iout1_source vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo_iout2_main iout2_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMo_iout2_cascode iout2 vcas iout2_source vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo_iout3_main iout3_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMo_iout3_cascode iout3 vcas iout3_source vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo_iout4_main iout4_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMo_iout4_cascode iout4 vcas iout4_source vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo_iout5_main iout5_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMo_iout5_cascode iout5 vcas iout5_source vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo_iout6_main iout6_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMo_iout6_cascode iout6 vcas iout6_source vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo_iout7_main iout7_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMo_iout7_cascode iout7 vcas iout7_source vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo_ioutr_main ioutr_source idac vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMo_ioutr_cascode ioutr vcas ioutr_source vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Estimated wire loads
Cw_idac idac vss 50f
Cw_vcas vcas vss 50f
.ends ab_mirror_array
