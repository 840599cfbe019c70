* ARKOSE-BIAS trim DAC
.subckt ab_trim_dac vdda vss vbp trim0 trim1 trim2 trim3 trim4 trim5 lock idac

* Complement the trim bits
Xinv0 trim0 vss vss vdda vdda trim0_b sky130_fd_sc_hd__inv_1
Xinv1 trim1 vss vss vdda vdda trim1_b sky130_fd_sc_hd__inv_1
Xinv2 trim2 vss vss vdda vdda trim2_b sky130_fd_sc_hd__inv_1
Xinv3 trim3 vss vss vdda vdda trim3_b sky130_fd_sc_hd__inv_1
Xinv4 trim4 vss vss vdda vdda trim4_b sky130_fd_sc_hd__inv_1
Xinv5 trim5 vss vss vdda vdda trim5_b sky130_fd_sc_hd__inv_1
Xinv_lock lock vss vss vdda vdda lock_b sky130_fd_sc_hd__inv_1

* Cascode bias
* Set vbc so that the unit sources keep about 0.3 V across them, tracking vdda.
XMb1 nbias vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb3 vbc nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb4 vbc vbc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Unit sources
* Each unit is W=0.5 L=13.3 on vbp, about 60 nA (one LSB) at tt, all from one unit for a monotonic carry.
* base, 13 units
XMu_base_0 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_1 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_2 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_3 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_4 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_5 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_6 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_7 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_8 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_9 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_10 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_11 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_base_12 source_base vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
* b0, 1 unit
XMu_b0_0 source_b0 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
* b1, 2 units
XMu_b1_0 source_b1 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b1_1 source_b1 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
* b2, 4 units
XMu_b2_0 source_b2 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b2_1 source_b2 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b2_2 source_b2 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b2_3 source_b2 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
* b3, 8 units
XMu_b3_0 source_b3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b3_1 source_b3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b3_2 source_b3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b3_3 source_b3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b3_4 source_b3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b3_5 source_b3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b3_6 source_b3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b3_7 source_b3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
* b4, 16 units
XMu_b4_0 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_1 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_2 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_3 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_4 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_5 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_6 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_7 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_8 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_9 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_10 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_11 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_12 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_13 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_14 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b4_15 source_b4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
* b5, 32 units
XMu_b5_0 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_1 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_2 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_3 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_4 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_5 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_6 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_7 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_8 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_9 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_10 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_11 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_12 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_13 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_14 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_15 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_16 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_17 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_18 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_19 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_20 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_21 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_22 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_23 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_24 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_25 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_26 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_27 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_28 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_29 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_30 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_b5_31 source_b5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
* half, two units in series
XMu_half_0 half_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_half_1 source_half vbp half_mid vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Cascodes
* Scale W with the group current so that every source sits at the same Vds.
XMc_base cascode_base vbc source_base vdda sky130_fd_pr__pfet_01v8_lvt W=5.46 L=2 ad=1.583 as=1.583 pd=11.50 ps=11.50
XMc_b0 cascode_b0 vbc source_b0 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc_b1 cascode_b1 vbc source_b1 vdda sky130_fd_pr__pfet_01v8_lvt W=0.84 L=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMc_b2 cascode_b2 vbc source_b2 vdda sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMc_b3 cascode_b3 vbc source_b3 vdda sky130_fd_pr__pfet_01v8_lvt W=3.36 L=2 ad=0.974 as=0.974 pd=7.30 ps=7.30
XMc_b4 cascode_b4 vbc source_b4 vdda sky130_fd_pr__pfet_01v8_lvt W=6.72 L=2 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMc_b5 cascode_b5 vbc source_b5 vdda sky130_fd_pr__pfet_01v8_lvt W=13.44 L=2 ad=3.898 as=3.898 pd=27.46 ps=27.46
XMc_half cascode_half vbc source_half vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Base to the output
XMs_base summing vss cascode_base vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Steer each group to idac or the dump
XMs_b0_out summing trim0_b cascode_b0 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_b0_dump dump trim0 cascode_b0 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_b1_out summing trim1_b cascode_b1 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_b1_dump dump trim1 cascode_b1 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_b2_out summing trim2_b cascode_b2 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_b2_dump dump trim2 cascode_b2 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_b3_out summing trim3_b cascode_b3 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_b3_dump dump trim3 cascode_b3 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_b4_out summing trim4_b cascode_b4 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_b4_dump dump trim4 cascode_b4 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_b5_out summing trim5_b cascode_b5 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_b5_dump dump trim5 cascode_b5 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_half_out summing lock_b cascode_half vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_half_dump dump lock cascode_half vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Smooth the summing node into idac
* Filter each code change over about 2 ns. The switches' gate charge and the bits' skew otherwise
* reached idac within tens of picoseconds, and its slew coupled into every output through the
* array's gate-drain capacitance as spikes of 1 to 2 LSB. 20 kOhm drops under 0.1 V at code 63.
XRsumming summing idac vss sky130_fd_pr__res_high_po W=0.35 L=20
XCsumming summing vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* Dump
* Match the array master diode, so that the dump sits near idac.
XMd dump dump vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Estimated wire loads
Cw_vbp vbp vss 20f
Cw_vbc vbc vss 10f
Cw_idac idac vss 20f
Cw_summing summing vss 10f
Cw_dump dump vss 20f
.ends ab_trim_dac
