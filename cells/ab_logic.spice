* ARKOSE-BIAS SAR logic

.subckt ab_logic vddd vss clk_int en ref_ok recal dec trim0 trim1 trim2 trim3 trim4 trim5 lock cal_en
+ rst_req dump_req run_req flip_req swap_req strobe_req chop up down

* Convert the inputs at half the supply, 100 ps delay to match a kit gate
Asample [clk_int en ref_ok recal dec] [clk_int_d en_d ref_ok_d recal_d dec_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Run the Verilated SAR, 100 ps from clock to output
* The node lists map to the wrapper's vectors most significant bit first.
Asar [clk_int_d en_d ref_ok_d recal_d dec_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d lock_d cal_en_d rst_req_d dump_req_d run_req_d flip_req_d swap_req_d strobe_req_d chop_d up_d down_d] sar_model
.model sar_model d_cosim simulation="$ROOT/build/rtl/ab_sar_cosim.so" delay=100p

* Drive the outputs rail to rail on vddd, 100 ps edges
Adrive [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d lock_d cal_en_d rst_req_d dump_req_d run_req_d flip_req_d swap_req_d strobe_req_d chop_d up_d down_d]
+ [trim5_raw trim4_raw trim3_raw trim2_raw trim1_raw trim0_raw lock_raw cal_en_raw rst_req_raw dump_req_raw run_req_raw flip_req_raw swap_req_raw strobe_req_raw chop_raw up_raw down_raw] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Buffer each output with a kit cell
* Drive cal_en with buf_2, since it fans out to five blocks, and buf_1 elsewhere.
Xbuffer_trim0 trim0_raw vss vss vddd vddd trim0 sky130_fd_sc_hd__buf_1
Xbuffer_trim1 trim1_raw vss vss vddd vddd trim1 sky130_fd_sc_hd__buf_1
Xbuffer_trim2 trim2_raw vss vss vddd vddd trim2 sky130_fd_sc_hd__buf_1
Xbuffer_trim3 trim3_raw vss vss vddd vddd trim3 sky130_fd_sc_hd__buf_1
Xbuffer_trim4 trim4_raw vss vss vddd vddd trim4 sky130_fd_sc_hd__buf_1
Xbuffer_trim5 trim5_raw vss vss vddd vddd trim5 sky130_fd_sc_hd__buf_1
Xbuffer_lock lock_raw vss vss vddd vddd lock sky130_fd_sc_hd__buf_1
Xbuffer_cal_en cal_en_raw vss vss vddd vddd cal_en sky130_fd_sc_hd__buf_2
Xbuffer_rst_req rst_req_raw vss vss vddd vddd rst_req sky130_fd_sc_hd__buf_1
Xbuffer_dump_req dump_req_raw vss vss vddd vddd dump_req sky130_fd_sc_hd__buf_1
Xbuffer_run_req run_req_raw vss vss vddd vddd run_req sky130_fd_sc_hd__buf_1
Xbuffer_flip_req flip_req_raw vss vss vddd vddd flip_req sky130_fd_sc_hd__buf_1
Xbuffer_swap_req swap_req_raw vss vss vddd vddd swap_req sky130_fd_sc_hd__buf_1
Xbuffer_strobe_req strobe_req_raw vss vss vddd vddd strobe_req sky130_fd_sc_hd__buf_1
Xbuffer_chop chop_raw vss vss vddd vddd chop sky130_fd_sc_hd__buf_1
Xbuffer_up up_raw vss vss vddd vddd up sky130_fd_sc_hd__buf_1
Xbuffer_down down_raw vss vss vddd vddd down sky130_fd_sc_hd__buf_1

.ends ab_logic
