* ARKOSE-BIAS integrator
.subckt ab_integrator vdda vss vbp cal_en rst flip dump rout vg vout vref

* Control complements
Xinvenable cal_en vss vss vdda vdda cal_enb sky130_fd_sc_hd__inv_1
Xinvreset rst vss vss vdda vdda rstb sky130_fd_sc_hd__inv_1
Xinvflip flip vss vss vdda vdda flipb sky130_fd_sc_hd__inv_1

* Copy vbp, 0.5 uA, steered to a dump while cal_en is low
* Keep the copy in saturation at all times and switch nothing on vbp. Gating vbp itself shared the idle
* bias node's charge with vbp at each cal_en edge and pulled the reference's current check low.
XMcopy copy vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsteer_on copy cal_en local_n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsteer_off copy cal_enb dump_n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdump dump_n dump_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Local PMOS diode at the level of vbp, off and pulled to vdda while cal_en is low
* Mirror the 0.5 uA copy four times into four diodes of the copy's size, so that vbpi sits on
* the level of vbp and its 2 uA pulls the first stage's tail gate down from vdda in about
* 1.5 us at cal_en. At 0.5 uA the 3.5 pF of gates took about 5.6 us, and vref started as
* slowly. Use whole units, since a W = 8 NMOS and a W = 32 PMOS fall in other model bins and
* moved the tail current enough to cost 22 degrees at ss_cold.
XMlocal_n local_n local_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlocal_sink0 vbpi local_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlocal_sink1 vbpi local_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlocal_sink2 vbpi local_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlocal_sink3 vbpi local_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlocal_p0 vbpi vbpi vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlocal_p1 vbpi vbpi vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlocal_p2 vbpi vbpi vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlocal_p3 vbpi vbpi vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlocal_off local_n cal_enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpullup vbpi cal_en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS bias, 2 uA into a diode
XMnbiasref nbias vbpi vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnbiasdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnbiasoff nbias cal_enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* First stage tail, 40 uA
* Spend the current on gm1, since gm1 / Cc sets how far vg lags the replica's current.
XMtail tail vbpi vdda vdda sky130_fd_pr__pfet_01v8 W=160 L=2 ad=46.4 as=46.4 pd=320.58 ps=320.58

* First stage pair near weak inversion, vg inverting
* W = 120 at 20 uA a side gives about 300 uS. A wider pair loads the second stage's gate with
* its drain and costs more phase than it gains in gm.
XMin_vg mirror vg tail tail sky130_fd_pr__pfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMin_ref stage1 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* First stage mirror load, at the second stage's 5 uA/um
* Keep it short, so that the gate of the second stage stays small.
XMmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmirrorout stage1 mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Second stage, 70 uA, fourteen mirror units
XMstage2 vout stage1 vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58

* Second stage load, 70 uA from a 4 uA PMOS diode
XMloadref vpload nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMloaddiode vpload vpload vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadoff vpload cal_en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload vout vpload vdda vdda sky130_fd_pr__pfet_01v8 W=70 L=0.5 ad=20.3 as=20.3 pd=140.58 ps=140.58

* Miller compensation, 20 fF with a 160 kOhm zero resistor
* Keep the OTA's unity-gain frequency near 0.8 GHz. The virtual ground lags the replica's
* current by f C / (2 pi fu Cint) of the step, a gain error of every packet that the chop
* does not cancel. Take 20 fF rather than 16, because the latch preamplifier's shared tail
* couples vout onto vg and raises the loop's crossover in reset. 200 kOhm put the zero too low
* at ss_cold.
XCc vout ccmid sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2
XRz ccmid stage1 vss sky130_fd_pr__res_high_po W=0.35 L=160

* Reference level, vref = 2 uA x 325 kOhm, follower and diode at the same current density
XMvrefbias vrgate vbpi vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMvrefdiode vrgate vrgate vrres vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRset1 vrres rs1 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRset2 rs1 rs2 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRset3 rs2 vss vss sky130_fd_pr__res_high_po W=0.35 L=108

* Decouple the follower's gate, so that its output stays resistive up to the clock rate
XCgate vrgate vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* Source vref from an NMOS follower, 12 uA, about 300 uS
XMfollower vdda vrgate vref vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMfollowersink vref nbias vss vss sky130_fd_pr__nfet_01v8 W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCdecouple vref vss sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36

* Break-before-make flip, each side rises only after the other has fallen through four inverters
Xnorstraight flip crossed_late vss vss vdda vdda straight sky130_fd_sc_hd__nor2_1
Xnorcrossed flipb straight_late vss vss vdda vdda crossed sky130_fd_sc_hd__nor2_1
Xdelays1 straight vss vss vdda vdda straight_d1 sky130_fd_sc_hd__inv_1
Xdelays2 straight_d1 vss vss vdda vdda straight_d2 sky130_fd_sc_hd__inv_1
Xdelays3 straight_d2 vss vss vdda vdda straight_d3 sky130_fd_sc_hd__inv_1
Xdelays4 straight_d3 vss vss vdda vdda straight_late sky130_fd_sc_hd__inv_1
Xdelayc1 crossed vss vss vdda vdda crossed_d1 sky130_fd_sc_hd__inv_1
Xdelayc2 crossed_d1 vss vss vdda vdda crossed_d2 sky130_fd_sc_hd__inv_1
Xdelayc3 crossed_d2 vss vss vdda vdda crossed_d3 sky130_fd_sc_hd__inv_1
Xdelayc4 crossed_d3 vss vss vdda vdda crossed_late sky130_fd_sc_hd__inv_1

