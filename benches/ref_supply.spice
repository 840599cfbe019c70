* ARKOSE-BIAS reference and DAC against supply, code held

* Supply, settled at 1.6 V, then 10 mV/us up to 2.0 V
Vsupply vdda 0 PWL(0 0 10u 1.6 30u 1.6 70u 2.0 80u 2.0)

* Blocks, enabled from the supply
.param code=32
Xref vdda 0 vdda vbp ref_ok ab_reference
Xcode vdda 0 trim0 trim1 trim2 trim3 trim4 trim5 ab_code code={code}
Vlock lock 0 0
Xdac vdda 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 lock idac_dac ab_trim_dac
Vidac idac_dac idac 0
Xarr vdda 0 vbp idac iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ioutr ab_mirror_array

* Outputs, iout0 at 0.45 V, iout1 at 1.2 V, the rest at a channel diode level
Vo0 iout0 0 0.45
Vo1 iout1 0 1.2
Vo2 iout2 0 0.9
Vo3 iout3 0 0.9
Vo4 iout4 0 0.9
Vo5 iout5 0 0.9
Vo6 iout6 0 0.9
Vo7 iout7 0 0.9
Vor ioutr 0 0.9

* Copy the core current
* Hold the copy's Vsd at 0.9 V, as a cascoded mirror in another block would, so that only the reference moves it.
XMcopy copy vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vcopy vdda copy 0.9

* Load vbp with the gates of the other blocks
Cload_vbp vbp vdda 2p

.include benches/lib/ab_code.spice

.control
save v(vdda) i(Vcopy) i(Vidac) i(Vo0) i(Vo1) i(Vsupply)
set wr_singlescale
set wr_vecnames

* Run each held code
foreach code 0 32 63
  echo "running code $code"
  alterparam code = $code
  reset
  tran 50n 80u

  * Sample at 1.6 V and at 2.0 V
  meas tran iref_low find i(Vcopy) at=30u
  meas tran iref_high find i(Vcopy) at=80u
  meas tran idac_low find i(Vidac) at=30u
  meas tran idac_high find i(Vidac) at=80u
  meas tran iout_low_low find i(Vo0) at=30u
  meas tran iout_low_high find i(Vo0) at=80u
  meas tran iout_high_low find i(Vo1) at=30u
  meas tran iout_high_high find i(Vo1) at=80u

  let iref_ua = -iref_low * 1e6
  let idac_ua = idac_low * 1e6
  let iref_shift = 100 * (iref_high - iref_low) / iref_low
  let idac_shift = 100 * (idac_high - idac_low) / idac_low
  let iout_low_shift = 100 * (iout_low_high - iout_low_low) / iout_low_low
  let iout_high_shift = 100 * (iout_high_high - iout_high_low) / iout_high_low
  echo "code = $code"
  echo "iref_ua = $&iref_ua"
  echo "idac_ua = $&idac_ua"
  echo "iref_shift_pct = $&iref_shift"
  echo "idac_shift_pct = $&idac_shift"
  echo "iout_low_shift_pct = $&iout_low_shift"
  echo "iout_high_shift_pct = $&iout_high_shift"

  * Keep the ramp for the datasheet
  wrdata supply_code{$code}.txt v(vdda) i(Vo0) i(Vo1)
end
.endc
.end
