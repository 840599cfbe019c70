ARKOSE-BIAS tracking after a clock step

* Settled supplies with a 0.5 us dip of vdda to 1.0 V in the fourth check's first settling period
* Lock comes at about 14.05 us at tt and the checks start five bit periods apart, the first at
* about 21.9 us once the clock has stepped, so the fourth starts at about 45.2 us.
.param dip_start=46.0u
Vdda vdda 0 PWL(0 {vdd} {dip_start} {vdd} {dip_start + 0.1u} 1.0 {dip_start + 0.6u} 1.0 {dip_start + 0.7u} {vdd})
Vddd vddd 0 {vdd}
Vddch vddch 0 {vdd}
Vcm cm 0 0.4
Ven en 0 PWL(0 0 0.5u 0 0.51u {vdd})
Vrecal recal 0 {vdd}

* Bench clock, 10.0 MHz and then 10.3 MHz, through 50 ohm with 1 ns edges
* Hand over between the two in a low phase of both, so that no runt pulse reaches the clock input.
* Step it 2 us after lock, inside a low phase of the 10 MHz clock
.param clock_step=16.01u
Vslow slow 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Vfast fast 0 PULSE(0 {vdd} {clock_step + 40n} 1n 1n 47.54n 97.087n)
Bclk clk_src 0 V = time < {clock_step} ? v(slow) : v(fast)
Rclk clk_src clk 50

* Device under test and its eight channel loads
Xdut vdda vddd 0 en recal clk iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ trim0 trim1 trim2 trim3 trim4 trim5 lock arkose_bias
Clock lock 0 20f
Xloads vddch 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 cm ab_channel_bank

* Logic cell with a check every five bit periods instead of 1,024, written by make rtl
.include build/rtl_recal5/ab_logic.spice
.include benches/lib/ab_channel.spice
.include benches/lib/ab_channel_bank.spice
.include cells/arkose_bias.spice

.control
set xtrtol=3
save v(vdda) v(lock) v(xdut.cal_en) v(xdut.up) v(xdut.down) v(xdut.dec) v(xdut.ref_ok) v(xdut.strobe)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(v.xloads.vm0)
tran 2.5n 53u 0 2.5n
rusage all

* Print the code at the end of each check, cal_en's falls after lock, the fourth an abort
meas tran lock_high max v(lock)
let half = lock_high / 2
let check = 2
while check < 6
  meas tran check_end when v(xdut.cal_en)=0.9 fall=$&check
  let at_end = check_end + 0.5u
  let code = 0
  let bit = 0
  while bit < 6
    meas tran level find v(trim$&bit) at=$&at_end
    let code = code + (level gt half) * 2^bit
    let bit = bit + 1
  end
  let check_end_us = check_end * 1e6
  echo "check_end_us = $&check_end_us"
  echo "check_code = $&code"
  let check = check + 1
end
meas tran lock_time when v(lock)=0.9 rise=1
let after_lock = lock_time + 0.5u
meas tran lock_least min v(lock) from=$&after_lock to=53u
let lock_us = lock_time * 1e6
echo "lock_us = $&lock_us"
echo "lock_least_v = $&lock_least"

* Keep the waveform for the datasheet's plot
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tracking_wave.txt v(vdda) v(lock) v(xdut.cal_en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ i(v.xloads.vm0)
.endc
.end
