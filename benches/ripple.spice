ARKOSE-BIAS output current ripple from supply ripple

* Supply with 10 mV of 100 kHz ripple after 10 us
Vsupply supply 0 PWL(0 0 2u {vdd})
Vripple vdda supply SIN(0 10m 100k 10u)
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
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 40u 0 100n uic

* Peak-to-peak over two ripple periods, per volt of peak-to-peak supply
foreach k 0 1 2 3 4 5 6 7
  meas tran ipp pp i(vm$k) from=20u to=40u
  meas tran iavg avg i(vm$k) from=20u to=40u
  let ripple = 100 * (ipp / 0.02) / abs(iavg)
  echo "iout_ripple_pct_per_v = $&ripple"
end
.endc
.end
