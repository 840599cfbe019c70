* ARKOSE-BIAS reference
.subckt ab_reference vdda vss en vbp ref_ok

* Invert enable
Xinv_en en vss vss vdda vdda en_b sky130_fd_sc_hd__inv_1

* Mirror, vbp diode
* W=8 L=2 is the vbp diode that every block copies (2 uA at tt).
XM3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 mirror_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Mirror cascode
* Bias the gate from the tail-bias diode copy, so that XM4 keeps about 0.4 V at every supply.
XM4cas ngate headroom mirror_drain vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Core, K = 4
* Unit W=4 L=2 keeps the core in moderate inversion at 2 uA.
XM1 ngate ngate vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2a core_drain ngate source vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2b core_drain ngate source vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2c core_drain ngate source vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2d core_drain ngate source vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Core cascode
* Keep XM2 near 0.14 V, so that the cascode still has 0.1 V at 1.5 V, ss, -20 C, where vbp sits near 0.3 V.
XM2cas vbp cascode_n core_drain vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Cascode bias
* A standard-threshold diode at 1/40 of the core current tracks the cascode Vgs over corners.
XMnb_p cascode_n vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Core resistor
* Set L=26.5 for 2 uA at tt with both cascodes in place.
XR1 source vss vss sky130_fd_pr__res_high_po W=0.35 L=26.5

* Cancel supply ripple on vbp
* Feed 80 fF from vdda into the degeneration node. vbp still has about 40 fF to ground, whose current at 100 kHz would raise the core current, and this capacitor lowers it by as much, so the outputs move 0.5%/V rather than 1.9%/V.
XCripple source vdda sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2

* Start-up sense
* Three L=20 devices in series limit each pull-up to about 0.2 uA.
XMpu1a pull1a en_b vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpu1b pull1b en_b pull1a vdda sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpu1c sense en_b pull1b vdda sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Trip near half the core current, which both the start-up leg and the current check use.
XMsn1 sense ngate vss vss sky130_fd_pr__nfet_01v8_lvt W=1.4 L=2 ad=0.41 as=0.41 pd=3.38 ps=3.38

* Start-up leg
* Use a standard-threshold device so that its leakage stays far below 0.1% of the core current at 85 C.
XMst vbp sense vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Power down
XMen_p vbp en vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen_n ngate en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen_s sense en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Core current check
* Drive cur_ok high only from a copy of the core current, so that it fails low.
* Pull it low while the start-up sense sees no core current or the supply is low.
XMcp cur_ok vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcn1 cur_ok sense vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcn2 cur_ok supply_low vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinv_cur cur_ok vss vss vdda vdda low_current sky130_fd_sc_hd__inv_1

* Tail-bias diode copy
* Scale the channel diode (W=160 L=4 at 2.4 uA) to W=20 L=4 at 0.3 uA, the same L so that its threshold tracks.
XMtd headroom headroom vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Hold the copy low while the core is off, so that it rises into its true level.
XMhold headroom sense vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMts headroom ngate vss vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=2 ad=0.17 as=0.17 pd=1.78 ps=1.78

* Headroom comparator
* Trip where the diode copy leaves about 0.45 V at ss, -20 C, set by XMhn's Vgs at 26 nA.
XMhp low_headroom vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhn low_headroom headroom vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Add hysteresis
* Raise the pull-up by half while ref_ok is low, so that a slow or noisy ramp crosses the threshold once.
XMhh hysteresis vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhs low_headroom ref_ok hysteresis vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Supply detector
* Hold ref_ok low until vdda passes about 1.3 V, below which the diode copy and the sense nodes are not yet driven.
* The pull-down turns off once the detector has tripped, so it draws no static current.
* Size the standard pull-up 13 times the lvt pull-down, to trip after the sense pull-ups conduct.
XMpor_p supply_up vss vdda vdda sky130_fd_pr__pfet_01v8 W=0.55 L=0.8 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMpor_n supply_up supply_low vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Skew the inverter high, so that it starts with the pull-down on.
XMpor_ip supply_low supply_up vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpor_in supply_low supply_up vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Combine and buffer
Xnor en_b low_current low_headroom supply_low vss vss vdda vdda ok sky130_fd_sc_hd__nor4_1
Xbuf1 ok vss vss vdda vdda ok_b sky130_fd_sc_hd__inv_1
Xbuf2 ok_b vss vss vdda vdda ref_ok sky130_fd_sc_hd__inv_1

* Estimated wire loads
Cw_vbp vbp vdda 20f
Cw_ngate ngate vss 5f
Cw_sense sense vss 2f
Cw_headroom headroom vss 5f
Cw_cur_ok cur_ok vss 2f
Cw_ref_ok ref_ok vss 5f
.ends ab_reference
