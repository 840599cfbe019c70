* ARKOSE-BIAS trim loop

* Fill the tokens, or run the filled copy in the bench's run folder
.include @header@
.include @netlist@
.include @logic@
.include @root@/cells/arkose_bias.spice
.include @root@/benches/lib/ab_channel.spice
.include @root@/benches/lib/ab_channel_bank.spice
.param vdd=1.8 en_rise=0.5u recal_level=0

* Settled supplies, channels on their own supply
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vddch vddch 0 {vdd}
Vcm cm 0 0.4

* Raise en on the settled supply, as a chip starts
Ven en 0 PWL(0 0 {en_rise} 0 {en_rise + 10n} {vdd})

* Hold recal low, or high where the run goes on through a background check
Vrecal recal 0 {recal_level}

* Bench clock through 50 ohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50

* Keep the device order of the held deck, so that a mismatch sample is the same chip in both
Xdut vdda vddd 0 en recal clk iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ trim0 trim1 trim2 trim3 trim4 trim5 lock arkose_bias
Clock lock 0 20f
Xloads vddch 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 cm ab_channel_bank

.control
set xtrtol=3
let step = 2.5n
let longest = 40u
let after_lock = 2u
let check_recal = 0
save @vectors@

* Pause at lock, then run on for the settling and the sentinel reading
* Stop well past the latest lock a settled start gives, since after lock the phases stop and the run is cheap.
stop when v(lock) > 0.9
tran $&step $&longest 0 $&step
let now = time[length(time) - 1]
if now < longest
  let ending = now + after_lock
  delete all
  stop when time > $&ending
  resume
end
rusage all

* Measure the background check with recal high
* The check starts five bit periods after lock in the bench's SAR build and lasts four.
if check_recal > 0
  meas tran lock_time when v(lock)=0.9 rise=1
  meas tran check_start when v(xdut.cal_en)=0.9 rise=2
  meas tran check_end when v(xdut.cal_en)=0.9 fall=2

  * Read the code 1 us after lock and 0.5 us after the check
  meas tran lock_high max v(lock)
  let half = lock_high / 2
  let code_lock = 0
  let code_after = 0
  let bit = 0
  while bit < 6
    let at_lock = lock_time + 1u
    let at_end = check_end + 0.5u
    meas tran level_lock find v(trim$&bit) at=$&at_lock
    meas tran level_after find v(trim$&bit) at=$&at_end
    let code_lock = code_lock + (level_lock gt half) * 2^bit
    let code_after = code_after + (level_after gt half) * 2^bit
    let bit = bit + 1
  end
  let code_change = abs(code_after - code_lock)
  echo "recal_lock_code = $&code_lock"
  echo "recal_code_change = $&code_change"

  * Compare each output's 1 us means through the check and 1 us past it with the 1 us before it
  * Take the LSB at the outputs from the locked code, the DAC's 13 base units and its half unit.
  let before = check_start - 1u
  let windows = floor((check_end + 1u - check_start) / 1u)
  let worst = 0
  let output = 0
  while output < 8
    meas tran baseline avg i(v.xloads.vm$&output) from=$&before to=$&check_start
    let lsb = abs(baseline) / (13.5 + code_lock)
    let window = 0
    while window < windows
      let start = check_start + window * 1u
      let finish = start + 1u
      meas tran window_mean avg i(v.xloads.vm$&output) from=$&start to=$&finish
      let deviation = abs(window_mean - baseline) / lsb
      if deviation gt worst
        let worst = deviation
      end
      let window = window + 1
    end
    let output = output + 1
  end
  echo "recal_disturbance_lsb = $&worst"

  * Add one check's charge to the locked current at the product's interval
  * Count the check from one clock before cal_en, when up rises, to 1 us past its end.
  meas tran locked_a avg i(vdda) from=$&before to=$&check_start
  meas tran locked_d avg i(vddd) from=$&before to=$&check_start
  let charge_start = check_start - 0.2u
  let charge_end = check_end + 1u
  meas tran charge_a integ i(vdda) from=$&charge_start to=$&charge_end
  meas tran charge_d integ i(vddd) from=$&charge_start to=$&charge_end
  let locked = -(locked_a + locked_d)
  let charge = -(charge_a + charge_d) - locked * (charge_end - charge_start)
  let product = locked + charge / (1024 * 1.6u)
  let locked_ua = locked * 1e6
  let charge_pc = charge * 1e12
  let product_ua = product * 1e6
  echo "recal_idd_locked_ua = $&locked_ua"
  echo "recal_check_charge_pc = $&charge_pc"
  echo "recal_idd_product_ua = $&product_ua"
end

* Write the table
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.txt @vectors@
.endc
.end