* Virtual ground load, 16 pF to vref
* Load vg on purpose. The feedback factor Cint / (Cint + Cvg) holds the loop's crossover near
* 35 MHz, below the second stage's pole, while the OTA's own unity-gain frequency stays high
* for the lag. It costs area and no signal, where a larger Cint would cut the signal per 1%.
* Return it to vref, not to ground, so that vref's kick from plate B's packets and its drift
* after cal_en move vg with it. Against ground, vout had to move 40 times as far as vref did.
XCvg vref vg sky130_fd_pr__cap_mim_m3_1 W=90 L=90

* Hold vg and vout on vref while cal_en is low
* Start the vg capacitor empty. Left floating, vg idled 65 mV from vref, and at cal_en the OTA
* railed vout and dragged vref through the 16 pF for about 4 us (tt) to 6 us (ss_cold), into
* the first deciding window. Minimum lvt switches, off with vg and vref within millivolts.
XMidle_vg vg cal_enb vref vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMidle_vout vout cal_enb vref vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cint, 0.4 pF between plates X and Y
XCint platex platey sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* Straight, X to vg and Y to vout
* Size the flip switches for about 300 Ohm, since their resistance in series with Cint costs phase margin in hold.
XMsxn platex straight vg vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsxp platex straight_d1 vg vdda sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsyn platey straight vout vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsyp platey straight_d1 vout vdda sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Crossed, X to vout and Y to vg
XMcxn platex crossed vout vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcxp platex crossed_d1 vout vdda sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcyn platey crossed vg vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcyp platey crossed_d1 vg vdda sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Reset through 100 kOhm
* Discharge Cint through a resistor rather than a bare switch. A short would put the OTA in
* unity gain with vg's load at its output, where the two-stage loop oscillates. R x Cint of
* 40 ns puts the resistor's doublet in the feedback factor about a decade below crossover, and
* still empties Cint to under 0.1% in the 300 ns of reset. The switched capacitor sends its
* phase 2 to vref while rst is high, so no packet lands on vg in reset.
XMrstn platex rst rstmid vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrstp platex rstb rstmid vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRrst rstmid platey vss sky130_fd_pr__res_high_po W=0.35 L=107

* Bypass the reset resistor beyond a threshold
* Diodes across the resistor empty a clipped Cint and pull a railed vg back within a reset.
* R x 16 pF on vg alone would take 1.6 us, longer than reset. Near balance both are off.
* Minimum length, so that the diodes pass the most current for their capacitance on Cint.
XMclampn rstmid rstmid platey vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMclampp platey platey rstmid vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Replica output steering, to the dump in reset as well
* Dump the replica's current during reset too. Through the reset resistor it would leave
* its current times R on Cint at the window's start, a signal-dependent error.
* Open both while the output is parked, so that the parking level never drives vg or vref.
Xnorsteer rst dump parked vss vss vdda vdda tovg sky130_fd_sc_hd__nor3_1
Xnortodump tovg parked vss vss vdda vdda todump sky130_fd_sc_hd__nor2_1
Xinvtodump todump vss vss vdda vdda todumpb sky130_fd_sc_hd__inv_1
Xinvtovg tovg vss vss vdda vdda tovgb sky130_fd_sc_hd__inv_1
XMtovgn rout tovg vg vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtovgp rout tovgb vg vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtodumpn rout todump vref vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtodumpp rout todumpb vref vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Park the replica's output from cal_en's fall to the first reset of the next check
* Hold it near vref while vref itself is off. Left floating, it ran to a rail on the held step's
* current and moved vbp by about 0.1 mV through the replica's source.
Xnandparkclear rst cal_en vss vss vdda vdda park_clear_bar sky130_fd_sc_hd__nand2_1
Xnandparked cal_en parked_bar vss vss vdda vdda parked sky130_fd_sc_hd__nand2_1
Xnandparkedbar park_clear_bar parked vss vss vdda vdda parked_bar sky130_fd_sc_hd__nand2_1
XMtoparkn rout parked park vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtoparkp rout parked_bar park vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Parking level, a copy of vref's generator at a quarter of its current, always on
* About 0.45 uA into a diode and 14 segments sits within about 50 mV of vref, and the follower
* at about 0.9 uA sinks or sources the replica's held output of about 0.45 uA.
XMparkcopy parkgate vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vref's diode and follower density
XMparkdiode parkgate parkgate parkres vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRpark1 parkres pr1 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark2 pr1 pr2 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark3 pr2 pr3 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark4 pr3 pr4 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark5 pr4 pr5 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark6 pr5 pr6 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark7 pr6 pr7 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark8 pr7 pr8 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark9 pr8 pr9 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark10 pr9 pr10 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark11 pr10 pr11 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark12 pr11 pr12 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark13 pr12 pr13 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRpark14 pr13 vss vss sky130_fd_pr__res_high_po W=0.35 L=108
XMparkfollower vdda parkgate park vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Half the string's resistance for twice its current
XRparkload1 park pl1 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRparkload2 pl1 pl2 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRparkload3 pl2 pl3 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRparkload4 pl3 pl4 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRparkload5 pl4 pl5 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRparkload6 pl5 pl6 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRparkload7 pl6 vss vss sky130_fd_pr__res_high_po W=0.35 L=108

* Estimated wire loads
Cw_vg vg vss 5f
Cw_vout vout vss 5f
Cw_vref vref vss 5f
Cw_stage1 stage1 vss 3f
Cw_mirror mirror vss 3f
Cw_tail tail vss 3f
Cw_vbpi vbpi vss 5f
Cw_local_n local_n vss 2f
Cw_park park vss 3f
Cw_parkgate parkgate vss 2f
.ends
