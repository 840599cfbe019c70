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

Every transistor figure below comes from a simulation of the transistor netlists with the SAR
co-simulated. The distribution array is simulated from its extracted layout (capacitance only)
and every other block from its schematic, which carries estimated wire loads. Mismatch figures
use signoff's fixed seeds at tt. The figures are those of the `signoff run` of CI on a clean
clone at commit 63849c8. Every row of the specification is met where it was measured, but the
loop of tt mismatch sample 4 aborts in ngspice at its first clock edge, so the two sample rows
hold nine of their ten values and stand in `signoff/pending` with the other open items. The
datasheet gives the same run's figures in more detail.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| gm after trim, error from f x C of the capacitor's own value | within 8% | +3.07% (code 28) | +3.93% (code 25) | +0.19% (code 23) | trim |
| gm after trim, 10 mismatch samples | within 8% | +1.70 to +4.74% (9 of 10, sample 4 aborts) | | | trim |
| gm after trim (stretch) | within 4% | met | met | met | trim |
| gm before trim, code 32 (reported only) | none | +8.79% | +15.45% | +14.30% | trim |
| Channel unity-gain frequency after trim | 334.4 to 425.6 kHz | 392.5 kHz | 397.2 kHz | 375.5 kHz | trim |
| Channel unity-gain frequency, 10 mismatch samples | 334.4 to 425.6 kHz | 378.9 to 410.7 kHz (9 of 10) | | | trim |
| Lock after each 10 us ramp, from the ramp's start | 30 us or less | 21.0 us (codes 28, 29) | 23.1 us (codes 25, 25) | 19.8 us (codes 24, 24) | startup |
| Least output current, mean from 1 to 2 us after each lock | 1.2 uA or more | 2.50 uA | 2.40 uA | 2.61 uA | startup |
| vdda current after lock, outputs and logic excluded | 40 uA or less at tt | 22.6 uA | 20.0 uA | 27.9 uA | startup |
| Reference core current 10 us after each ramp | 1.0 uA or more | 2.02 uA | 1.60 uA | 2.63 uA | ref_startup |
| Output shift, vdda 1.6 to 2.0 V, code 0, 32, 63, output at 0.45 and 1.2 V | under 2% | 0.193% | 0.182% | 0.230% | supply |
| Output mismatch sigma, code 32, 30 samples | 2% or less | 1.21% | | | match |
| Integrator loop phase margin, worst of four states | 60 deg or more | 69.7 deg | 71.8 deg | 65.4 deg | integrator_loop |
| Output ripple per volt of 100 kHz supply ripple (stretch) | under 1%/V | 0.39%/V | 0.52%/V | 0.44%/V | ripple |
| Model's trim code against the transistor loop's (model and schematic) | 1 LSB or less | 0 (28, 28) | 0 (25, 25) | 0 (23, 23) | model |

The specification bounds the supply current at tt alone, so its values at ss_cold and ff_hot
are printed by the same run's startup bench but held to no limit. The logic rows run once, at
no analog corner:

| Row | Limit | Value | Bench |
|---|---|---|---|
| Failed checks of the logic bench around the model | 0 | 0 | logic |
| Checks made by the logic bench | 64 or more | 269 | logic |
| Unknown outputs after reset and after a loss of ref_ok, Icarus | 0 | 0 | reset |
| Violations after detailed routing, OpenROAD flow on sky130hd | 0 | 0 | flow |
| Worst setup or hold slack, slow corner (ss, -40 C, 1.60 V), 5% derate | 0 ns or more | +1.703 ns | flow |
| Worst setup or hold slack, fast corner (ff, -40 C, 1.95 V), 5% derate | 0 ns or more | +0.245 ns | flow |

The array's own configuration (`signoff/ab_mirror_array.toml`) checks the drawn array alone.
Its DRC is clean in the kit's KLayout deck and in Magic, its LVS matches, and with 4.2 uA in an
output at 0.45 V stays within 0.17% (tt), 0.12% (ss_cold) and 0.29% (ff_hot) of its current at
1.2 V on the extracted netlist, against 1%. It measures 2,387 um2.

