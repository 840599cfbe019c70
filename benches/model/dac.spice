ARKOSE-BIAS model characterisation, trim DAC

* Set the held levels of the outputs and of the replica's output, which the model bench replaces
.param output_v = 1.0
.param rout_v = 0.65
.csparam supply = {vdd}

Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Xref vdda 0 en vbp ref_ok ab_reference

* DAC into the array, the replica's diode on its output
Xdac vdda 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 lock idac_dac ab_trim_dac
Vidac idac_dac idac 0
Xarr vdda 0 vbp idac outputs outputs outputs outputs outputs outputs outputs outputs ioutr_array ab_mirror_array
Voutputs outputs 0 {output_v}
Vtail ioutr ioutr_array 0
Xrep vdda 0 vbp ioutr vinp vinn rout swap ab_replica
Vinp vinp 0 0.4
Vinn vinn 0 0.4
Vrout rout 0 {rout_v}
Vswap swap 0 0

* Code and half unit
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0
Vlock lock 0 0

.control
set supply = "$&supply"

* Step through every code, half unit off and then on
foreach half 0 1
  let lock_level = $half * $supply
  alter vlock dc = lock_level
  set code = 0
  repeat 64
    foreach bit 0 1 2 3 4 5
      let level = (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))) * $supply
      alter vtrim$bit dc = level
    end
    op
    let idac = i(vidac)
    let tail = i(vtail)
    echo "dac_point $code $half $&idac $&tail"
    let next_code = $code + 1
    set code = "$&next_code"
  end
end
.endc
.end
