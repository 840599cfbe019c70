* ARKOSE-BIAS replica offset
.subckt ab_replica_offset vdda vss vbp up down ioutr

* Control complements
Xinv_up up vss vss vdda vdda up_b sky130_fd_sc_hd__inv_1
Xinv_down down vss vss vdda vdda down_b sky130_fd_sc_hd__inv_1

* Cascode bias, one unit into a long diode
* Run the diode at the current density of the DAC's own, so that vbc and every unit's Vds sit as in the DAC.
XMb1 nbias vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb3 vbc nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Three L=18.7 in series at one unit match the DAC's L=20 diode at its 2.8 units
XMb4_top vbc_top vbc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=18.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb4_middle vbc_middle vbc vbc_top vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=18.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb4_bottom vbc vbc vbc_middle vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=18.7 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Up source, three units in parallel over one in series
* The stack is 3/4 of the DAC's unit, with every device the DAC's unit on vbp and its bulk on vdda.
XMu_up_top0 up_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_up_top1 up_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_up_top2 up_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_up_bottom up_source vbp up_mid vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Down source, the same stack
XMu_down_top0 down_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_down_top1 down_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_down_top2 down_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu_down_bottom down_source vbp down_mid vdda sky130_fd_pr__pfet_01v8 W=0.5 L=13.3 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Cascodes, the DAC's one-unit cascode
XMc_up up_gate vbc up_source vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc_down down_cascode vbc down_source vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Up mirror, always on, with its cascodes on the bias diode
* Hold both main devices at the same Vds below the cascodes. A plain mirror's sink followed ioutr,
* and its drain-induced gain took the up edge from 0.74 LSB at ss_cold to 0.82 LSB at ff_hot.
* The array's output device, so that the sink keeps the array's matching at 3/4 of a unit.
XMup_diode up_foot up_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMup_sink up_sink_foot up_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=8.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Wide and short, so that each cascode leaves its main device about 0.1 V or more
XMup_diode_cascode up_gate nbias up_foot vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMup_sink_cascode up_drain nbias up_sink_foot vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Steer the up sink to ioutr or its dump
XMs_up_out ioutr up up_drain vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_up_dump up_dump up_b up_drain vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Up dump, a PMOS diode near the replica diode's current density, so that the sink's drain holds
XMup_dump up_dump up_dump vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steer the down source to ioutr or its dump
XMs_down_out ioutr down_b down_cascode vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs_down_dump down_dump down down_cascode vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Down dump, a small NMOS diode
XMdown_dump down_dump down_dump vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Estimated wire loads
Cw_vbc vbc vss 2f
Cw_up_drain up_drain vss 2f
Cw_up_gate up_gate vss 2f
Cw_up_foot up_foot vss 1f
Cw_up_sink_foot up_sink_foot vss 1f
Cw_down_cascode down_cascode vss 2f
Cw_up_dump up_dump vss 1f
Cw_down_dump down_dump vss 1f
.ends ab_replica_offset
