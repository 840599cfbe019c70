ARKOSE-BIAS replica against the channels, code held

* Supplies, channels on their own
Vdda vdda 0 {vdd}
Ven en vdda 0
Vddch vddch 0 {vdd}

* Trim bits and lock, set from the control loop
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 0
Vlock lock 0 0

* Replica gates at 0.40 V with a unit differential signal, output held near vref
.param swap_state=0
Vinp vinp 0 DC 0.4 AC 0.5
Vinn vinn 0 DC 0.4 AC 0.5 180
Vrout rout 0 0.7

Xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 trim5 lock
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vinp vinn rout ab_bias_path swap={swap_state}

* Eight channels on the outputs, each closed at DC through 1 GH and open at AC
Vstim stim 0 DC 0.4 AC 1
Vm0 ch0 iout0 0
Vm1 ch1 iout1 0
Vm2 ch2 iout2 0
Vm3 ch3 iout3 0
Vm4 ch4 iout4 0
Vm5 ch5 iout5 0
Vm6 ch6 iout6 0
Vm7 ch7 iout7 0
Xch0 vddch 0 ch0 stim fb0 out0 ab_channel
Xch1 vddch 0 ch1 stim fb1 out1 ab_channel
Xch2 vddch 0 ch2 stim fb2 out2 ab_channel
Xch3 vddch 0 ch3 stim fb3 out3 ab_channel
Xch4 vddch 0 ch4 stim fb4 out4 ab_channel
Xch5 vddch 0 ch5 stim fb5 out5 ab_channel
Xch6 vddch 0 ch6 stim fb6 out6 ab_channel
Xch7 vddch 0 ch7 stim fb7 out7 ab_channel
Lfb0 out0 fb0 1G
Lfb1 out1 fb1 1G
Lfb2 out2 fb2 1G
Lfb3 out3 fb3 1G
Lfb4 out4 fb4 1G
Lfb5 out5 fb5 1G
Lfb6 out6 fb6 1G
Lfb7 out7 fb7 1G
Cfb0 fb0 0 1
Cfb1 fb1 0 1
Cfb2 fb2 0 1
Cfb3 fb3 0 1
Cfb4 fb4 0 1
Cfb5 fb5 0 1
Cfb6 fb6 0 1
Cfb7 fb7 0 1

* The switched capacitor's device, a copy of XCsc in ab_sc_resistor
* Keep W and L equal to XCsc's, since every gm figure is referred to this capacitance.
Vcap cap_top 0 DC 0 AC 1
XCmeter cap_top 0 sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35

.include benches/lib/ab_bias_path.spice
.include benches/lib/ab_channel.spice

.control
set num_threads=1

* Read the supply level, and keep every result in the const plot
op
let supply_now = v(vdda)
set supply_text = "$&supply_now"
setplot const
destroy all
let supply = $supply_text
let clock = 10e6
let gm_swap0 = vector(64)
let gm_swap1 = vector(64)

* Sweep every code in each swap state, half unit off as in the search
foreach state 0 1
  echo "replica_held: code sweep, swap $state"
  alterparam swap_state = $state
  reset
  let code = 0
  while code < 64
    foreach bit 0 1 2 3 4 5
      let level = (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))) * supply
      alter vt$bit dc = level
    end
    ac lin 1 1k 1k
    let gm_now = mag(i(vrout))
    set gm_text = "$&gm_now"
    setplot const
    destroy all
    if $state = 0
      let gm_swap0[code] = $gm_text
    else
      let gm_swap1[code] = $gm_text
    end
    let code = code + 1
  end
end

* Measure the capacitance
ac lin 1 1k 1k
let cap_now = mag(i(vcap)) / (2 * pi * 1k)
set cap_text = "$&cap_now"
setplot const
destroy all
let cap = $cap_text
let fc = clock * cap

* Find the balance, where the mean of the two swap states meets f x C
let gm_mean = (gm_swap0 + gm_swap1) / 2
let lock_code = -1
let balance = -1
let code = 0
while code < 63
  if gm_mean[code] < fc
    if gm_mean[code + 1] >= fc
      let lock_code = code
      let balance = code + (fc - gm_mean[code]) / (gm_mean[code + 1] - gm_mean[code])
    end
  end
  let code = code + 1
