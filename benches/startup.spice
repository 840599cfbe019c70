ARKOSE-BIAS start-up from two supply ramps

* Supplies: 10 us ramp, lock, drop, 10 us at 0 V, second 10 us ramp
* Drop the supply at 28 us, which leaves the 3 us of readings after a lock at up to 25 us.
Vdda vdda 0 PWL(0 0 10u {vdd} 28u {vdd} 29u 0 39u 0 49u {vdd})
Vddd vddd 0 PWL(0 0 10u {vdd} 28u {vdd} 29u 0 39u 0 49u {vdd})
Ven en vdda 0

* Channel supply, apart from vdda
Vddch vddch 0 {vdd}
Vcm cm 0 0.4

* Bench clock through 50 ohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50

* Device under test
Xdut vdda vddd 0 en 0 clk iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ trim0 trim1 trim2 trim3 trim4 trim5 lock arkose_bias

* Eight channel loads, each output through a current meter
Xloads vddch 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 cm ab_channel_bank

* Logic outputs see a small pad load
Clock lock 0 20f

.include benches/lib/ab_channel.spice
.include benches/lib/ab_channel_bank.spice
.include cells/ab_logic.spice
.include cells/arkose_bias.spice

.control
set xtrtol=3
save v(vdda) v(lock) i(vdda) i(v.xloads.vm0) i(v.xloads.vm1) i(v.xloads.vm2) i(v.xloads.vm3)
+ i(v.xloads.vm4) i(v.xloads.vm5) i(v.xloads.vm6) i(v.xloads.vm7)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
let longest = 67u

* Pause at the first lock, run through the drop into the second ramp, pause at the second lock
* End 3.1 us after the second lock, once its readings are in, since the idle clock still costs
* about 70 time points a period.
stop when v(lock) > 0.9
tran 2.5n $&longest 0 2.5n uic
let now = time[length(time) - 1]
if now < longest
  delete all
  stop when time > 40u
  resume
end
let now = time[length(time) - 1]
if now < longest
  delete all
  stop when v(lock) > 0.9
  resume
end
let now = time[length(time) - 1]
if now < longest
  let ending = now + 3.1u
  delete all
  stop when time > $&ending
  resume
end
rusage all

* Lock time from each ramp's start (0 and 39 us)
meas tran tlock1 when v(lock)=0.8 rise=1
meas tran tlock2 when v(lock)=0.8 rise=2
let lock1_us = tlock1 * 1e6
let lock2_us = (tlock2 - 39u) * 1e6
echo "lock_us = $&lock1_us"
echo "lock_us = $&lock2_us"

* Output currents averaged from 1 us to 2 us after each lock
* Average over a window, since a single point of a uic transient can read ringing.
let t1 = tlock1 + 1u
let t2 = tlock2 + 1u
let t1w = t1 + 1u
let t2w = t2 + 1u
let t1e = t1 + 2u
let t2e = t2 + 2u

* Print no current at all if the first lock leaves its readings no time before the drop
let first_fits = t1e lt 28u
if first_fits = 0
  echo "startup: the first lock leaves no 3 us of readings before the supply drops at 28 us"
end
foreach k 0 1 2 3 4 5 6 7
  meas tran ia avg i(v.xloads.vm$k) from=t1 to=t1w
  meas tran ib avg i(v.xloads.vm$k) from=t2 to=t2w
  let ia_ua = ia * 1e6
  let ib_ua = ib * 1e6
  if first_fits = 1
    echo "iout_min_ua = $&ia_ua"
    echo "iout_min_ua = $&ib_ua"
  end
end

* Supply current over 2 us after each lock
meas tran idd1 avg i(vdda) from=t1 to=t1e
meas tran idd2 avg i(vdda) from=t2 to=t2e
let idd1_ua = -idd1 * 1e6
let idd2_ua = -idd2 * 1e6
if first_fits = 1
  echo "idd_ua = $&idd1_ua"
  echo "idd_ua = $&idd2_ua"
end

* Lock code of each search
let code1 = 0
let code2 = 0
foreach b 0 1 2 3 4 5
  meas tran ca find v(trim$b) at=t1
  meas tran cb find v(trim$b) at=t2
  let code1 = code1 + (ca gt 0.8) * 2^$b
  let code2 = code2 + (cb gt 0.8) * 2^$b
end
echo "lock_code = $&code1"
echo "lock_code = $&code2"

* Keep vdda, lock and the code for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdda) v(lock) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
