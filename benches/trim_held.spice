* ARKOSE-BIAS trim held code

* Fill the tokens, or run the filled copy in the bench's run folder
.include @header@
.include @netlist@
.include @logic@
.include @root@/cells/arkose_bias.spice
.include @root@/benches/lib/ab_channel.spice
.include @root@/benches/lib/ab_channel_bank.spice
.param vdd=1.8 vref=0.65 cm=0.4

* Settled supplies, clock stopped
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vddch vddch 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 0

* Keep the device order of the loop deck, so that a mismatch sample is the same chip in both
Xdut vdda vddd 0 en 0 clk iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ trim0 trim1 trim2 trim3 trim4 trim5 lock arkose_bias
Clock lock 0 20f
Xloads vddch 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 stim
+ gout0 gout1 gout2 gout3 gout4 gout5 gout6 gout7 ab_channel_bank_ac
Vstim stim 0 DC {cm} AC 1

* Drive the replica's held gates and hold its output at vref
Vinp xdut.vinp 0 DC 0.4 AC 0.5
Vinn xdut.vinn 0 DC 0.4 AC 0.5 180
Vrout xdut.rout 0 {vref}

* Drive the switched capacitor's own plates
Vplatea xdut.xsc.platea 0 DC 0.4 AC 1
Vplateb xdut.xsc.plateb 0 0.4

* Hold every phase switch open and the replica's steering on its dump
* Force them, because with the clock stopped the operating point may leave a phase or the
* steering to vg on, and plate A's drive then reaches rout through vg.
Vforce_p1 xdut.p1 0 0
Vforce_p1b xdut.p1b 0 {vdd}
Vforce_p1s xdut.p1s 0 0
Vforce_p1sb xdut.p1sb 0 {vdd}
Vforce_p2 xdut.p2 0 0
Vforce_p2b xdut.p2b 0 {vdd}
Vforce_tovg xdut.xint.tovg 0 0
Vforce_todump xdut.xint.todump 0 {vdd}

* Hold the replica's mirror in one swap state, then in the other
Vswap xdut.swap 0 0

* Copy the switched capacitor's device alone, as the measure of C
* Keep it last, so that the chip's mismatch draws stay those of the loop deck.
Vcopya copya 0 DC 0 AC 1
Vcopyb copyb 0 0
XCcopy copya copyb sky130_fd_pr__cap_mim_m3_1 W=@cap_w@ L=@cap_l@

.control
op

* Read the sentinel nodes
let sentinel_0 = v(xdut.ioutr)
echo "sentinel_0 = $&sentinel_0"
let sentinel_1 = v(iout0)
echo "sentinel_1 = $&sentinel_1"
let sentinel_2 = v(iout1)
echo "sentinel_2 = $&sentinel_2"
let sentinel_3 = v(iout2)
echo "sentinel_3 = $&sentinel_3"
let sentinel_4 = v(iout3)
echo "sentinel_4 = $&sentinel_4"
let sentinel_5 = v(iout4)
echo "sentinel_5 = $&sentinel_5"
let sentinel_6 = v(iout5)
echo "sentinel_6 = $&sentinel_6"
let sentinel_7 = v(iout6)
echo "sentinel_7 = $&sentinel_7"
let sentinel_8 = v(iout7)
echo "sentinel_8 = $&sentinel_8"

* Measure gm and C in the straight state
ac lin 1 1k 1k
let gm_straight = mag(i(vrout))
set gm_straight = "$&gm_straight"
let cap = mag(i(vplateb)) / (2 * pi * 1k)
let cap_device = mag(i(vcopyb)) / (2 * pi * 1k)
echo "cap_f = $&cap"
echo "cap_device_f = $&cap_device"

* Average gm over the two swap states, as each window of the search does
let supply = 1.8
alter vswap dc = $&supply
ac lin 1 1k 1k
let gm_swapped = mag(i(vrout))
let gm = ($gm_straight + gm_swapped) / 2
let swap_pct = 100 * (gm_swapped - $gm_straight) / gm
echo "gm_s = $&gm"
echo "gm_swap_pct = $&swap_pct"
alter vswap dc = 0

* Measure every channel's unity-gain frequency
ac dec 40 10k 100meg
meas ac ugf0 when vdb(gout0)=0 fall=1
meas ac ugf1 when vdb(gout1)=0 fall=1
meas ac ugf2 when vdb(gout2)=0 fall=1
meas ac ugf3 when vdb(gout3)=0 fall=1
meas ac ugf4 when vdb(gout4)=0 fall=1
meas ac ugf5 when vdb(gout5)=0 fall=1
meas ac ugf6 when vdb(gout6)=0 fall=1
meas ac ugf7 when vdb(gout7)=0 fall=1
let ugf_khz = vector(8)
let ugf_khz[0] = ugf0 / 1k
let ugf_khz[1] = ugf1 / 1k
let ugf_khz[2] = ugf2 / 1k
let ugf_khz[3] = ugf3 / 1k
let ugf_khz[4] = ugf4 / 1k
let ugf_khz[5] = ugf5 / 1k
let ugf_khz[6] = ugf6 / 1k
let ugf_khz[7] = ugf7 / 1k
let channel = 0
while channel < 8
  let value = ugf_khz[channel]
  echo "ugf_khz = $&value"
  let channel = channel + 1
end

* Sweep the channels' input common mode at the held code
let sweep_common_mode = 1
if sweep_common_mode > 0
  set wr_singlescale
  set wr_vecnames
  set appendwrite
  option numdgt=7
  foreach level 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30
    echo "common_mode_v = $level"
    alter vstim dc = $level
    ac dec 40 30k 10meg
    wrdata common_mode.txt vdb(gout0) vdb(gout1) vdb(gout2) vdb(gout3) vdb(gout4) vdb(gout5) vdb(gout6) vdb(gout7)
  end
end
.endc
.end
