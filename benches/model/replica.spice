ARKOSE-BIAS model characterisation, replica and switched capacitor

* Set the replica's output level and its tail sweep in uA, which the model bench replaces
.param rout_v = 0.65
.param tail_first_ua = 0.4
.param tail_step_ua = 0.2
.param tail_points = 29
.csparam supply = {vdd}
.csparam tail_first = {tail_first_ua * 1e-6}
.csparam tail_step = {tail_step_ua * 1e-6}
.csparam tail_count = {tail_points}

Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Xref vdda 0 en vbp ref_ok ab_reference

* Replica, its tail set by a bench sink
Xrep vdda 0 vbp ioutr vinp vinn rout swap ab_replica
Itail ioutr 0 2.4u
Vinp vinp 0 DC 0.4 AC 0.5
Vinn vinn 0 DC 0.4 AC 0.5 180
Vrout rout 0 {rout_v}
Vswap swap 0 0

* Switched capacitor with every phase open, its plates driven from the bench
Xsc vdda 0 taps taps vinp vinn rout rout p1 p1b p1s p1sb p2 p2b 0 ab_sc_resistor
Vtaps taps 0 0.4
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1s p1s 0 0
Vp1sb p1sb 0 {vdd}
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vplatea xsc.platea 0 DC 0.4 AC 1
Vplateb xsc.plateb 0 0.4

.control
set supply = "$&supply"
set step = "$&tail_step"
set count = "$&tail_count"

* Read the capacitor from the current of plate B
ac lin 1 1k 1k
let cap = mag(i(vplateb)) / (2 * pi * 1k)
echo "cap_f = $&cap"

* Step the tail, reading gm in each swap state
set current = "$&tail_first"
repeat $count
  alter itail dc = $current
  alter vswap dc = 0
  ac lin 1 1k 1k
  let gm_straight = mag(i(vrout))
  set gm_straight = "$&gm_straight"
  alter vswap dc = $supply
  ac lin 1 1k 1k
  let gm_swapped = mag(i(vrout))
  echo "replica_point $current $gm_straight $&gm_swapped"
  let next_current = $current + $step
  set current = "$&next_current"
end
.endc
.end
