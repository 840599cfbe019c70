* ARKOSE-BIAS reference start-up, two 10 us ramps

* Supply, two ramps with 20 us at 0 V between
Vsupply supply 0 PWL(0 0 10u {vdd} 20u {vdd} 20.1u 0 40.1u 0 50.1u {vdd} 61u {vdd})
Rsupply supply vdda 10

* Reference, enabled from its own supply
Xref vdda 0 vdda vbp ref_ok ab_reference

* Load vbp with the gates of the blocks that copy it
Cload_vbp vbp vdda 3p

* Copy the core current
XMcopy copy vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vcopy copy 0 0

* Load ref_ok with a logic input
Cload_ok ref_ok 0 5f

.control
save v(vdda) v(vbp) v(ref_ok) i(Vcopy) i(Vsupply) @m.xref.xmst.msky130_fd_pr__nfet_01v8[id]
tran 20n 61u

* Sample 10 us after each ramp
let iref = i(Vcopy)*1e6
let leak = @m.xref.xmst.msky130_fd_pr__nfet_01v8[id]*1e12
let idd = -i(Vsupply)*1e6
meas tran iref_first find iref at=20u
meas tran ok_first find v(ref_ok) at=20u
meas tran leak_first find leak at=20u
meas tran idd_first find idd at=20u
meas tran iref_second find iref at=60.1u
meas tran ok_second find v(ref_ok) at=60.1u
meas tran leak_second find leak at=60.1u

echo "iref_ua = $&iref_first"
echo "ref_ok_v = $&ok_first"
echo "startup_leak_pa = $&leak_first"
echo "iref_ua = $&iref_second"
echo "ref_ok_v = $&ok_second"
echo "startup_leak_pa = $&leak_second"
echo "idd_ua = $&idd_first"
.endc
.end
