ARKOSE-BIAS model characterisation, calibration windows

* Set the replica's two tail currents in uA and the time step, which the model bench replaces
* The tail steps from the low to the high current at the start of the third bit period.
.param tail_low_ua = 2.2
.param tail_high_ua = 2.6
.param step_ns = 2.5
.param clock_ns = 100
.param first_edge_ns = 50
.param request_ns = 3
.param periods = 4
.csparam step = {step_ns * 1e-9}
.csparam stop = {(first_edge_ns + 16 * clock_ns * periods + clock_ns) * 1e-9}

* Settled supplies, the reference for vbp
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 {vdd}
Xref vdda 0 en vbp ref_ok ab_reference

* Load vbp with the gates of the DAC and the array, which this deck leaves out
Cload_vbp vbp vdda 3p

* Bench sink on the replica's tail in place of the array's replica output
Itail ioutr 0 PWL(0 {tail_low_ua * 1u} {(first_edge_ns + request_ns + 32 * clock_ns) * 1n} {tail_low_ua * 1u}
+ {(first_edge_ns + request_ns + 32 * clock_ns + 10) * 1n} {tail_high_ua * 1u})

* Calibration core, wired as at the top level
Xrep vdda 0 vbp ioutr vinp vinn rout swap ab_replica
Xstep vdda 0 vbp cal_en chop vtp vtn ab_step
Xsc vdda 0 vtp vtn vinp vinn vg vref p1 p1b p1s p1sb p2 p2b rst ab_sc_resistor
Xint vdda 0 vbp cal_en rst flip dump rout vg vout vref ab_integrator
Xlat vdda 0 cal_en strobe vout vg dec ab_latch
Xclk vdda 0 clk cal_en rst_req dump_req run_req flip_req swap_req strobe_req
+ clk_int p1 p1b p1s p1sb p2 p2b rst dump flip swap strobe ab_clockgen

* Bench clock through 50 ohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} {first_edge_ns * 1n} 1n 1n 49n {clock_ns * 1n})
Rclk clk_src clk 50

* Play the SAR's requests for one bit period after another, cal_en high throughout
* Change each request 3 ns after its clock edge, as the SAR does through its bridges.
Vcal_en cal_en_raw 0 {vdd}
Vrst_req rst_req_raw 0 PULSE({vdd} 0 {(first_edge_ns + request_ns + 3 * clock_ns) * 1n} 0.1n 0.1n
+ {(13 * clock_ns - 0.1) * 1n} {16 * clock_ns * 1n})
Vdump_req dump_req_raw 0 PULSE({vdd} 0 {(first_edge_ns + request_ns + 3 * clock_ns) * 1n} 0.1n 0.1n
+ {(12 * clock_ns - 0.1) * 1n} {16 * clock_ns * 1n})
Vrun_req run_req_raw 0 PULSE({vdd} 0 {(first_edge_ns + request_ns + 15 * clock_ns) * 1n} 0.1n 0.1n
+ {(clock_ns - 0.1) * 1n} {16 * clock_ns * 1n})
Vflip_req flip_req_raw 0 PULSE(0 {vdd} {(first_edge_ns + request_ns + 6 * clock_ns) * 1n} 0.1n 0.1n
+ {(6 * clock_ns - 0.1) * 1n} {16 * clock_ns * 1n})
Vchop chop_raw 0 PULSE(0 {vdd} {(first_edge_ns + request_ns + 6 * clock_ns) * 1n} 0.1n 0.1n
+ {(6 * clock_ns - 0.1) * 1n} {16 * clock_ns * 1n})
Vswap_req swap_req_raw 0 PULSE(0 {vdd} {(first_edge_ns + request_ns + 9 * clock_ns) * 1n} 0.1n 0.1n
+ {(7 * clock_ns - 0.1) * 1n} {16 * clock_ns * 1n})
Vstrobe_req strobe_req_raw 0 PULSE(0 {vdd} {(first_edge_ns + request_ns + 15 * clock_ns) * 1n} 0.1n 0.1n
+ {(clock_ns - 0.1) * 1n} {16 * clock_ns * 1n})

* Buffer each request with the logic's own kit cells
Xbuffer_cal_en cal_en_raw 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2
Xbuffer_rst_req rst_req_raw 0 0 vddd vddd rst_req sky130_fd_sc_hd__buf_1
Xbuffer_dump_req dump_req_raw 0 0 vddd vddd dump_req sky130_fd_sc_hd__buf_1
Xbuffer_run_req run_req_raw 0 0 vddd vddd run_req sky130_fd_sc_hd__buf_1
Xbuffer_flip_req flip_req_raw 0 0 vddd vddd flip_req sky130_fd_sc_hd__buf_1
Xbuffer_swap_req swap_req_raw 0 0 vddd vddd swap_req sky130_fd_sc_hd__buf_1
Xbuffer_strobe_req strobe_req_raw 0 0 vddd vddd strobe_req sky130_fd_sc_hd__buf_1
Xbuffer_chop chop_raw 0 0 vddd vddd chop sky130_fd_sc_hd__buf_1

* Estimated wire loads of the nets between blocks, as at the top level
Cw_vbp vbp vdda 20f
Cw_ioutr ioutr 0 5f
Cw_vref vref 0 10f
Cw_vout vout 0 5f
Cw_vg vg 0 5f
Cw_rout rout 0 5f
Cw_vtp vtp 0 5f
Cw_vtn vtn 0 5f
Cw_clk_int clk_int 0 5f
Cw_swap swap 0 10f

.control
* Match the trim loop's truncation error, since the loop's d_cosim sets trtol through xtrtol
option trtol=3
save v(vout) v(vg) v(vref) v(rst) v(dump) v(strobe)
tran $&step $&stop 0 $&step
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata window.txt v(vout) v(vg) v(vref) v(rst) v(dump) v(strobe)
.endc
.end
