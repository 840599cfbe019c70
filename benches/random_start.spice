ARKOSE-BIAS start from a random logic state

* Settled supplies, en tied high, the SAR's registers drawn from a seed at time zero
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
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

* Logic cell pointing at the seeded library, written by make random-start
.include build/rtl_random/ab_logic.spice
.include benches/lib/ab_channel.spice
.include benches/lib/ab_channel_bank.spice
.include cells/arkose_bias.spice

.control
set xtrtol=3
save v(lock) v(xdut.cal_en) v(xdut.ref_ok) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 2.5n 19u 0 2.5n

* State the seed left on lock and cal_en before the first clock edge
meas tran lock_start find v(lock) at=20n
meas tran cal_en_start find v(xdut.cal_en) at=20n
echo "lock_at_start_v = $&lock_start"
echo "cal_en_at_start_v = $&cal_en_start"

* Lock from the last rise of lock, and its code
meas tran tlock when v(lock)=0.8 rise=last
let lock_us = tlock * 1e6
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
