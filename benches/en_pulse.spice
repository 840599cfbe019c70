ARKOSE-BIAS en pulsed low during a search and after lock

* Settled supplies, en high at 0.5 us, low for 2 us at 12 us and again at 36 us
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 PWL(0 0 0.5u 0 0.51u {vdd} 12u {vdd} 12.01u 0 14u 0 14.01u {vdd}
+ 36u {vdd} 36.01u 0 38u 0 38.01u {vdd})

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
save v(lock) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
set xtrtol=3
tran 2.5n 58u 0 2.5n

* Lock must not rise before the pulse during the search, and must rise after each pulse
meas tran tlock1 when v(lock)=0.8 rise=1
meas tran tlock2 when v(lock)=0.8 rise=2
let early = tlock1 lt 14u
let relock1_us = (tlock1 - 14u) * 1e6
let relock2_us = (tlock2 - 38u) * 1e6
echo "lock_before_pulse = $&early"
echo "relock_us = $&relock1_us"
echo "relock_us = $&relock2_us"

* Lock code after each lock
let code1 = 0
let code2 = 0
let t1 = tlock1 + 1u
let t2 = tlock2 + 1u
foreach b 0 1 2 3 4 5
  meas tran ca find v(trim$b) at=t1
  meas tran cb find v(trim$b) at=t2
  let code1 = code1 + (ca gt 0.8) * 2^$b
  let code2 = code2 + (cb gt 0.8) * 2^$b
end
echo "lock_code = $&code1"
echo "lock_code = $&code2"
.endc
.end
