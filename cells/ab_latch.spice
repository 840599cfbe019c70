* ARKOSE-BIAS decision latch

.subckt ab_latch vdda vss cal_en strobe vout vg dec

* Buffer the latch outputs with equal loads, independent of the held state
Xbuffer_a out_a vss vss vdda vdda set sky130_fd_sc_hd__inv_1
Xbuffer_b out_b vss vss vdda vdda clear sky130_fd_sc_hd__inv_1

* Enable the preamplifier from the sequence
* Run it for the whole search and stop it with cal_en. Gating it from the latch's own
* decision cut the preamplifier while both outputs were still falling together.
Xenable_bar cal_en vss vss vdda vdda cal_en_bar sky130_fd_sc_hd__inv_1

* Bias the preamplifier, 1 uA into the diode while cal_en is high
XMenable bias_top cal_en_bar vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRbias bias_top bias_n vss sky130_fd_pr__res_high_po W=0.35 L=1100
XMdiode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdisable bias_n cal_en_bar vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Preamplifier tail, 2 uA
XMpre_tail pre_tail bias_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Size the preamplifier pair for offset, 24 um2 of lvt for 1.6 mV sigma.
* The preamplifier shields vout and vg from the latch's kickback, which would otherwise
* land on the summing node and stay on Cint.
XMpre_a pre_drain_a vout pre_tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpre_b pre_drain_b vg pre_tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1.2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Cascode the pair against Miller kickback
XMcas_a pre_out_n vdda pre_drain_a vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcas_b pre_out_p vdda pre_drain_b vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load with 250 kOhm, gain about 6, 4 ns into the latch pair
XRload_a vdda pre_out_n vss sky130_fd_pr__res_high_po W=0.35 L=250
XRload_b vdda pre_out_p vss sky130_fd_pr__res_high_po W=0.35 L=250

* Switch the latch tail with strobe
XMtail tail strobe vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Latch pair, its offset divided by the preamplifier's gain
XMina drain_a pre_out_p tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinb drain_b pre_out_n tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Regenerate with cross-coupled inverters
XMna out_a out_b drain_a vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb out_b out_a drain_b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa out_a out_b vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb out_b out_a vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Precharge outputs and pair drains while strobe is low
XMpre_oa out_a strobe vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpre_ob out_b strobe vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpre_da drain_a strobe vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpre_db drain_b strobe vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold the decision in an SR latch until the next strobe
Xhold_set clear dec_bar vss vss vdda vdda dec sky130_fd_sc_hd__nor2_1
Xhold_clear set dec vss vss vdda vdda dec_bar sky130_fd_sc_hd__nor2_1

* Add estimated wire loads
Cw_vout vout vss 2f
Cw_vg vg vss 2f
Cw_bias_n bias_n vss 1f
Cw_pre_out_p pre_out_p vss 2f
Cw_pre_out_n pre_out_n vss 2f
Cw_out_a out_a vss 1f
Cw_out_b out_b vss 1f
Cw_dec dec vss 2f

.ends ab_latch
