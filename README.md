# ARKOSE-BIAS

ARKOSE-BIAS is a self-calibrating constant-gm bias generator in SKY130 for an eight-channel
wearable neural-recording chip. It sinks eight currents of about 2.4 uA from the tail-bias diodes
of eight PMOS-input OTA channels. At start-up a 6-bit SAR trims them, over an integrating gm
comparator, so that a replica of the channel input pair has a transconductance of f x C: the
10 MHz clock times an on-chip 1.2 pF switched capacitor, 12 uS. Each channel's unity-gain
frequency into its 5 pF load then stays near 380 kHz across process, supply and temperature.

The IP runs from 1.6 to 2.0 V over -20 to 85 C. Every analog block is a hand-written transistor
netlist of the kit's devices, and the SAR is synthesisable SystemVerilog that runs inside
ngspice through d_cosim and Verilator.

```
 en ───►┌──────────────┐ vbp ┌─────────────┐ idac ┌─────────────────┐
        │ ab_reference ├────►│ ab_trim_dac ├─────►│ ab_mirror_array ├──► iout0 .. iout7
        └──┬───────────┘     └──────▲──────┘      └───────┬─────────┘    (channel tail diodes)
     ref_ok│               trim, lock│                ioutr│
           │  ┌─────────┐ vtp, vtn   │           ┌─────────▼───┐
           │  │ ab_step ├─────┐      │           │ ab_replica  │ held gates vinp, vinn
           │  └─────────┘     ▼      │           └──────┬──────┘
           │        ┌────────────────┐ phi1s            │ rout
           │        │ ab_sc_resistor ├──────────────────┤
           │        └───────▲────────┘ phi2 packets ┌───▼───────────┐ vout ┌──────────┐
           │                │                       │ ab_integrator ├─────►│ ab_latch │
 clk ─────►┌────────────────┴───┐                   └───────────────┘      └────┬─────┘
           │ ab_clockgen        │ phases, retimed rst, flip, dump, strobe    dec │
           └──────┬─────────────┘                                              │
           clk_int│                                                            │
 en, ref_ok ─►┌───▼────────────────────────────────────────────────────────────▼─┐
              │ ab_sar (SystemVerilog): reset, sequencer, SAR, lock, cal_en      ├──► trim0 .. trim5, lock
              └──────────────────────────────────────────────────────────────────┘
```

## Results

RESULTS_TABLE

## Running it

You need the machine's EDA tools on PATH (ngspice with d_cosim, Verilator, the SKY130 kit under
`$PDK_ROOT`) and the sign-off command `signoff`, which the project uses as its judge and does
not contain. The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the main job, the start-up bench at the typical corner, which prints the lock time after
each supply ramp and the lock code:

```
make bench-startup
```

Run the tests that CI runs:

```
make test
```

Every bench has its own target (`make bench-trim CORNER=ss_cold`), and `make signoff` runs the
whole sign-off. CI runs `.ci/run`, which builds the logic from source, runs the tests and then
`signoff run` on each configuration in `signoff/`.

CPU_TIMES

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, the top level `arkose_bias.spice` and the co-simulated logic `ab_logic.spice` |
| rtl/ | the SAR and its d_cosim wrapper, and the make fragment that verilates them |
| benches/ | ngspice decks, the trim command bench and its measurements, bench-only circuits in `lib/` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, with their inputs in `cases/` |
| doc/ | design notes and the design review's findings |
