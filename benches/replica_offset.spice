ARKOSE-BIAS replica offset at a mid code

* Supply, reference, DAC and array
Vdda vdda 0 {vdd}
Vddch vddch 0 {vdd}
Vcm cm 0 0.4
Xref vdda 0 vdda vbp ref_ok ab_reference
Xdac vdda 0 vbp t0 t1 t2 t3 t4 t5 lock idac ab_trim_dac
Xarr vdda 0 vbp idac iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ioutr ab_mirror_array

* Trim bits and lock, set by the control block
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vlock lock 0 {vdd}

* Replica at its calibration bias
Vinp vinp 0 0.4
Vinn vinn 0 0.4
Vrout rout 0 0.7
Vswap swap 0 0
Xrep vdda 0 vbp ioutr vinp vinn rout swap ab_replica

* Offset requests through the logic's output buffers
Vup_in up_in 0 0
Vdown_in down_in 0 0
Xbuffer_up up_in 0 0 vdda vdda up sky130_fd_sc_hd__buf_1
Xbuffer_down down_in 0 0 vdda vdda down sky130_fd_sc_hd__buf_1
Xoff vdda 0 vbp up down ioutr ab_replica_offset

* Eight channel loads
Xloads vddch 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 cm ab_channel_bank

* Estimated wire loads as in the top level
Cw_vbp vbp vdda 20f
Cw_idac idac 0 10f
Cw_ioutr ioutr 0 5f

.include benches/lib/ab_channel.spice
.include benches/lib/ab_channel_bank.spice

.control
* Read the supply level
op
let supply_v = v(vdda)
set supply = "$&supply_v"
set code = 28
echo "offset code $code, supply $supply V"

* Set the code and its neighbour above
let next_code = $code + 1
set next = "$&next_code"
foreach bit 0 1 2 3 4 5
  let level = (floor($next / 2^$bit) - 2*floor($next / 2^($bit + 1))) * $supply
  alter Vt$bit dc = level
end
op
let tail_next = @m.xrep.xmtail.msky130_fd_pr__pfet_01v8[id]
set tail_next = "$&tail_next"
echo "offset code $next done"

* Return to the code with neither request
foreach bit 0 1 2 3 4 5
  let level = (floor($code / 2^$bit) - 2*floor($code / 2^($bit + 1))) * $supply
  alter Vt$bit dc = level
end
op
let tail_none = @m.xrep.xmtail.msky130_fd_pr__pfet_01v8[id]
set tail_none = "$&tail_none"

* Compare the unit's Vds with the DAC's, and the up mirror's feet
let dac_unit_vds = v(vdda) - v(xdac.source_b0)
let offset_unit_vds = v(vdda) - v(xoff.up_source)
let ioutr_v = v(ioutr)
echo "dac_unit_vds_v = $&dac_unit_vds"
echo "offset_unit_vds_v = $&offset_unit_vds"
echo "ioutr_v = $&ioutr_v"
let up_foot_v = v(xoff.up_foot)
let up_sink_foot_v = v(xoff.up_sink_foot)
echo "up_foot_v = $&up_foot_v"
echo "up_sink_foot_v = $&up_sink_foot_v"
echo "offset code $code done"


* Request up, then down
alter Vup_in dc = $supply
op
let tail_up = @m.xrep.xmtail.msky130_fd_pr__pfet_01v8[id]
set tail_up = "$&tail_up"
echo "offset up done"

alter Vup_in dc = 0
alter Vdown_in dc = $supply
op
let tail_down = @m.xrep.xmtail.msky130_fd_pr__pfet_01v8[id]
set tail_down = "$&tail_down"
echo "offset down done"

* Express the edges in the LSB of the same replica tail
let lsb = $tail_next - $tail_none
let up_lsb = ($tail_up - $tail_none) / lsb
let down_lsb = ($tail_down - $tail_none) / lsb
let lsb_na = lsb * 1e9
let tail_ua = $tail_none * 1e6
echo "tail_ua = $&tail_ua"
echo "lsb_na = $&lsb_na"
echo "up_lsb = $&up_lsb"
echo "down_lsb = $&down_lsb"
.endc
.end
