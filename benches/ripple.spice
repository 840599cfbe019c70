ARKOSE-BIAS output current ripple from supply ripple

* Supply with 10 mV of 100 kHz ripple, from the operating point
Vsupply supply 0 {vdd}
Vripple vdda supply SIN(0 10m 100k 0)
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
Xloads vddch 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 cm ab_channel_bank

.include benches/lib/ab_code.spice
.include benches/lib/ab_bias_path.spice
.include benches/lib/ab_channel.spice
.include benches/lib/ab_channel_bank.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(v.xloads.vm0) i(v.xloads.vm1) i(v.xloads.vm2) i(v.xloads.vm3)
+ i(v.xloads.vm4) i(v.xloads.vm5) i(v.xloads.vm6) i(v.xloads.vm7)

* Three ripple periods from the operating point, on a uniform grid for the fit
* Start from the operating point, because a uic start rings for longer than the record.
tran 10n 30u 0 20n
linearize
wrdata ripple.txt i(v.xloads.vm0) i(v.xloads.vm1) i(v.xloads.vm2) i(v.xloads.vm3)
+ i(v.xloads.vm4) i(v.xloads.vm5) i(v.xloads.vm6) i(v.xloads.vm7)

* The same run with no ripple, which the fit must read as nothing
alter @vripple[sin] = [ 0 0 100k 0 ]
tran 10n 30u 0 20n
linearize
wrdata still.txt i(v.xloads.vm0) i(v.xloads.vm1) i(v.xloads.vm2) i(v.xloads.vm3)
+ i(v.xloads.vm4) i(v.xloads.vm5) i(v.xloads.vm6) i(v.xloads.vm7)
.endc
.end
