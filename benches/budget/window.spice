* ARKOSE-BIAS windows of the calibration core

* Fill the tokens, or run the filled copy in the bench's run folder
.include @header@
.include @netlist@
.param vdd=1.8 itail=2.4u

* Settled supply, calibration enabled
Vdda vdda 0 {vdd}
Vcal_en cal_en 0 {vdd}

* Bench vbp, the reference's diode at 2 uA
Ibias vbp 0 2u
XMbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bench clock through 50 ohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50

* Requests as the logic sets them, retimed by the clock generator, changed 10.5 ns after each edge
* Change them well after the edge. At ff_hot a change 0.5 ns after the edge raced the clock
* generator's retiming, and the strobe came in only one window of four. Change the chop just
* after the edge, as the logic's flop does, since it reaches the taps without retiming.
* The edge at 50 ns is count 15 and each window of 16 counts takes 1.6 us. Reset holds
* counts 0 to 2, the dump 15 to 2, the chop and Cint's flip 6 to 11 and the mirror swap 9 to 15.
Vrst_req rst_req 0 PULSE(0 {vdd} 160.5n 0.1n 0.1n 299.9n 1.6u)
Vdump_req dump_req 0 PULSE(0 {vdd} 60.5n 0.1n 0.1n 399.9n 1.6u)
Vrun_req run_req 0 PULSE({vdd} 0 60.5n 0.1n 0.1n 99.9n 1.6u)
Vflip_req flip_req 0 PULSE(0 {vdd} 760.5n 0.1n 0.1n 599.9n 1.6u)
Vchop chop 0 PULSE(0 {vdd} 750.5n 0.1n 0.1n 599.9n 1.6u)
Vswap_req swap_req 0 PULSE(0 {vdd} 1060.5n 0.1n 0.1n 699.9n 1.6u)
Vstrobe_req strobe_req 0 PULSE(0 {vdd} 60.5n 0.1n 0.1n 99.9n 1.6u)

* Calibration core as at the top level, replica tail from the bench
* Meter the replica's output and the latch's vg input
Itail ioutr 0 {itail}
Xrep vdda 0 vbp ioutr vinp vinn rout_replica swap ab_replica
Vreplica rout_replica rout 0
Xstep vdda 0 vbp cal_en chop vtp vtn ab_step
Xsc vdda 0 vtp vtn vinp vinn vg vref p1 p1b p1s p1sb p2 p2b rst ab_sc_resistor
Xint vdda 0 vbp cal_en rst flip dump rout vg vout vref ab_integrator
Xlat vdda 0 cal_en strobe vout vg_latch dec ab_latch
Vlatch vg_latch vg 0
Cdec dec 0 5f
Xclk vdda 0 clk cal_en rst_req dump_req run_req flip_req swap_req strobe_req
+ clk_int p1 p1b p1s p1sb p2 p2b rst dump flip swap strobe ab_clockgen

* Wire loads of the top level
Cw_vref vref 0 10f
Cw_vout vout 0 5f
Cw_vg vg 0 5f
Cw_rout rout 0 5f
Cw_vtp vtp 0 5f
Cw_vtn vtn 0 5f
Cw_swap swap 0 10f

* Copies of the replica in both swap states, its gates and output held, read as the trim bench reads gm
Itail_straight ioutr_straight 0 {itail}
Xheld_straight vdda 0 vbp ioutr_straight held_p held_n rout_straight 0 ab_replica
Itail_swapped ioutr_swapped 0 {itail}
Xheld_swapped vdda 0 vbp ioutr_swapped held_p held_n rout_swapped vdda ab_replica
Vheld_p held_p 0 DC 0.4 AC 0.5
Vheld_n held_n 0 DC 0.4 AC 0.5 180
Evref_copy vref_copy 0 vref 0 1
Vrout_straight rout_straight vref_copy 0
Vrout_swapped rout_swapped vref_copy 0

* Copies of the switched capacitor and of vg's load, read as the trim bench reads C
Vload_top load_top 0 DC 0 AC 1
Vload_bottom load_bottom 0 0
XCload load_top load_bottom sky130_fd_pr__cap_mim_m3_1 W=@load_w@ L=@load_l@
Vcap_top cap_top 0 DC 0 AC 1
Vcap_bottom cap_bottom 0 0
XCcap cap_top cap_bottom sky130_fd_pr__cap_mim_m3_1 W=@cap_w@ L=@cap_l@

.control
* Read gm over both swap states, C and vg's load
ac lin 1 1k 1k
let gm_s = (mag(i(vrout_straight)) + mag(i(vrout_swapped))) / 2
let cap_f = mag(i(vcap_bottom)) / (2 * pi * 1k)
let load_f = mag(i(vload_bottom)) / (2 * pi * 1k)
echo "gm_s = $&gm_s"
echo "cap_f = $&cap_f"
echo "load_f = $&load_f"

* Run four windows and keep the last two, since at ss_cold the second still settles by about 10 mV
save @vectors@
tran 0.05n 6.55u 0 0.5n
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata window.txt @vectors@
.endc
.end
