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

Every figure below comes from a schematic simulation of the transistor netlists, with the SAR
co-simulated, run by `signoff sim signoff/arkose_bias.toml BENCH --corner CORNER` (the bench is
named in the table). Mismatch figures use signoff's fixed seeds at tt. No figure comes from an
extracted layout or from the model yet, since neither exists.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| gm after trim, error from f x C of the capacitor's own value | within 8% | +2.50% (code 30) | +4.52% (code 29) | +0.43% (code 24) | trim |
| gm after trim, 10 mismatch samples | within 8% | +0.48 to +6.15% | | | trim |
| gm after trim (stretch) | within 4% | met | missed, +4.52% | met | trim |
| gm before trim, code 32 (reported only) | none | +4.80% | +8.52% | +12.60% | trim |
| Channel unity-gain frequency after trim | 334.4 to 425.6 kHz | 403.3 kHz | 418.7 kHz | 383.6 kHz | trim |
| Channel unity-gain frequency, 10 mismatch samples | 334.4 to 425.6 kHz | missed, 358.8 to 462.3 kHz | | | trim |
| Lock after each 10 us ramp, from the ramp's start | 30 us or less | 24.1 us (code 30) | 26.1 us (code 29) | 22.9 us (code 24) | startup |
| Least output current 1 us after each lock | 1.2 uA or more | 2.61 uA | 2.64 uA | 2.59 uA | startup |
| vdda current after lock, outputs and logic excluded | 40 uA or less at tt | 19.97 uA | 18.25 uA | 24.54 uA | startup |
| Reference core current 10 us after each ramp | 1.0 uA or more | 2.02 uA | 1.60 uA | 2.63 uA | ref_startup |
| Output shift, vdda 1.6 to 2.0 V, code 0, 32, 63, output at 0.45 and 1.2 V | under 2% | 0.196% | 0.187% | 0.232% | supply |
| Output mismatch sigma, code 32, 30 samples | 2% or less | 1.11% | | | match |
| Integrator loop phase margin, worse state | 60 deg or more | 65.9 deg | 62.8 deg | 62.4 deg | integrator_loop |
| Output ripple per volt of 100 kHz supply ripple (stretch) | under 1%/V | missed, 198%/V | missed, 316%/V | missed, 116%/V | ripple |

The trim and startup figures come from the `signoff run` of CI at the commit that added the
unity-feedback bias of the bench channels, and the other figures from `signoff sim` runs of the
same circuits. Both searches of the startup bench end on the code that the trim bench finds at
the same corner. The rows of the model, the logic bench, the reset test, the OpenROAD flow
and the array's area have no bench yet and stand in `signoff/pending`.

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

## Run time

The benches cap ngspice's time step at 0.5 ns, because longer steps let the kit flip-flops and
the latch resolve wrongly (see the design notes). One typical trim run, the search from a settled
supply plus the held-code measurements, takes about 16 CPU-minutes, and one startup run with its
two searches about 40 CPU-minutes, against the 3 and 6 of the plan. The whole of CI took 56
minutes on 8 cores, of which 53 were `signoff run`, about 330 CPU-minutes in all. On a 2-core
machine it would take about 165 minutes, over the 120-minute bound, so the run time is an open
item of the next design step.

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, the top level `arkose_bias.spice` and the co-simulated logic `ab_logic.spice` |
| rtl/ | the SAR and its d_cosim wrapper, and the make fragment that verilates them |
| benches/ | ngspice decks, the trim command bench and its measurements, bench-only circuits in `lib/` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, with their inputs in `cases/` |
| doc/ | design notes and the design review's findings |
