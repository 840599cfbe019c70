ARKOSE-BIAS code step across the major carry

* Supplies, en high, channels on their own supply
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vddch vddch 0 {vdd}
Ven en vdda 0
Vcm cm 0 0.4

* Code 31, 32 from 3 us, 31 again from 9 us, every bit on one 100 ps edge
.param step_up=3u step_down=9u edge=100p
Vraw0 raw0 0 dc 0 PWL(0 {vdd} {step_up} {vdd} {step_up + edge} 0 {step_down} 0 {step_down + edge} {vdd})
Vraw1 raw1 0 dc 0 PWL(0 {vdd} {step_up} {vdd} {step_up + edge} 0 {step_down} 0 {step_down + edge} {vdd})
Vraw2 raw2 0 dc 0 PWL(0 {vdd} {step_up} {vdd} {step_up + edge} 0 {step_down} 0 {step_down + edge} {vdd})
Vraw3 raw3 0 dc 0 PWL(0 {vdd} {step_up} {vdd} {step_up + edge} 0 {step_down} 0 {step_down + edge} {vdd})
Vraw4 raw4 0 dc 0 PWL(0 {vdd} {step_up} {vdd} {step_up + edge} 0 {step_down} 0 {step_down + edge} {vdd})
Vraw5 raw5 0 dc 0 PWL(0 0 {step_up} 0 {step_up + edge} {vdd} {step_down} {vdd} {step_down + edge} 0)
Vraw_lock raw_lock 0 {vdd}

* The logic's output buffers on vddd
Xbuffer_trim0 raw0 0 0 vddd vddd trim0 sky130_fd_sc_hd__buf_1
Xbuffer_trim1 raw1 0 0 vddd vddd trim1 sky130_fd_sc_hd__buf_1
Xbuffer_trim2 raw2 0 0 vddd vddd trim2 sky130_fd_sc_hd__buf_1
Xbuffer_trim3 raw3 0 0 vddd vddd trim3 sky130_fd_sc_hd__buf_1
Xbuffer_trim4 raw4 0 0 vddd vddd trim4 sky130_fd_sc_hd__buf_1
Xbuffer_trim5 raw5 0 0 vddd vddd trim5 sky130_fd_sc_hd__buf_1
Xbuffer_lock raw_lock 0 0 vddd vddd lock sky130_fd_sc_hd__buf_1

* Replica at its calibration bias
Vinp vinp 0 0.4
Vinn vinn 0 0.4
Vrout rout 0 0.7

* Reference, DAC, array and replica
Xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 trim5 lock
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vinp vinn rout ab_bias_path

* Eight channel loads through current meters
Xloads vddch 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 cm ab_channel_bank

* Integrate with Gear's method
* The trapezoidal rule rang on the channel meters' currents after each edge, by several LSB from
* one time step to the next, and never died out.
.options method=gear

.include benches/lib/ab_bias_path.spice
.include benches/lib/ab_channel.spice
.include benches/lib/ab_channel_bank.spice

.control

* Read the LSB of the outputs' mean from codes 0 and 63, half unit on
* The outputs match to about 1.3%, far closer than the rows need, so one LSB serves all eight.
echo "code step: reading codes 0 and 63"
op
let supply_v = v(vdda)
set supply = "$&supply_v"
let low_end = (i(v.xloads.vm0) + i(v.xloads.vm1) + i(v.xloads.vm2) + i(v.xloads.vm3) + i(v.xloads.vm4) + i(v.xloads.vm5) + i(v.xloads.vm6) + i(v.xloads.vm7)) / 8
set low_end = "$&low_end"
foreach bit 0 1 2 3 4 5
  alter Vraw$bit dc = $supply
end
op
let high_end = (i(v.xloads.vm0) + i(v.xloads.vm1) + i(v.xloads.vm2) + i(v.xloads.vm3) + i(v.xloads.vm4) + i(v.xloads.vm5) + i(v.xloads.vm6) + i(v.xloads.vm7)) / 8
set high_end = "$&high_end"

* Run 31, 32 from 3 us and 31 again from 9 us
echo "code step: running the two steps"
save i(v.xloads.vm0) i(v.xloads.vm1) i(v.xloads.vm2) i(v.xloads.vm3) i(v.xloads.vm4) i(v.xloads.vm5) i(v.xloads.vm6) i(v.xloads.vm7) v(trim0) v(trim5) v(xdut.idac)
tran 1n 15u 0 2n
rusage all

* Average each level over the last microsecond of its hold
let step_up = 3u
let step_down = 9u
let hold = 6u
let average = 1u
let up_from = step_up - average
let down_from = step_down - average
let back_from = step_down + hold - average
let back_to = step_down + hold
let worst_excursion = 0
let worst_settle = 0
let worst_output = 0
let up_excursion = 0
let down_excursion = 0
let up_settle = 0
let down_settle = 0
let carry_step = 1
let lsb = ($high_end - $low_end) / 63
let lsb_na = lsb * 1e9
echo "lsb_na = $&lsb_na"
foreach k 0 1 2 3 4 5 6 7
  let current = i(v.xloads.vm$k)
  meas tran level_31 avg i(v.xloads.vm$k) from=$&up_from to=$&step_up
  meas tran level_32 avg i(v.xloads.vm$k) from=$&down_from to=$&step_down
  meas tran level_back avg i(v.xloads.vm$k) from=$&back_from to=$&back_to
  let step_lsb = (level_32 - level_31) / lsb
  if abs(step_lsb - 1) > abs(carry_step - 1)
    let carry_step = step_lsb
  end

  * Take each step's worst excursion outside its span, and its last time outside 0.05 LSB
  foreach direction 1 2
    if $direction = 1
      let start = step_up
      let old = level_31
      let new = level_32
    else
      let start = step_down
      let old = level_32
      let new = level_back
    end
    let window = (time ge start) * (time le (start + hold))
    let high = old
    let low = new
    if new > old
      let high = new
      let low = old
    end
    let above = vecmax(window * (current - high))
    let below = vecmax(window * (low - current))
    let beyond = above
    if below > above
      let beyond = below
    end
    if beyond < 0
      let beyond = 0
    end
    let beyond = beyond / lsb
    let outside = window * (abs(current - new) gt (0.05 * lsb))
    let last_outside = vecmax(time * outside)
    let settle = 0
    if last_outside > start
      let settle = last_outside - start
    end

    * Keep the worst of each step and of both
    if $direction = 1
      if beyond > up_excursion
        let up_excursion = beyond
      end
      if settle > up_settle
        let up_settle = settle
      end
    else
      if beyond > down_excursion
        let down_excursion = beyond
      end
      if settle > down_settle
        let down_settle = settle
      end
    end
    if beyond > worst_excursion
      let worst_excursion = beyond
      let worst_output = $k
    end
    if settle > worst_settle
      let worst_settle = settle
    end
  end
  echo "code step: output $k read, step $&step_lsb LSB"
end

* Print the worst output and the worse step
let up_settle_us = up_settle * 1e6
let down_settle_us = down_settle * 1e6
let settle_us = worst_settle * 1e6
echo "carry_step_lsb = $&carry_step"
echo "up_excursion_lsb = $&up_excursion"
echo "down_excursion_lsb = $&down_excursion"
echo "up_settle_us = $&up_settle_us"
echo "down_settle_us = $&down_settle_us"
echo "worst_output = $&worst_output"
echo "excursion_lsb = $&worst_excursion"
echo "settle_us = $&settle_us"
.endc
.end
