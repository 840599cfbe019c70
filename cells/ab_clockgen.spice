* ARKOSE-BIAS clock generator

.subckt ab_clockgen vdda vss clk cal_en rst_req dump_req run_req flip_req swap_req strobe_req
+ clk_int p1 p1b p1s p1sb p2 p2b rst dump flip swap strobe

* Receive the clock pin
Xreceive1 clk vss vss vdda vdda clk_bar sky130_fd_sc_hd__inv_1
Xreceive2 clk_bar vss vss vdda vdda clk_int sky130_fd_sc_hd__inv_1

* Gate the clock with cal_en
* Use the kit's latch-based gate. It holds cal_en while the clock is high, so the edge
* on which the logic changes cal_en passes or stops as a whole pulse.
Xgate clk_int cal_en vss vss vdda vdda clk_gate sky130_fd_sc_hd__dlclkp_1

* Run the delay line once a gated edge
* Toggle at each edge and copy the toggle at the line's end. The line runs while the two
* differ, so it needs no reset pulse and ends on its own delay even where it outlasts
* the clock's high time, as at the slow corner.
Xtoggle clk_gate toggle_bar vss vss vdda vdda toggle toggle_bar sky130_fd_sc_hd__dfxbp_1
Xset_copy tap5 toggle vss vss vdda vdda copy_set_bar sky130_fd_sc_hd__nand2_1
Xclear_copy tap5 toggle_bar vss vss vdda vdda copy_clear_bar sky130_fd_sc_hd__nand2_1
Xhold_copy copy_set_bar copy_bar vss vss vdda vdda copy sky130_fd_sc_hd__nand2_1
Xhold_copy_bar copy_clear_bar copy vss vss vdda vdda copy_bar sky130_fd_sc_hd__nand2_1
Xstart toggle copy vss vss vdda vdda start_bar sky130_fd_sc_hd__xnor2_1

* Delay stages: a weak pull-up charges the ramp through res_high_po into a MIM
* capacitor, a minimum pull-down resets it at once, so only rising edges are delayed.
* The long-L receivers keep crowbar current low on the slow ramps. Each stage starts
* from the sharp kit-cell edge that ends the phase before it, so that every gap holds
* one RC delay at every corner.

* Delay stage 1, phi1 start (gap after phi2)
* Size for 2.5 ns: about 100 kOhm into 18 fF of MIM and the resistor's own capacitance
XMcharge1 charge1 start_bar vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1 charge1 ramp1 vss sky130_fd_pr__res_high_po W=0.35 L=100
XMreset1 ramp1 start_bar vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XMsense1n slow1 ramp1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense1p slow1 ramp1 vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap1 slow1 vss vss vdda vdda tap1 sky130_fd_sc_hd__inv_1
Xtap1bar tap1 vss vss vdda vdda tap1_bar sky130_fd_sc_hd__inv_1

* Delay stage 2, phi1 end
* Size for 20 ns: about 680 kOhm into 32 fF of MIM and the resistor's own capacitance
XMcharge2 charge2 tap1_bar vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 charge2 ramp2 vss sky130_fd_pr__res_high_po W=0.35 L=690
XMreset2 ramp2 tap1_bar vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XMsense2n slow2 ramp2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense2p slow2 ramp2 vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap2 slow2 vss vss vdda vdda tap2 sky130_fd_sc_hd__inv_1
Xtap2bar tap2 vss vss vdda vdda tap2_bar sky130_fd_sc_hd__inv_1

* Delay stage 3, phi1s start
* Size for 2.5 ns as stage 1
XMcharge3 charge3 tap2_bar vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 charge3 ramp3 vss sky130_fd_pr__res_high_po W=0.35 L=100
XMreset3 ramp3 tap2_bar vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 ramp3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XMsense3n slow3 ramp3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense3p slow3 ramp3 vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap3 slow3 vss vss vdda vdda tap3 sky130_fd_sc_hd__inv_1
Xtap3bar tap3 vss vss vdda vdda tap3_bar sky130_fd_sc_hd__inv_1

