* ARKOSE-BIAS clock generator phases

* Supply and bench clock through 50 ohm with 1 ns edges
Vdda vdda 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50

* Raise cal_en just after one clock edge and drop it after another, as the logic does
Vcal_en cal_en 0 PWL(0 0 50.9n 0 51n {vdd} 750.9n {vdd} 751n 0)

* Toggle every request each period at the clock edge, and stop the phases with cal_en
Vrst_req rst_req 0 PULSE(0 {vdd} 150.9n 0.1n 0.1n 99.9n 200n)
Vdump_req dump_req 0 PULSE(0 {vdd} 150.9n 0.1n 0.1n 99.9n 200n)
Vrun_req run_req 0 PWL(0 {vdd} 750.9n {vdd} 751n 0)
Vflip_req flip_req 0 PULSE(0 {vdd} 150.9n 0.1n 0.1n 99.9n 200n)
Vswap_req swap_req 0 PULSE(0 {vdd} 150.9n 0.1n 0.1n 99.9n 200n)
Vstrobe_req strobe_req 0 PULSE(0 {vdd} 150.9n 0.1n 0.1n 99.9n 200n)

Xdut vdda 0 clk cal_en rst_req dump_req run_req flip_req swap_req strobe_req
+ clk_int p1 p1b p1s p1sb p2 p2b rst dump flip swap strobe ab_clockgen

* Gate loads of the switched capacitor, the integrator, the replica and the latch
Cp1 p1 0 10f
Cp1b p1b 0 10f
Cp1s p1s 0 10f
Cp1sb p1sb 0 10f
Cp2 p2 0 15f
Cp2b p2b 0 15f
Crst rst 0 10f
Cdump dump 0 10f
Cflip flip 0 10f
Cswap swap 0 20f
Cstrobe strobe 0 10f

.include cells/ab_clockgen.spice

.control
save v(vdda) v(clk_int) v(p1) v(p1s) v(p2) v(rst) v(dump) v(flip) v(swap) v(strobe) v(cal_en)
tran 0.05n 1u 0 0.05n

* Scale every phase to the supply, off below 0.1 and edges at 0.5
let vdd_now = v(vdda)[0]
let off = 0.1
let mid = 0.5
foreach node p1 p1s p2 rst dump flip swap strobe
  let n_$node = v($node) / vdd_now
end

