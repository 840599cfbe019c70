ARKOSE-BIAS plate A parasitic in the packet

* Supply and reference for vbp
Vdda vdda 0 {vdd}
Xref vdda 0 vdda vbp ref_ok ab_reference

* Replica as the hold nodes' load, 2.4 uA tail sink
Itail_replica ioutr 0 2.4u
Xrep vdda 0 vbp ioutr vinp vinn rout swap ab_replica
Vswap swap 0 0

* Virtual ground and vref at the level of vref
XMvref_copy vref_set vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRvref1 vref_set vref_r1 0 sky130_fd_pr__res_high_po W=0.35 L=108
XRvref2 vref_r1 vref_r2 0 sky130_fd_pr__res_high_po W=0.35 L=108
XRvref3 vref_r2 0 0 sky130_fd_pr__res_high_po W=0.35 L=108
Evref vref 0 vref_set 0 1
Vrout rout vref 0
Vvg vg vref 0

* Taps, 0.42 V and 0.38 V, swapped after four periods
Vtp vtp 0 PWL(0 0.42 399n 0.42 399.5n 0.38)
Vtn vtn 0 PWL(0 0.38 399n 0.38 399.5n 0.42)

* Phases of a 100 ns period, phi1 20 ns, phi1s 10 ns, phi2 60 ns, 2.5 ns gaps
Vp1 p1 0 PULSE(0 {vdd} 0 0.2n 0.2n 20n 100n)
Vp1b p1b 0 PULSE({vdd} 0 0 0.2n 0.2n 20n 100n)
Vp1s p1s 0 PULSE(0 {vdd} 22.5n 0.2n 0.2n 10n 100n)
Vp1sb p1sb 0 PULSE({vdd} 0 22.5n 0.2n 0.2n 10n 100n)
Vp2 p2 0 PULSE(0 {vdd} 35n 0.2n 0.2n 60n 100n)
Vp2b p2b 0 PULSE({vdd} 0 35n 0.2n 0.2n 60n 100n)

Xsc vdda 0 vtp vtn vinp vinn vg vref p1 p1b p1s p1sb p2 p2b 0 ab_sc_resistor

* The switched capacitor's device alone, read as the trim bench reads it
Vmeter_top meter_top 0 DC 0 AC 1
Vmeter_bottom meter_bottom 0 0
XCmeter meter_top meter_bottom sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35

.control
set num_threads=1

* Read the device's capacitance
ac lin 1 1k 1k
let cap = mag(i(vmeter_bottom)) / (2 * pi * 1k)
set cap_text = "$&cap"
let cap_ff = cap * 1e15
echo "cap_ff = $&cap_ff"

* Run four periods in each chop state
save i(vvg) v(xsc.platea) v(xsc.plateb)
tran 0.05n 800n 0 0.2n

* Read the last packet and Vs of each state
meas tran packet_plus integ i(vvg) from=334n to=398n
meas tran packet_minus integ i(vvg) from=734n to=798n
meas tran plate_a_plus find v(xsc.platea) at=332.4n
meas tran plate_b_plus find v(xsc.plateb) at=332.4n
meas tran plate_a_minus find v(xsc.platea) at=732.4n
meas tran plate_b_minus find v(xsc.plateb) at=732.4n

* Compare the packets' difference with the device's C times the difference of Vs
let vs_plus = plate_a_plus - plate_b_plus
let vs_minus = plate_a_minus - plate_b_minus
let ratio = abs((packet_plus - packet_minus) / ($cap_text * (vs_plus - vs_minus)))
let parasitic = 100 * (ratio - 1)
let parasitic_ff = $cap_text * (ratio - 1) * (vs_plus - vs_minus) / (plate_a_plus - plate_a_minus) * 1e15
let vs_mv = 1000 * (vs_plus - vs_minus) / 2
echo "vs_mv = $&vs_mv"
echo "plate_a_parasitic_ff = $&parasitic_ff"
echo "plate_parasitic_pct = $&parasitic"
.endc
.end