* Delay stage 4, phi1s end
* Size for 10 ns: about 350 kOhm into 32 fF of MIM
XMcharge4 charge4 tap3_bar vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 charge4 ramp4 vss sky130_fd_pr__res_high_po W=0.35 L=350
XMreset4 ramp4 tap3_bar vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4 ramp4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XMsense4n slow4 ramp4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense4p slow4 ramp4 vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap4 slow4 vss vss vdda vdda tap4 sky130_fd_sc_hd__inv_1
Xtap4bar tap4 vss vss vdda vdda tap4_bar sky130_fd_sc_hd__inv_1

* Delay stage 5, phi2 start and the delay line's end
* Size for 2.5 ns as stage 1
XMcharge5 charge5 tap4_bar vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5 charge5 ramp5 vss sky130_fd_pr__res_high_po W=0.35 L=100
XMreset5 ramp5 tap4_bar vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5 ramp5 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XMsense5n slow5 ramp5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense5p slow5 ramp5 vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap5 slow5 vss vss vdda vdda tap5 sky130_fd_sc_hd__inv_1
Xtap5bar tap5 vss vss vdda vdda tap5_bar sky130_fd_sc_hd__inv_1

* Retime the requests with set-reset latches
* Set or clear each latch for as long as its tap is high. A transparent latch frees its
* storage node at every gate edge and flipped under long time steps with a steady input.
* The logic changes the requests only at the clock edge, while every tap is low.

* Retime rst, dump and run in the gap after phi1
* Delay raw phi1's end by a kit delay cell, so that they change about a fifth of the way
* into the gap, clear of phi1's end and of phi1s.
Xdelay_gap tap2 vss vss vdda vdda tap2_late sky130_fd_sc_hd__dlygate4sd3_1

* rst
Xreq_bar_rst rst_req vss vss vdda vdda rst_req_bar sky130_fd_sc_hd__inv_1
Xset_rst tap2_late rst_req vss vss vdda vdda rst_set_bar sky130_fd_sc_hd__nand2_1
Xclear_rst tap2_late rst_req_bar vss vss vdda vdda rst_clear_bar sky130_fd_sc_hd__nand2_1
Xhold_rst rst_set_bar rst_bar vss vss vdda vdda rst sky130_fd_sc_hd__nand2_1
Xhold_rst_bar rst_clear_bar rst vss vss vdda vdda rst_bar sky130_fd_sc_hd__nand2_1

* dump
Xreq_bar_dump dump_req vss vss vdda vdda dump_req_bar sky130_fd_sc_hd__inv_1
Xset_dump tap2_late dump_req vss vss vdda vdda dump_set_bar sky130_fd_sc_hd__nand2_1
Xclear_dump tap2_late dump_req_bar vss vss vdda vdda dump_clear_bar sky130_fd_sc_hd__nand2_1
Xhold_dump dump_set_bar dump_bar vss vss vdda vdda dump sky130_fd_sc_hd__nand2_1
Xhold_dump_bar dump_clear_bar dump vss vss vdda vdda dump_bar sky130_fd_sc_hd__nand2_1

* run
Xreq_bar_run run_req vss vss vdda vdda run_req_bar sky130_fd_sc_hd__inv_1
Xset_run tap2_late run_req vss vss vdda vdda run_set_bar sky130_fd_sc_hd__nand2_1
Xclear_run tap2_late run_req_bar vss vss vdda vdda run_clear_bar sky130_fd_sc_hd__nand2_1
Xhold_run run_set_bar run_bar vss vss vdda vdda run sky130_fd_sc_hd__nand2_1
Xhold_run_bar run_clear_bar run vss vss vdda vdda run_bar sky130_fd_sc_hd__nand2_1

