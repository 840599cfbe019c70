* ARKOSE-BIAS integrator loop stability
.param vdd=1.8
Vdd vdda 0 {vdd}

* Bench vbp, the reference's diode at 2 uA
Ibias vbp 0 2u
XMbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Integrating state to start, phase 2 closed, reset open
Venable cal_en 0 {vdd}
* Reset follows rstselect, 1 closed and 0 open
Vrstselect rstselect 0 0
Erst rst 0 rstselect 0 {vdd}
Vflip flip 0 0
Vdump dump 0 0
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1s p1s 0 0
Vp1sb p1sb 0 {vdd}
* Phase 2 follows p2select, 1 closed and 0 open
Vp2select p2select 0 1
Ep2 p2 0 p2select 0 {vdd}
* p2b follows p2 inverted
Ep2b p2b 0 vdda p2 1
Vtaps vtap 0 0.4

* Replica at 2.4 uA with its gates at the common mode, its output on the virtual ground
Itail ioutr 0 2.4u
Xrep vdda 0 vbp ioutr vtap vtap rout 0 ab_replica

* Latch on vout and vg, its preamplifier running and strobe low
Xlat vdda 0 cal_en 0 vout vg dec ab_latch
Cdec dec 0 5f

Xint vdda 0 vbp cal_en rst flip dump rout vg vout vref ab_integrator
Xsc vdda 0 vtap vtap vtap vtap vg vref p1 p1b p1s p1sb p2 p2b rst ab_sc_resistor

* Open Cint's switches and rebuild its path outside
* Force the flip switches' gate nets of the cell, tie plate X to vg and break the loop between vout and plate Y.
Vstraight xint.straight 0 0
Vstraight_b xint.straight_d1 0 {vdd}
Vcrossed xint.crossed 0 0
Vcrossed_b xint.crossed_d1 0 {vdd}
Vplatex xint.platex vg 0

* Inject at the break by voltage and by current in turn
* Use the double injection because neither side of the break is a high impedance, and vg's own load belongs in the loop.
Vz xint.platey vout dc 0 ac 1
Iz 0 vout dc 0 ac 0

* Close the loop at DC only, since Cint carries no DC feedback
Ldc vout vg 1G

.control
define wrap180(p) p - 360*floor((p + 180)/360)

* Measure every state of the loop under pm_deg
* Phase 1 leaves vg as hold does, so the states are phase 2 closed and open, each with
* reset open and held. With reset held, the cell steers phase 2's plate A to vref.
let phase2_list = vector(4)
let reset_list = vector(4)
let phase2_list[0] = 1
let phase2_list[1] = 0
let phase2_list[2] = 1
let phase2_list[3] = 0
let reset_list[0] = 0
let reset_list[1] = 0
let reset_list[2] = 1
let reset_list[3] = 1
foreach state 0 1 2 3
  let phase2_now = phase2_list[$state]
  let reset_now = reset_list[$state]
  alter vp2select dc=$&phase2_now
  alter vrstselect dc=$&reset_now
  if $state = 0
    echo "running the integrating state, phase 2 closed onto vg"
  end
  if $state = 1
    echo "running the hold state, phase 2 open"
  end
  if $state = 2
    echo "running the reset state, phase 2 closed onto vref"
  end
  if $state = 3
    echo "running the reset state, phase 2 open"
  end

  * Inject a voltage
  alter vz acmag=1
  alter iz acmag=0
  ac dec 40 1k 3G
  let tv = -v(vout)/v(xint.platey)
  set vplot = $curplot

  * Inject a current
  alter vz acmag=0
  alter iz acmag=1
  ac dec 40 1k 3G
  let ti = (1 + i(vz))/(-i(vz))
  let tvv = {$vplot}.tv
  let loop = (tvv*ti - 1)/(tvv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180/PI*cph(loop)
  meas ac gain_1khz find loopdb at=1e3
  meas ac ugf_hz when loopdb=0 fall=1
  meas ac phase_at find loopph at=ugf_hz
  let pm = wrap180(180 + phase_at)
  if pm < 0
    let pm = 0
  end
  let ugf_mhz = ugf_hz/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
  echo "loop_gain_1khz_db = $&gain_1khz"
end
.endc
.end
