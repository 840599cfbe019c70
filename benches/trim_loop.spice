* ARKOSE-BIAS trim loop

* Fill the tokens, or run the filled copy in the bench's run folder
.include @header@
.include @netlist@
.include @logic@
.include @root@/cells/arkose_bias.spice
.include @root@/benches/lib/ab_channel.spice
.include @root@/benches/lib/ab_channel_bank.spice
.param vdd=1.8 en_rise=0.5u

* Settled supplies, channels on their own supply
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vddch vddch 0 {vdd}
Vcm cm 0 0.4

* Raise en on the settled supply, as a chip starts
Ven en 0 PWL(0 0 {en_rise} 0 {en_rise + 10n} {vdd})

* Bench clock through 50 ohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50

* Keep the device order of the held deck, so that a mismatch sample is the same chip in both
Xdut vdda vddd 0 en 0 clk iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ trim0 trim1 trim2 trim3 trim4 trim5 lock arkose_bias
Clock lock 0 20f
Xloads vddch 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 cm ab_channel_bank

.control
set xtrtol=3
let step = 2.5n
let longest = 40u
let after_lock = 2u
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

* Write the table
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.txt @vectors@
.endc
.end