end

* Print the sweep as a table
echo "replica_held: code, gm swap 0, gm swap 1, mean error from f x C in %"
let code = 0
while code < 64
  let row_0 = gm_swap0[code] * 1e6
  let row_1 = gm_swap1[code] * 1e6
  let row_error = 100 * (gm_mean[code] / fc - 1)
  echo "table $&code $&row_0 $&row_1 $&row_error"
  let code = code + 1
end

let fc_us = fc * 1e6
let spare_low = balance
let spare_high = 63 - balance
echo "fc_us = $&fc_us"
echo "balance_code = $&balance"
echo "spare_low_codes = $&spare_low"
echo "spare_high_codes = $&spare_high"
echo "lock_code = $&lock_code"

* Hold the lock code with the half unit on, in both swap states
let gm_locked = vector(2)
foreach state 0 1
  echo "replica_held: locked code, swap $state"
  alterparam swap_state = $state
  reset
  foreach bit 0 1 2 3 4 5
    let level = (floor(lock_code / 2^$bit) - 2 * floor(lock_code / 2^($bit + 1))) * supply
    alter vt$bit dc = level
  end
  alter vlock dc = supply
  ac lin 1 1k 1k
  let gm_now = mag(i(vrout))
  set gm_text = "$&gm_now"
  setplot const
  destroy all
  let gm_locked[$state] = $gm_text
end

* Replica gm after trim, each swap state and their mean
let gm_locked_0 = gm_locked[0] * 1e6
let gm_locked_1 = gm_locked[1] * 1e6
let gm_locked_mean = (gm_locked[0] + gm_locked[1]) / 2
let gm_locked_us = gm_locked_mean * 1e6
let gm_error = 100 * (gm_locked_mean / fc - 1)
let mirror_error = 100 * (gm_locked[0] - gm_locked[1]) / gm_locked_mean
echo "gm_swap0_us = $&gm_locked_0"
echo "gm_swap1_us = $&gm_locked_1"
echo "gm_us = $&gm_locked_us"
echo "gm_error_pct = $&gm_error"
echo "swap_difference_pct = $&mirror_error"

* Channel unity-gain frequencies at the lock code
echo "replica_held: channel gain"
ac dec 40 10k 10meg
let fc = const.fc
let gm_locked_mean = const.gm_locked_mean
let ugf_sum = 0
let ugf_low = 1e12
let ugf_high = 0
let ugf_square = 0
foreach k 0 1 2 3 4 5 6 7
  meas ac ugf_ch when vdb(out$k)=0 fall=1
  let ugf_khz_now = ugf_ch / 1k
  let ugf_ideal_now = ugf_khz_now * fc / gm_locked_mean
  echo "ugf_khz = $&ugf_khz_now"
  echo "ugf_ideal_khz = $&ugf_ideal_now"
  let ugf_sum = ugf_sum + ugf_ideal_now
  let ugf_square = ugf_square + ugf_ideal_now^2
  if ugf_ideal_now < ugf_low
    let ugf_low = ugf_ideal_now
  end
  if ugf_ideal_now > ugf_high
    let ugf_high = ugf_ideal_now
  end
end

* Spread within the sample, of the channels referred to a perfect trim
let ugf_mean = ugf_sum / 8
let ugf_sigma = sqrt(ugf_square / 8 - ugf_mean^2)
let ugf_mean_error = 100 * (ugf_mean / 380 - 1)
let ugf_within = 100 * ugf_sigma / ugf_mean
let ugf_range = 100 * (ugf_high - ugf_low) / ugf_mean
echo "ugf_ideal_mean_khz = $&ugf_mean"
echo "ugf_ideal_mean_error_pct = $&ugf_mean_error"
echo "ugf_within_sigma_pct = $&ugf_within"
echo "ugf_within_range_pct = $&ugf_range"
.endc
.end
