* ARKOSE-BIAS virtual-ground lag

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
* counts 0 to 2, the dump 15 to 2, the chop 6 to 11 and the mirror swap 9 to 15.
* Hold Cint unflipped. vout then drifts the same way in every segment, so the integrator's
* finite gain drops out of the + - - + sums along with the offsets, and the figure keeps
* only what the packets see at the end of phase 2.
Vrst_req rst_req 0 PULSE(0 {vdd} 150.5n 0.1n 0.1n 299.9n 1.6u)
Vdump_req dump_req 0 PULSE(0 {vdd} 50.5n 0.1n 0.1n 399.9n 1.6u)
Vrun_req run_req 0 PULSE({vdd} 0 50.5n 0.1n 0.1n 99.9n 1.6u)
Vflip_req flip_req 0 0
Vchop chop 0 PULSE(0 {vdd} 750.5n 0.1n 0.1n 599.9n 1.6u)
Vswap_req swap_req 0 PULSE(0 {vdd} 1050.5n 0.1n 0.1n 699.9n 1.6u)
Vstrobe_req strobe_req 0 PULSE(0 {vdd} 50.5n 0.1n 0.1n 99.9n 1.6u)

* Calibration core as at the top level
* Sense the replica's output current and plate A's packets with zero-volt sources.
Itail ioutr 0 2.4u
Xrep vdda 0 vbp ioutr vinp vinn rout_replica swap ab_replica
Vreplica rout_replica rout 0
Xstep vdda 0 vbp cal_en chop vtp vtn ab_step
Xsc vdda 0 vtp vtn vinp vinn vg_packets vref p1 p1b p1s p1sb p2 p2b rst ab_sc_resistor
Vpackets vg_packets vg 0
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

.control
save v(vdda) v(vg) v(vref) v(vinp) v(vinn) v(p1s) v(p2) v(rst) v(dump) i(vreplica) i(vpackets)
tran 0.05n 4.95u 0 0.5n
rusage all

* Sign every figure by the held step, so that offsets drop out over + - - +
let half = 0.5 * v(vdda)[0]
let step = v(vinp) - v(vinn)
let sense = 2 * (step gt 0) - 1
let lag_signed = (v(vg) - v(vref)) * sense
let packet_signed = i(vpackets) * sense
let replica_signed = i(vreplica) * sense

* Read the 12 packets of the second and third windows
* Take the step at the end of phase 1s, and vg - vref 1 ns before phase 2 falls through
* half of vdda, ahead of the switch's own injection. Count a packet only once both are read.
let lag_sum = 0
let step_sum = 0
let packets = 0
foreach window 1 2
  foreach count 3 4 5 6 7 8 9 10 11 12 13 14
    let start = 150e-9 + 1.6e-6 * $window + 100e-9 * $count
    let stop = start + 100e-9
    let late = start + 50e-9
    let after = stop + 20e-9
    meas tran hold_end when v(p1s)=$&half fall=1 from=$&start to=$&stop
    meas tran packet_end when v(p2)=$&half fall=1 from=$&late to=$&after
    let before = packet_end - 1e-9
    unlet step_now lag_now
    meas tran step_now find step at=hold_end
    meas tran lag_now find lag_signed at=before
    let lag_sum = lag_sum + lag_now
    let step_sum = step_sum + abs(step_now)
    let packets = packets + 1 + 0 * lag_now * step_now
  end
end

* Integrate the replica and the packets from reset release to the dump
meas tran release_1 when v(rst)=$&half fall=1 from=1.7u to=3.3u
meas tran dump_1 when v(dump)=$&half rise=1 from=2.9u to=3.3u
meas tran release_2 when v(rst)=$&half fall=1 from=3.3u to=4.9u
meas tran dump_2 when v(dump)=$&half rise=1 from=4.5u to=4.9u
meas tran replica_1 integ replica_signed from=release_1 to=dump_1
meas tran replica_2 integ replica_signed from=release_2 to=dump_2
meas tran packet_1 integ packet_signed from=release_1 to=dump_1
meas tran packet_2 integ packet_signed from=release_2 to=dump_2

* Refer the lag to the balance gm = f C
* The lag scales with the replica's current, so scale it by the bench's packet charge over
* replica charge, which is f C / gm times (1 + lag).
let enlarge = -lag_sum / step_sum
let packet_over_replica = abs((packet_1 + packet_2) / (replica_1 + replica_2))
let vg_lag_pct = 100 * enlarge * packet_over_replica / (1 + enlarge)
let lag_uv = 1e6 * lag_sum / packets
let step_mv = 1e3 * step_sum / packets
echo "packets = $&packets"
echo "lag_uv = $&lag_uv"
echo "step_mv = $&step_mv"
echo "packet_over_replica = $&packet_over_replica"

* Print the figure only when every packet was read
if packets = 24
  echo "vg_lag_pct = $&vg_lag_pct"
else
  echo "vg_lag: read $&packets of 24 packets, no figure"
end
.endc
.end
