* ARKOSE-BIAS bias path with the code held

.subckt ab_bias_path vdda vss en trim0 trim1 trim2 trim3 trim4 trim5 lock
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vinp vinn rout params: swap=0

* Bias chain as in the top level
Xref vdda vss en vbp ref_ok ab_reference
Xdac vdda vss vbp trim0 trim1 trim2 trim3 trim4 trim5 lock idac ab_trim_dac
Xarr vdda vss vbp idac iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ioutr ab_mirror_array

* Replica with its gates and output brought out, mirror swap held by the parameter
Bswap swap vss V = {swap} * V(vdda, vss)
Xrep vdda vss vbp ioutr vinp vinn rout swap ab_replica

* Estimated wire loads as in the top level
Cw_vbp vbp vdda 20f
Cw_idac idac vss 10f
Cw_ioutr ioutr vss 5f

.ends ab_bias_path
