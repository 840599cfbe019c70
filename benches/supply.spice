ARKOSE-BIAS output current against supply, code held

* Supply: settle at 1.6 V, then ramp to 2.0 V and settle again
Vdda vdda 0 PWL(0 0 2u 1.6 20u 1.6 30u 2.0)
Ven en vdda 0

* Held code and lock
Xcode vdda 0 trim0 trim1 trim2 trim3 trim4 trim5 ab_code code={code}
Block lock 0 V = V(vdda)

* Replica at its calibration bias
Vinp vinp 0 0.4
Vinn vinn 0 0.4
Vrout rout 0 0.7

* Outputs held at vout, each through its own source
Vo0 iout0 0 {vout}
Vo1 iout1 0 {vout}
Vo2 iout2 0 {vout}
Vo3 iout3 0 {vout}
Vo4 iout4 0 {vout}
Vo5 iout5 0 {vout}
Vo6 iout6 0 {vout}
Vo7 iout7 0 {vout}

Xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 trim5 lock
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vinp vinn rout ab_bias_path

.include benches/lib/ab_code.spice
.include benches/lib/ab_bias_path.spice

.control
save i(vo0) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5) i(vo6) i(vo7) v(vdda)
tran 20n 40u 0 100n uic

* Shift of every output from 1.6 V to 2.0 V, each averaged over 4 us
foreach k 0 1 2 3 4 5 6 7
  meas tran ilow avg i(vo$k) from=16u to=20u
  meas tran ihigh avg i(vo$k) from=36u to=40u
  let shift = 100 * abs(ihigh - ilow) / abs(ilow)
  let ilow_ua = -ilow * 1e6
  echo "iout_ua = $&ilow_ua"
  echo "iout_shift_pct = $&shift"
end
.endc
.end
