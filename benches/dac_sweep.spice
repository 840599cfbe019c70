* ARKOSE-BIAS trim DAC sweep into the array

* Supply and blocks
Vsupply vdda 0 {vdd}
Xref vdda 0 vdda vbp ref_ok ab_reference
Xdac vdda 0 vbp t0 t1 t2 t3 t4 t5 lock idac_dac ab_trim_dac
Vidac idac_dac idac 0
Xarr vdda 0 vbp idac o0 o1 o2 o3 o4 o5 o6 o7 orr ab_mirror_array

* Trim bits
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vlock lock 0 0

* Output loads at a channel diode level
Vo0 o0 0 0.9
Vo1 o1 0 0.9
Vo2 o2 0 0.9
Vo3 o3 0 0.9
Vo4 o4 0 0.9
Vo5 o5 0 0.9
Vo6 o6 0 0.9
Vo7 o7 0 0.9
Vor orr 0 0.9

.control
* Read the supply level
op
let supply_v = v(vdda)
set supply = "$&supply_v"

* Step through the codes
foreach code 0 27 31 32 63
  set bit = 0
  foreach bit 0 1 2 3 4 5
    let level = (floor($code / 2^$bit) - 2*floor($code / 2^($bit + 1))) * $supply
    alter Vt$bit dc = level
  end
  op
  let idac_ua = i(Vidac)*1e6
  let iout0_ua = -i(Vo0)*1e6
  let iout1_ua = -i(Vo1)*1e6
  let idd_ua = -i(Vsupply)*1e6
  echo "code = $code"
  echo "idac_ua = $&idac_ua"
  echo "iout0_ua = $&iout0_ua"
  echo "iout1_ua = $&iout1_ua"
  echo "idd_ua = $&idd_ua"
  set idac_$code = "$&idac_ua"
  if $code = 32
    let mismatch = 200 * (iout0_ua - iout1_ua) / (iout0_ua + iout1_ua)
    echo "iout_mismatch_pct = $&mismatch"
  end
end

* Step size and the 31 to 32 carry
let lsb = ($idac_63 - $idac_0) / 63
let dnl = ($idac_32 - $idac_31) / lsb - 1
echo "lsb_ua = $&lsb"
echo "dnl_carry_lsb = $&dnl"

* Turn on the half unit at code 27
foreach bit 0 1 2 3 4 5
  let level = (floor(27 / 2^$bit) - 2*floor(27 / 2^($bit + 1))) * $supply
  alter Vt$bit dc = level
end
alter Vlock dc = $supply
op
let idac_lock_ua = i(Vidac)*1e6
let iout0_lock_ua = -i(Vo0)*1e6
echo "idac_lock_ua = $&idac_lock_ua"
echo "iout0_lock_ua = $&iout0_lock_ua"

* Step through every code for the datasheet, half unit off
alter Vlock dc = 0
set code = 0
repeat 64
  foreach bit 0 1 2 3 4 5
    let level = (floor($code / 2^$bit) - 2*floor($code / 2^($bit + 1))) * $supply
    alter Vt$bit dc = level
  end
  op
  let transfer_ua = -i(Vo0)*1e6
  echo "transfer_code = $code"
  echo "transfer_ua = $&transfer_ua"
  let next_code = $code + 1
  set code = "$&next_code"
end
.endc
.end