Five faults are planted in `tests/faults/`, each a patch that signoff applies to a copy. Four
belong to this configuration: the reference without its cascodes, aimed at supply_shift; the
lock flop left out of the SAR's reset, aimed at the reset test; bit 4 of the trim DAC built with
fifteen units instead of sixteen, aimed at the DAC's own sweep and the project's row dac_dnl
(every step within half an LSB); and the decision latch's inputs swapped at the top level,
aimed at the typical trim run's row function_tt. The fifth, the drawn array's left dummy gate
landing on idac, belongs to the array's configuration and its LVS. In the CI run at commit 63849c8 all four of this configuration were caught, in 807 s of
the run, and the array's by its own configuration.

Runs kept outside CI are make targets that write their record, with the commit that made it,
under `benches/records/`. The targets refuse a tree with local changes. Records older than the
comparison's rework of commits 743f42d to d89205d were made on earlier designs, some with local
changes, as their first line says, and stand in the pending list until they are made again.

| Run | Target | Result |
|---|---|---|
| Trim loop at the corners and seven crossings (ss at -20 C with 1.6 and 2.0 V, ff at 85 C with 1.6 and 2.0 V and with the passives high, res and cap high and low against tt), with the packet charge against C x Vs and the channels' input common-mode range | `make crossings-trim`, commit d89205d | locks at every one, codes 17 to 58, gm +0.19 to +4.45%, packet charge 0.980 to 1.024 of C x Vs, unity-gain frequency 375.5 to 399.2 kHz; every channel holds 380 kHz within 12% for an input common mode from 0.35 to 0.80 V at all eight |
| gm budget decks at tt and ss_cold: virtual-ground lag, replica mirror lag, compression, plate A, the vg capacitor at the chop reversals, the replica's and the latch's window charge, and the calibration core's balance | `make budget` | the record at commit ba21c3d holds the replica decks alone; the design notes give every term from the budget's own runs |
| Windows after cal_en with the first trial held for eight periods, tt and ss_cold | `make settling`, commit 74dea73 | the window two periods after cal_en reads within 1.6 mV (tt) and 2.2 mV (ss_cold) of the settled windows, so the SAR waits two periods |
| The ten tt samples' draws trimmed at ss_cold and ff_hot | `make samples-corners` | not yet run |
| Each block's shortest bench at the corners and crossings | `make crossings`, commit c8efd16 with local changes | every row met on that earlier design |
| Clock generator at 36 combinations of process, passives, supply and temperature | `make clockgen-corners` | phases in order at all 36, smallest gap 1.66 ns, on the generator before phase 2 waited for phase 1s's driver |
| Typical trim loop at half the time step (1.25 ns) | `make half-step`, commit c8efd16 with local changes | the same six decisions, code 28 and gm +3.08% as at 2.5 ns, on that earlier design |
| en pulsed low for 2 us during a search and after lock, tt, and a 60 us supply ramp at ff_hot | `make recorded-runs`, commit 21349dd with local changes | lock 15.2 us after each return of en, code 28 both times; on the 60 us ramp ref_ok at 1.28 V and lock 53.0 us after the ramp's start, code 24 |
| Start from seeded random SAR states (seeds 1 and 2), tt | `make random-start`, commit e6171d3 with local changes | both clear at the first clock edge and lock on codes 29 and 28 against trim's 28 |

The model bench also prints start-up over 100 us and 1 ms ramps and over ramps that stall near
ref_ok's threshold, and the DAC's linearity, at each corner. The datasheet lists them.

## Running it

You need the machine's EDA tools on PATH (ngspice with d_cosim, Verilator, Magic, netgen,
KLayout, Icarus Verilog, Yosys and OpenROAD, the SKY130 kit under `$PDK_ROOT` and the OpenROAD
flow under `$FLOW_HOME`) and the sign-off command `signoff`, which the project uses as its judge and does
not contain. The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the main job, the start-up bench at the typical corner, which prints the lock time after
each supply ramp and the lock code:

```
make bench-startup
```

Run the tests that CI runs. The target sets up its own Python environment with pytest under
`build/venv` the first time, so a fresh clone needs nothing more:

```
make test
```

Every bench has its own target (`make bench-trim CORNER=ss_cold`), and `make signoff` runs the
whole sign-off. `make layout` draws the array into `build/layout/`. CI runs `.ci/run`, which
builds the logic and the layout from source, runs the tests and then `signoff run` on each
configuration in `signoff/`.

The model and the logic have targets of their own:

