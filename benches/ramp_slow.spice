ARKOSE-BIAS start-up from a 60 us supply ramp

* Supplies ramp over 60 us, en tied to vdda
Vdda vdda 0 PWL(0 0 60u {vdd})
Vddd vddd 0 PWL(0 0 60u {vdd})
Ven en vdda 0

* Channel supply, apart from vdda
Vddch vddch 0 {vdd}
Vcm cm 0 0.4

* Bench clock through 50 ohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50

* Device under test and its eight channel loads
Xdut vdda vddd 0 en 0 clk iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ trim0 trim1 trim2 trim3 trim4 trim5 lock arkose_bias
Xloads vddch 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 cm ab_channel_bank
Clock lock 0 20f

.include benches/lib/ab_channel.spice
.include benches/lib/ab_channel_bank.spice
.include cells/ab_logic.spice
.include cells/arkose_bias.spice

.control
save v(lock) v(vdda) v(xdut.ref_ok) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
set xtrtol=3
tran 2.5n 84u 0 2.5n uic

* Supply at ref_ok, lock time and code
meas tran tref when v(xdut.ref_ok)=0.8 rise=1
meas tran vdda_ref find v(vdda) at=tref
meas tran tlock when v(lock)=0.8 rise=1
let lock_us = tlock * 1e6
echo "vdda_at_ref_ok = $&vdda_ref"
echo "lock_us = $&lock_us"
let code = 0
let t1 = tlock + 1u
foreach b 0 1 2 3 4 5
  meas tran ca find v(trim$b) at=t1
  let code = code + (ca gt 0.8) * 2^$b
end
echo "lock_code = $&code"
.endc
.end
