* ARKOSE-BIAS virtual-ground charge at the chop reversals

* Fill the tokens, or run the filled copy in the bench's run folder
.include @header@
.include @netlist@
.param vdd=1.8

* Settled supply, calibration enabled
Vdda vdda 0 {vdd}
Vcal_en cal_en 0 {vdd}

* Bench vbp, the reference's diode at 2 uA
Ibias vbp 0 2u
XMbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bench clock through 50 ohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50

* Requests as the logic sets them, changed just after each clock edge
* The edge at 50 ns is count 15 and each window of 16 counts takes 1.6 us. Reset holds
* counts 0 to 2, the dump 15 to 2, the chop and Cint's flip 6 to 11 and the mirror swap 9 to 15.
Vrst_req rst_req 0 PULSE(0 {vdd} 150.5n 0.1n 0.1n 299.9n 1.6u)
Vdump_req dump_req 0 PULSE(0 {vdd} 50.5n 0.1n 0.1n 399.9n 1.6u)
Vrun_req run_req 0 PULSE({vdd} 0 50.5n 0.1n 0.1n 99.9n 1.6u)
Vflip_req flip_req 0 PULSE(0 {vdd} 750.5n 0.1n 0.1n 599.9n 1.6u)
Vchop chop 0 PULSE(0 {vdd} 750.5n 0.1n 0.1n 599.9n 1.6u)
Vswap_req swap_req 0 PULSE(0 {vdd} 1050.5n 0.1n 0.1n 699.9n 1.6u)
Vstrobe_req strobe_req 0 PULSE(0 {vdd} 50.5n 0.1n 0.1n 99.9n 1.6u)

* Calibration core as at the top level, replica tail at 2.4 uA
Itail ioutr 0 2.4u
Xrep vdda 0 vbp ioutr vinp vinn rout swap ab_replica
Xstep vdda 0 vbp cal_en chop vtp vtn ab_step
Xsc vdda 0 vtp vtn vinp vinn vg vref p1 p1b p1s p1sb p2 p2b rst ab_sc_resistor
Xint vdda 0 vbp cal_en rst flip dump rout vg vout vref ab_integrator
Xlat vdda 0 cal_en strobe vout vg dec ab_latch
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

* Copies of vg's load and of the switched capacitor, read as the trim bench reads C
Vload_top load_top 0 DC 0 AC 1
Vload_bottom load_bottom 0 0
XCload load_top load_bottom sky130_fd_pr__cap_mim_m3_1 W=@load_w@ L=@load_l@
Vcap_top cap_top 0 DC 0 AC 1
Vcap_bottom cap_bottom 0 0
XCcap cap_top cap_bottom sky130_fd_pr__cap_mim_m3_1 W=@cap_w@ L=@cap_l@

.control
* Read both capacitances
ac lin 1 1k 1k
let load_f = mag(i(vload_bottom)) / (2 * pi * 1k)
let cap_f = mag(i(vcap_bottom)) / (2 * pi * 1k)
echo "load_f = $&load_f"
echo "cap_f = $&cap_f"

* Run three windows and keep the last two
save @vectors@
tran 0.05n 4.95u 0 0.5n
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata reversal.txt @vectors@
.endc
.end