* Retime the flip and the mirror swap at the opening of raw phi1s

* flip
Xreq_bar_flip flip_req vss vss vdda vdda flip_req_bar sky130_fd_sc_hd__inv_1
Xset_flip tap3 flip_req vss vss vdda vdda flip_set_bar sky130_fd_sc_hd__nand2_1
Xclear_flip tap3 flip_req_bar vss vss vdda vdda flip_clear_bar sky130_fd_sc_hd__nand2_1
Xhold_flip flip_set_bar flip_bar vss vss vdda vdda flip sky130_fd_sc_hd__nand2_1
Xhold_flip_bar flip_clear_bar flip vss vss vdda vdda flip_bar sky130_fd_sc_hd__nand2_1

* swap
Xreq_bar_swap swap_req vss vss vdda vdda swap_req_bar sky130_fd_sc_hd__inv_1
Xset_swap tap3 swap_req vss vss vdda vdda swap_set_bar sky130_fd_sc_hd__nand2_1
Xclear_swap tap3 swap_req_bar vss vss vdda vdda swap_clear_bar sky130_fd_sc_hd__nand2_1
Xhold_swap swap_set_bar swap_bar vss vss vdda vdda swap sky130_fd_sc_hd__nand2_1
Xhold_swap_bar swap_clear_bar swap vss vss vdda vdda swap_bar sky130_fd_sc_hd__nand2_1

* Retime strobe on the clock's falling edge
* Strobe at half of clock 15, after the dump at every corner, half a period from the edge
* that changes strobe_req.
Xflop_strobe clk_bar strobe_req vss vss vdda vdda strobe sky130_fd_sc_hd__dfxtp_1

* Drive phi1, inv_2 for the switch gates
* Leave phi1 ungated, since it only charges the floating capacitor from the taps.
Xp1gate tap1 tap2_bar vss vss vdda vdda p1_gate_bar sky130_fd_sc_hd__nand2_1
Xp1drive p1_gate_bar vss vss vdda vdda p1 sky130_fd_sc_hd__inv_2
Xp1bdrive p1 vss vss vdda vdda p1b sky130_fd_sc_hd__inv_2

* Gate and drive phi1s
* run changes in the gap, about 2 ns before this gate opens.
Xp1sgate tap3 tap4_bar run vss vss vdda vdda p1s_gate_bar sky130_fd_sc_hd__nand3_1
Xp1sdrive p1s_gate_bar vss vss vdda vdda p1s sky130_fd_sc_hd__inv_2
Xp1sbdrive p1s vss vss vdda vdda p1sb sky130_fd_sc_hd__inv_2

* Gate and drive phi2, from the end of the delay line to the next clock edge
* Hold phi2 off until phi1s's own driver has fallen. The idle copy latch flipped within one
* time step in some periods of the whole loop (6 of 134 in a tt mismatch sample, 4 of 134 at
* tt), and phi2 then closed over the held gates before phi1s opened. Gating on the start of
* phi1s's gate alone left phi2 rising 0.4 ns before phi1s fell.
Xp2gate start_bar run p1sb vss vss vdda vdda p2_gate_bar sky130_fd_sc_hd__nand3_1
Xp2drive p2_gate_bar vss vss vdda vdda p2 sky130_fd_sc_hd__inv_2
Xp2bdrive p2 vss vss vdda vdda p2b sky130_fd_sc_hd__inv_2

* Add estimated wire loads
Cw_clk_int clk_int vss 3f
Cw_p1 p1 vss 5f
Cw_p1b p1b vss 5f
Cw_p1s p1s vss 5f
Cw_p1sb p1sb vss 5f
Cw_p2 p2 vss 5f
Cw_p2b p2b vss 5f
Cw_rst rst vss 3f
Cw_flip flip vss 3f
Cw_dump dump vss 3f
Cw_swap swap vss 5f
Cw_strobe strobe vss 3f

.ends ab_clockgen
