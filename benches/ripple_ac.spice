ARKOSE-BIAS output current response to supply ripple

* Supply with a unit AC ripple
Vdda vdda 0 DC {vdd} AC 1
Ven en vdda 0
Vddch vddch 0 {vdd}
Vcm cm 0 0.4

* Held code 32 after lock
Xcode vdda 0 trim0 trim1 trim2 trim3 trim4 trim5 ab_code code=32
Block lock 0 V = V(vdda)

* Replica at its calibration bias
Vinp vinp 0 0.4
Vinn vinn 0 0.4
Vrout rout 0 0.7

Xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 trim5 lock
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vinp vinn rout ab_bias_path

* Eight channel loads through current meters
Vm0 ch0 iout0 0
Vm1 ch1 iout1 0
Vm2 ch2 iout2 0
Vm3 ch3 iout3 0
Vm4 ch4 iout4 0
Vm5 ch5 iout5 0
Vm6 ch6 iout6 0
Vm7 ch7 iout7 0
Xch0 vddch 0 ch0 cm cm out0 ab_channel
Xch1 vddch 0 ch1 cm cm out1 ab_channel
Xch2 vddch 0 ch2 cm cm out2 ab_channel
Xch3 vddch 0 ch3 cm cm out3 ab_channel
Xch4 vddch 0 ch4 cm cm out4 ab_channel
Xch5 vddch 0 ch5 cm cm out5 ab_channel
Xch6 vddch 0 ch6 cm cm out6 ab_channel
Xch7 vddch 0 ch7 cm cm out7 ab_channel

.include benches/lib/ab_code.spice
.include benches/lib/ab_bias_path.spice
.include benches/lib/ab_channel.spice

.control
set num_threads=1

* Read the held currents
echo "ripple_ac: operating point"
op
let idc0 = i(vm0)
let idc1 = i(vm1)
let idc2 = i(vm2)
let idc3 = i(vm3)
let idc4 = i(vm4)
let idc5 = i(vm5)
let idc6 = i(vm6)
let idc7 = i(vm7)

* Sweep the ripple from 100 Hz to 10 MHz
echo "ripple_ac: small-signal sweep"
ac dec 20 100 10meg

* Response per volt of ripple, at 1 kHz and 100 kHz
foreach k 0 1 2 3 4 5 6 7
  let response = mag(i(vm$k))
  meas ac current_1khz find response at=1k
  meas ac current_100khz find response at=100k
  let base = abs(op1.idc$k)
  let low = 100 * current_1khz / base
  let high = 100 * current_100khz / base
  echo "iout_ripple_1khz_pct_per_v = $&low"
  echo "iout_ripple_pct_per_v = $&high"
end

* Share of the supply ripple that vbp follows at 100 kHz
let vbp_response = mag(v(xdut.vbp))
meas ac vbp_follow find vbp_response at=100k
echo "vbp_follow = $&vbp_follow"
.endc
.end
