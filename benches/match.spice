ARKOSE-BIAS output mismatch at code 32

Vdda vdda 0 PWL(0 0 2u {vdd})
Ven en vdda 0
Vddch vddch 0 {vdd}
Vcm cm 0 0.4

* Held code 32, half unit off
Xcode vdda 0 trim0 trim1 trim2 trim3 trim4 trim5 ab_code code=32
Vlock lock 0 0

* Replica at its calibration bias
Vinp vinp 0 0.4
Vinn vinn 0 0.4
Vrout rout 0 0.7

Xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 trim5 lock
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vinp vinn rout ab_bias_path

* Eight channel loads through current meters
Xloads vddch 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 cm ab_channel_bank

.include benches/lib/ab_code.spice
.include benches/lib/ab_bias_path.spice
.include benches/lib/ab_channel.spice
.include benches/lib/ab_channel_bank.spice

.control
save i(v.xloads.vm0) i(v.xloads.vm1)
tran 20n 12u 0 100n uic

* Difference of the first two outputs
meas tran i0 avg i(v.xloads.vm0) from=10u to=12u
meas tran i1 avg i(v.xloads.vm1) from=10u to=12u
let mismatch = 100 * (i0 - i1) / ((i0 + i1) / 2)
echo "iout_mismatch_pct = $&mismatch"
.endc
.end
