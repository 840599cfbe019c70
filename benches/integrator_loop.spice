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
* Flip follows flipselect, 1 crossed and 0 straight
Vflipselect flipselect 0 0
Eflip flip 0 flipselect 0 {vdd}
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

* Integrator with a zero-volt source between the OTA's output and vout
* Use the bench-only copy, which make types out from the cell with the probe added.
.include benches/lib/ab_integrator_probed.spice
Xint vdda 0 vbp cal_en rst flip dump rout vg vout vref ab_integrator_probed
Xsc vdda 0 vtap vtap vtap vtap vg vref p1 p1b p1s p1sb p2 p2b rst ab_sc_resistor

* Inject at the copy's loop probe by voltage and by current in turn
* Break at the OTA's output, so that every path from vout back to vg stays in the loop. Cint
* with its flip switches, the reset path and the latch preamplifier's shared tail all count.
* Use the double injection because neither side of the break is a high impedance.
Iz 0 xint.ota_out dc 0 ac 0

* Close the loop at DC only, since Cint carries no DC feedback
Ldc vout vg 1G

.control
define wrap180(p) p - 360*floor((p + 180)/360)

* Measure every state of the loop under pm_deg
* Phase 1 leaves vg as hold does, so the states are phase 2 closed and open, each with
* reset open and held, and each with Cint straight and crossed. With reset held, the cell
* steers phase 2's plate A to vref.
foreach flip_now 0 1
  foreach reset_now 0 1
    foreach phase2_now 1 0
      alter vflipselect dc=$flip_now
      alter vrstselect dc=$reset_now
      alter vp2select dc=$phase2_now
      echo "running flip $flip_now, reset $reset_now, phase 2 $phase2_now"

      * Inject a voltage
      alter @v.xint.vprobe[acmag]=1
      alter iz acmag=0
      ac dec 40 1k 3G
      let tv = -v(xint.ota_out)/v(vout)
      set vplot = $curplot

      * Inject a current
      alter @v.xint.vprobe[acmag]=0
      alter iz acmag=1
      ac dec 40 1k 3G
      let ti = (1 + i(v.xint.vprobe))/(-i(v.xint.vprobe))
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
  end
end
.endc
.end