* Five whole periods from 250 ns, then phi1 alone in the last gated period from 750 ns
* Skip the first, where a latch that powered up in the requested state has no edge.
let worst_phi1_ns = 1e3
let worst_phi1s_ns = 1e3
let worst_phi2_ns = 1e3
let worst_gap_phi2_phi1_ns = 1e3
let worst_gap_phi1_phi1s_ns = 1e3
let worst_gap_phi1s_phi2_ns = 1e3
let worst_gap_retime_ns = 1e3
let worst_retime_phi1s_ns = 1e3
let worst_flip_after_phi1s_ns = -1e3
let worst_strobe_after_dump_ns = 1e3
foreach k 2 3 4 5 6
  * Phase edges of period k, whose phi2 ends at the next clock edge
  meas tran p1_on when n_p1=0.1 rise=$k
  meas tran p1_up when n_p1=0.5 rise=$k
  meas tran p1_down when n_p1=0.5 fall=$k
  meas tran p1_off when n_p1=0.1 fall=$k
  meas tran p1s_on when n_p1s=0.1 rise=$k
  meas tran p1s_up when n_p1s=0.5 rise=$k
  meas tran p1s_down when n_p1s=0.5 fall=$k
  meas tran p1s_off when n_p1s=0.1 fall=$k
  meas tran p2_on when n_p2=0.1 rise=$k
  meas tran p2_up when n_p2=0.5 rise=$k
  meas tran p2_down when n_p2=0.5 fall=1 td=$&p2_up
  meas tran p2_off when n_p2=0.1 fall=1 td=$&p2_up
  meas tran p1_next when n_p1=0.1 rise=1 td=$&p2_off

  * Retimed requests, each toggles once a period, first edge after phi1 opens
  meas tran rst_edge when n_rst=0.5 cross=1 td=$&p1_up
  meas tran dump_edge when n_dump=0.5 cross=1 td=$&p1_up
  meas tran flip_edge when n_flip=0.5 cross=1 td=$&p1_up
  meas tran swap_edge when n_swap=0.5 cross=1 td=$&p1_up
  meas tran strobe_edge when n_strobe=0.5 cross=1 td=$&dump_edge

  * Widths and gaps of period k
  let phi1 = (p1_down - p1_up) * 1e9
  let phi1s = (p1s_down - p1s_up) * 1e9
  let phi2 = (p2_down - p2_up) * 1e9
  let gap_a = (p1_next - p2_off) * 1e9
  let gap_b = (p1s_on - p1_off) * 1e9
  let gap_c = (p2_on - p1s_off) * 1e9

  * Reset release, dump and run inside the gap before phi1s
  let retime_early = (min(rst_edge, dump_edge) - p1_off) * 1e9
  let retime_late = (p1s_on - max(rst_edge, dump_edge)) * 1e9
  let flip_late = (max(flip_edge, swap_edge) - p1s_up) * 1e9
  let strobe_late = (strobe_edge - dump_edge) * 1e9
  echo "period $k: phi1 $&phi1 phi1s $&phi1s phi2 $&phi2 gaps $&gap_a $&gap_b $&gap_c ns"

  let worst_phi1_ns = min(worst_phi1_ns, phi1)
  let worst_phi1s_ns = min(worst_phi1s_ns, phi1s)
  let worst_phi2_ns = min(worst_phi2_ns, phi2)
  let worst_gap_phi2_phi1_ns = min(worst_gap_phi2_phi1_ns, gap_a)
  let worst_gap_phi1_phi1s_ns = min(worst_gap_phi1_phi1s_ns, gap_b)
  let worst_gap_phi1s_phi2_ns = min(worst_gap_phi1s_phi2_ns, gap_c)
  let worst_gap_retime_ns = min(worst_gap_retime_ns, retime_early)
  let worst_retime_phi1s_ns = min(worst_retime_phi1s_ns, retime_late)
  let worst_flip_after_phi1s_ns = max(worst_flip_after_phi1s_ns, flip_late)
  let worst_strobe_after_dump_ns = min(worst_strobe_after_dump_ns, strobe_late)
end

* Nothing after the last gated edge but its phi1
meas tran p1_after max v(p1) from=800n to=1u
meas tran p1s_after max v(p1s) from=752n to=1u
meas tran p2_after max v(p2) from=752n to=1u
let stray_v = max(max(p1_after, p1s_after), p2_after)

* Count the periods where order and gaps hold
let order_ok = (worst_gap_phi2_phi1_ns gt 0.5) * (worst_gap_phi1_phi1s_ns gt 0.5) * (worst_gap_phi1s_phi2_ns gt 0.5)
let retime_ok = (worst_gap_retime_ns gt 0.2) * (worst_retime_phi1s_ns gt 0.5) * (worst_strobe_after_dump_ns gt 5)
let stop_ok = stray_v lt 0.1 * vdd_now
let clockgen_ok = order_ok * retime_ok * stop_ok
echo "phi1_ns = $&worst_phi1_ns"
echo "phi1s_ns = $&worst_phi1s_ns"
echo "phi2_ns = $&worst_phi2_ns"
echo "gap_phi2_phi1_ns = $&worst_gap_phi2_phi1_ns"
echo "gap_phi1_phi1s_ns = $&worst_gap_phi1_phi1s_ns"
echo "gap_phi1s_phi2_ns = $&worst_gap_phi1s_phi2_ns"
echo "retime_after_phi1_ns = $&worst_gap_retime_ns"
echo "retime_before_phi1s_ns = $&worst_retime_phi1s_ns"
echo "flip_after_phi1s_ns = $&worst_flip_after_phi1s_ns"
echo "strobe_after_dump_ns = $&worst_strobe_after_dump_ns"
echo "stray_phase_v = $&stray_v"
echo "clockgen_ok = $&clockgen_ok"
.endc
.end
