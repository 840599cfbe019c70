* ARKOSE-BIAS top level

.subckt arkose_bias vdda vddd vss en recal clk iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ trim0 trim1 trim2 trim3 trim4 trim5 lock

* Bias chain
Xref vdda vss en vbp ref_ok ab_reference
Xdac vdda vss vbp trim0 trim1 trim2 trim3 trim4 trim5 lock idac ab_trim_dac
Xarr vdda vss vbp idac iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ioutr ab_mirror_array

* Calibration core
Xrep vdda vss vbp ioutr vinp vinn rout swap ab_replica
Xoff vdda vss vbp up down ioutr ab_replica_offset
Xstep vdda vss vbp cal_en chop vtp vtn ab_step
Xsc vdda vss vtp vtn vinp vinn vg vref p1 p1b p1s p1sb p2 p2b rst ab_sc_resistor
Xint vdda vss vbp cal_en rst flip dump rout vg vout vref ab_integrator
Xlat vdda vss cal_en strobe vout vg dec ab_latch

* Timing and search
Xclk vdda vss clk cal_en rst_req dump_req run_req flip_req swap_req strobe_req
+ clk_int p1 p1b p1s p1sb p2 p2b rst dump flip swap strobe ab_clockgen
Xlog vddd vss clk_int en ref_ok recal dec trim0 trim1 trim2 trim3 trim4 trim5 lock cal_en
+ rst_req dump_req run_req flip_req swap_req strobe_req chop up down ab_logic

* Estimated wire loads of the nets between blocks
* Land vbp's wiring on vdda, since it runs over a vdda-tied shield against supply ripple
Cw_vbp vbp vdda 20f
Cw_idac idac vss 10f
Cw_ioutr ioutr vss 5f
Cw_vref vref vss 10f
Cw_vout vout vss 5f
Cw_vg vg vss 5f
Cw_rout rout vss 5f
Cw_vtp vtp vss 5f
Cw_vtn vtn vss 5f
Cw_clk_int clk_int vss 5f

* Carry the mirror swap to the replica, high swapped
Cw_swap swap vss 10f
Cw_iout0 iout0 vss 20f
Cw_iout1 iout1 vss 20f
Cw_iout2 iout2 vss 20f
Cw_iout3 iout3 vss 20f
Cw_iout4 iout4 vss 20f
Cw_iout5 iout5 vss 20f
Cw_iout6 iout6 vss 20f
Cw_iout7 iout7 vss 20f

.ends arkose_bias
