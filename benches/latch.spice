* ARKOSE-BIAS latch decision at 1 mV

* Supply, common mode near the integrator's vref
.param vref=0.9
Vdda vdda 0 {vdd}
Vcal_en cal_en 0 {vdd}

* Drive vref and vout through the impedances they have in the loop
Vref_src vref_src 0 {vref}
Rref vref_src vref 2k
Cref vref 0 1p
Vout_src vout_src 0 PWL(0 {vref+50m} 219n {vref+50m} 220n {vref-1m} 419n {vref-1m} 420n {vref+1m}
+ 819n {vref+1m} 820n {vref-50m} 1019n {vref-50m} 1020n {vref+1m} 1219n {vref+1m} 1220n {vref-1m})
Rout vout_src vout 2k
Cout vout 0 0.2p

* Strobe every 200 ns, high for the second half, 1 ns edges
Vstrobe strobe 0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)

Xdut vdda 0 cal_en strobe vout vref dec ab_latch

* Load dec as the logic's input does
Cdec dec 0 5f

.include cells/ab_latch.spice

.control
save v(vdda) v(dec) v(vout) v(vref) v(strobe) v(xdut.set) v(xdut.clear)
tran 0.1n 1.6u 0 0.1n

* Read dec at the end of each strobe
* Inputs are +50, -1, +1, +1, -50, +1, -1 and -1 mV, so that each sign at 1 mV follows
* both earlier decisions.
let half = 0.5 * v(vdda)[0]
foreach k 1 2 3 4 5 6 7 8
  let at_k = ($k * 200 - 10) * 1e-9
  meas tran dec$k find v(dec) at=$&at_k
end

* Take the sense from the 50 mV decisions
let high_when_above = dec1 gt half
let opposite = (dec1 gt half) ne (dec5 gt half)

* Count 1 mV decisions that differ from the 50 mV one of the same sign
let errors = ((dec2 gt half) ne (dec5 gt half)) + ((dec3 gt half) ne (dec1 gt half))
let errors = errors + ((dec4 gt half) ne (dec1 gt half)) + ((dec6 gt half) ne (dec1 gt half))
let errors = errors + ((dec7 gt half) ne (dec5 gt half)) + ((dec8 gt half) ne (dec5 gt half))
let errors = errors + (1 - opposite)

* Time from each strobe to the first latch output, worst of the eight
let resolved = v(xdut.set) + v(xdut.clear)
let decide_ns = 0
foreach k 1 2 3 4 5 6 7 8
  meas tran out$k when resolved=$&half rise=$k
  let decide_ns = max(decide_ns, (out$k - ($k * 200 - 100) * 1e-9) * 1e9 - 0.5)
end
echo "dec_high_when_vout_above = $&high_when_above"
echo "latch_errors = $&errors"
echo "decide_ns = $&decide_ns"
.endc
.end