| Target | What it runs |
|---|---|
| `make bench-model CORNER=tt` | characterises the blocks at one corner, runs the real-number model and the transistor loop from the same settled supply, and prints the code error and the long-ramp and linearity records |
| `make bench-logic` | the self-checking Icarus bench around the model, a search just above and just below every code boundary and en and ref_ok falling during a search and after lock |
| `make reset` | the SAR's reset test in Icarus, which counts unknown outputs after reset and after a loss of ref_ok |
| `make flow` | places and routes the SAR in the kit's OpenROAD flow on sky130hd and times it at the slow and fast corners, in `build/flow` |
| `make datasheet-plots PLOT_RUN=DIR PLOT_RUN_NAME=TEXT` | redraws the datasheet's plots from a whole sign-off run |

## Run time

The loop benches run ngspice with `set xtrtol=3` and a 2.5 ns cap on the time step. The first
cut needed a 0.5 ns cap with trtol at 1, because races in the retiming let kit flops and the
latch resolve wrongly at longer steps. With the races out of the sequence, a trim run at tt at
half the step gave the same decisions, code and gm (make half-step, on an earlier design).

The specification aims CI at 30 minutes on 8 cores, and a 2-core machine cuts CI off at 120
minutes, so its whole CPU time should stay under about 150 CPU-minutes. This landing cut the
loops in four ways. The SAR waits two bit periods after cal_en instead of three, as the
settling bench shows, so each search ends 1.6 us sooner. The trim loop pauses when lock rises
and runs only 2 us more, where it ran to a fixed 18.5 us. The startup bench drops its supply at
28 us and keeps it off for 10 us, and ends at 67 us instead of 84. The two planted circuit
faults that reran the model bench at three corners are aimed at the shortest benches that catch
them, the swapped latch at the typical trim run and a short DAC bit at the DAC's own sweep. Two
additions cost time. The held deck of each trim run now sweeps the channels' input common mode
over 25 levels, about a minute of the run, and the faster integrator adds devices to every loop.

| Run | Before, CI at commit f596d75 | Now, CI at commit 63849c8 | Target |
|---|---|---|---|
| One trim run at tt, loop transient | 8.0 CPU-minutes (at cfcd6b4); 27,103 accepted points at 743f42d | 16.1 CPU-minutes, 24,590 accepted points | 6 CPU-minutes |
| One startup run at tt | 20.1 CPU-minutes (at cfcd6b4) | 40.6 CPU-minutes, 71,030 accepted points | 15 CPU-minutes |
| Whole CI on 8 cores, empty HOME | 46 minutes, 240 CPU-minutes | 73.7 minutes, 430 CPU-minutes | 30 minutes, 150 CPU-minutes |

The CPU-minutes of the two columns do not compare directly. This machine ran slower per
accepted time point on the day of the new run: the typical trim loop took 39 ms per accepted
point in CI here, where the run at cfcd6b4 took about 17 ms. The accepted points do compare, and
the typical loop's fell by 9%, from 27,103 (commit 743f42d, run alone) to 24,590. The loops'
transients in CI took 199 CPU-minutes for the thirteen trim runs and about 38 for each startup
run (37.5 to 40.6), so the whole CPU time stays far over the 150 CPU-minute aim on this machine, and the three
run-time figures stand in the pending list with the best figures above. The lever left is the
cost of each time point: the clock generator's delay line and the co-simulated logic are
evaluated at every step, searching or not.

The guards on the loop benches (`minutes` in signoff/arkose_bias.toml) are 120 minutes for the
startup, model and other whole-loop recorded runs and 90 for trim and random_start. A guard
only stops a hung run; the run times themselves stand in the pending list.

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, the top level `arkose_bias.spice` and the co-simulated logic `ab_logic.spice` |
| rtl/ | the SAR and its d_cosim wrapper, and the make fragment that verilates them |
| model/ | the real-number SystemVerilog model of the reference, the trim DAC, the replica and the comparison, which drives the SAR unchanged |
| flow/ | the OpenROAD flow's configuration and constraints for the SAR, and the script that runs it |
| benches/ | ngspice decks, the trim command bench and its measurements, bench-only circuits in `lib/`, the crossing corners and the records of the runs kept outside CI |
| layout/ | the Magic script that draws the distribution array, its make fragment and the plot of the layout |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, with their inputs in `cases/`, and the planted faults in `faults/` |
| doc/ | the datasheet and its plots with their generator, the model's guide, design notes, the design review's findings and the picture of the array's layout |
