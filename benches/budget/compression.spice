ARKOSE-BIAS replica compression over the step

* Supply and reference for vbp
Vdda vdda 0 {vdd}
Xref vdda 0 vdda vbp ref_ok ab_reference

* Tail sink, 2.4 uA
Itail_replica ioutr 0 2.4u

* Output held at the level of vref
XMvref_copy vref_set vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRvref1 vref_set vref_r1 0 sky130_fd_pr__res_high_po W=0.35 L=108
XRvref2 vref_r1 vref_r2 0 sky130_fd_pr__res_high_po W=0.35 L=108
XRvref3 vref_r2 0 0 sky130_fd_pr__res_high_po W=0.35 L=108
Evref vref 0 vref_set 0 1
Vrout rout vref 0

* Gates at 0.40 V, each step source carrying half of the differential step
Vcm cm 0 0.4
Vstep_p vinp cm DC 0 AC 0.5
Vstep_n cm vinn DC 0 AC 0.5
Vswap swap 0 0

Xrep vdda 0 vbp ioutr vinp vinn rout swap ab_replica

.control
set num_threads=1
op
let supply = v(vdda)
set supply_text = "$&supply"

* Small-signal gm at balance in each swap state
ac lin 1 1k 1k
let gm_straight = mag(i(vrout))
set gm_straight = "$&gm_straight"
alter vswap dc = $supply_text
ac lin 1 1k 1k
let gm_swapped = mag(i(vrout))
let gm_small = ($gm_straight + gm_swapped) / 2
set gm_small = "$&gm_small"
let gm_small_us = gm_small * 1e6
echo "gm_small_us = $&gm_small_us"

* Chord gm between the two chop states, for each step
foreach step 0.036 0.040
  let chord_sum = 0
  set chord_sum = "0"
  foreach state 0 1
    if $state = 0
      alter vswap dc = 0
    else
      alter vswap dc = $supply_text
    end
    alter vstep_p dc = $step / 2
    alter vstep_n dc = $step / 2
    op
    let current_plus = i(vrout)
    set current_plus = "$&current_plus"
    alter vstep_p dc = -$step / 2
    alter vstep_n dc = -$step / 2
    op
    let chord_now = abs($current_plus - i(vrout)) / (2 * $step)
    let chord_total = $chord_sum + chord_now
    set chord_sum = "$&chord_total"
  end
  let chord = $chord_sum / 2
  let chord_us = chord * 1e6
  let compression = 100 * (1 - chord / $gm_small)
  let step_mv = $step * 1000
  echo "step_mv = $&step_mv"
  echo "chord_us = $&chord_us"
  echo "compression_pct = $&compression"
end
.endc
.end
