* ARKOSE-BIAS latch decision at 1 mV on the running integrator

* Supply, calibration enabled for the integrator from the start
Vdda vdda 0 {vdd}
Vcal_en cal_en 0 {vdd}

* Enable the latch's preamplifier at 600 ns, with the integrator out of reset
Vcal_en_latch cal_en_latch 0 PWL(0 0 600n 0 601n {vdd})

* Bench vbp, the reference's diode at 2 uA
Ibias vbp 0 2u
XMbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Integrator with its switched capacitor attached and every phase open
Xint vdda 0 vbp cal_en rst flip dump rout vg vout vref ab_integrator
Xsc vdda 0 taps taps taps taps vg vref p1 p1b p1s p1sb p2 p2b rst ab_sc_resistor
Vtaps taps 0 0.4
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1s p1s 0 0
Vp1sb p1sb 0 {vdd}
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vflip flip 0 0
Vdump dump 0 0

* Reset Cint for the first 400 ns of every microsecond
Vrst rst 0 PULSE({vdd} 0 400n 1n 1n 599n 1u)

* Set vout - vg by a charge on the summing node, as the replica's current does
* Each 100 ns pulse puts Cint x the input on vg from 450 ns into each microsecond, and
* current into vg moves vout down. Inputs are +50, -1, +1, +1, -50, +1, -1 and -1 mV, so that
* each sign at 1 mV follows both earlier decisions.
.param cint=0.4p
.param unit={cint * 1e-3 / 100e-9}
Iinput 0 rout PWL(0 0
+ 1450n 0 1451n {-50 * unit} 1550n {-50 * unit} 1551n 0
+ 2450n 0 2451n {1 * unit} 2550n {1 * unit} 2551n 0
+ 3450n 0 3451n {-1 * unit} 3550n {-1 * unit} 3551n 0
+ 4450n 0 4451n {-1 * unit} 4550n {-1 * unit} 4551n 0
+ 5450n 0 5451n {50 * unit} 5550n {50 * unit} 5551n 0
+ 6450n 0 6451n {-1 * unit} 6550n {-1 * unit} 6551n 0
+ 7450n 0 7451n {1 * unit} 7550n {1 * unit} 7551n 0
+ 8450n 0 8451n {1 * unit} 8550n {1 * unit} 8551n 0)

* Cancel what reset's release leaves on Cint, set from a first run
Icancel 0 rout PULSE(0 0 1450n 1n 1n 99n 1u)

* Strobe 700 ns into each microsecond from the second, high for 150 ns, 1 ns edges
Vstrobe strobe 0 PULSE(0 {vdd} 1700n 1n 1n 149n 1u)

Xdut vdda 0 cal_en_latch strobe vout vg dec ab_latch

* Load dec as the logic's input does
Cdec dec 0 5f

.include cells/ab_integrator.spice
.include cells/ab_sc_resistor.spice
.include cells/ab_latch.spice

.control
save v(vdda) v(dec) v(vout) v(vg) v(strobe) v(xdut.set) v(xdut.clear)

* Find what reset's release leaves on vout - vg, before the preamplifier starts
tran 0.1n 580n 0 0.1n
let residual = v(vout)[length(v(vout)) - 1] - v(vg)[length(v(vg)) - 1]
let cancel = 0.4e-12 * residual / 100e-9
let residual_mv = 1e3 * residual
echo "release_residual_mv = $&residual_mv"
alter @icancel[pulse] = [ 0 $&cancel 1450n 1n 1n 99n 1u ]
destroy all

* Run the preamplifier's start and the eight decisions
tran 0.1n 9.05u 0 0.1n
let input = v(vout) - v(vg)
let half = 0.5 * v(vdda)[0]

* Charge that the preamplifier's start leaves on the summing node
meas tran before_start find input at=590n
meas tran after_start find input at=950n

* Read Cint from the +50 mV input, whose charge the bench knows
meas tran before_fifty find input at=1440n
meas tran after_fifty find input at=1690n
let cint_read = 0.4e-12 * 50e-3 / (after_fifty - before_fifty)
let start_fc = 1e15 * cint_read * abs(after_start - before_start)

* Read each input 10 ns before its strobe, and dec before the next reset
foreach k 1 2 3 4 5 6 7 8
  let at_k = ($k * 1000 + 690) * 1e-9
  meas tran in$k find input at=$&at_k
  let at_k = ($k * 1000 + 990) * 1e-9
  meas tran dec$k find v(dec) at=$&at_k
end

* Largest move of vout - vg across each strobe edge, the kickback that Cint keeps
let kick_mv = 0
foreach k 1 2 3 4 5 6 7 8
  let rise_k = ($k * 1000 + 720) * 1e-9
  let fall_k = ($k * 1000 + 870) * 1e-9
  meas tran kick_rise find input at=$&rise_k
  meas tran kick_fall find input at=$&fall_k
  let kick_mv = max(kick_mv, 1e3 * abs(kick_rise - in$k))
  let kick_mv = max(kick_mv, 1e3 * abs(kick_fall - kick_rise))
end
let kick_fc = kick_mv * 1e-3 * cint_read * 1e15

* Take the sense from the 50 mV decisions
let high_when_above = dec1 gt half
let opposite = (dec1 gt half) ne (dec5 gt half)

* Count 1 mV decisions that differ from the 50 mV one of the same sign
let errors = ((dec2 gt half) ne (dec5 gt half)) + ((dec3 gt half) ne (dec1 gt half))
let errors = errors + ((dec4 gt half) ne (dec1 gt half)) + ((dec6 gt half) ne (dec1 gt half))
let errors = errors + ((dec7 gt half) ne (dec5 gt half)) + ((dec8 gt half) ne (dec5 gt half))
let errors = errors + (1 - opposite)

* Smallest 1 mV input as read at the latch
let smallest_mv = 1e3 * abs(in2)
foreach k 3 4 6 7 8
  let smallest_mv = min(smallest_mv, 1e3 * abs(in$k))
end

* Time from each strobe to the first latch output, worst of the eight
let resolved = v(xdut.set) + v(xdut.clear)
let decide_ns = 0
foreach k 1 2 3 4 5 6 7 8
  let from_k = ($k * 1000 + 650) * 1e-9
  meas tran out$k when resolved=$&half rise=1 from=$&from_k
  let decide_ns = max(decide_ns, (out$k - ($k * 1000 + 700) * 1e-9) * 1e9 - 0.5)
end
echo "dec_high_when_vout_above = $&high_when_above"
echo "latch_errors = $&errors"
echo "decide_ns = $&decide_ns"
echo "smallest_input_mv = $&smallest_mv"
echo "preamp_start_fc = $&start_fc"
echo "strobe_kick_mv = $&kick_mv"
echo "strobe_kick_fc = $&kick_fc"
.endc
.end
