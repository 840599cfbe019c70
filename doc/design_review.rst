Design review findings
======================

The plan of ARKOSE-BIAS was reviewed before design work began, by readers who had only the
specification and the plan. Each finding below names the failing case that was worked through,
its severity, the fix that the plan now carries, and the test or run that covers it. The last
column says whether that test exists in the project today. Every test named here exists.
Where a target is still missed, the miss stands in signoff/pending with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Source followers of 4.5 kOhm or more charge the 1.2 pF switched capacitor 2 to 12% short
       within phi1 at tt, and standard transmission gates are off at ss, -20 C, 1.6 V
     - Serious
     - No followers. The replica's gates sample the capacitor's own voltage in phi1s, so
       incomplete charging is common to both sides. Taps at 0.4 V with lvt switches
     - trim prints the charge per packet against C x Vs held by the replica; gm_trimmed
     - trim exists; the crossing runs are a make target with their record
   * - 2
     - With one chop per window, offsets overrun the integrator (130 mV sigma after six packets,
       16% of samples clip at ss cold)
     - Serious
     - Four-segment chop (+ - - +) with Cint flipped at each boundary, OTA gain of 60 dB or more,
       output swing of 0.45 V either side of vref at ss cold
     - gm_trimmed_mismatch and ugf_trimmed_mismatch (10 samples); trim prints the largest
       excursion of vout
     - exists
   * - 3
     - gm referred to a fixed 12 uS fails both cap corners (+11.5%, -11%) even with a perfect loop
     - Serious
     - trim divides gm by f times the capacitance of the switched capacitor's own device at the
       corner
     - gm_trimmed at ss_cold and ff_hot
     - exists
   * - 4
     - A sign-only SAR truncates by up to 1 LSB, and a chopped string loads the replica and the
       capacitor differently
     - Moderate
     - Half-LSB rounding unit, sampled step, restated budget
     - gm_trimmed_stretch; model_agreement
     - exists
   * - 5
     - DAC centred on code 32 runs out at ss_cold (code 55 to 57 needed)
     - Moderate
     - Base of 0.33 I0, LSB of 2.5% of I0, typical lock near code 27
     - trim prints the lock code at every corner
     - exists; the crossing runs are a make target with their record
   * - 6
     - A 60 us ramp at ff_hot decides the MSB at 1.22 V with the replica out of saturation
     - Serious
     - ref_ok needs the output headroom as well as the core current
     - Recorded 60 us ramp at ff_hot against the trim code; the model's long ramps
     - exists; the 60 us ramp is a make target with its record, and the model bench prints the
       long ramps at every corner
   * - 7
     - No power-on reset: a second supply ramp keeps the old lock with no search
     - Serious
     - SAR reset while en or ref_ok is low, released through a synchroniser
     - startup (lock after both ramps); en pulsed low; random start state
     - startup exists; the en pulse and random start runs are make targets with their
       records
   * - 8
     - No row fails an output in triode at 0.45 V, since vdda crosses no Vds of the output stack
     - Serious
     - The array's own analog configuration holds the output at 0.45 V within 1% of that at
       1.2 V with 4.2 uA in
     - The array's analog configuration
     - exists
   * - 9
     - The DAC runs out at a crossing (passives high at 85 C needs code 57)
     - Moderate
     - As in 5, with rounding
     - Crossing runs of each block's shortest bench
     - exists, as make targets with their records
   * - 10
     - phi1 switches have no headroom at ss cold with the plates near 1.1 V
     - Moderate
     - No followers, plates near 0.4 V in phi1, lvt switches of 1 kOhm or less
     - Charge per packet printed by trim
     - exists at the three corners
   * - 11
     - Same cause as 1, from the budget side (9% short at tt)
     - Serious
     - As in 1
     - As in 1
     - As in 1
   * - 12
     - The virtual ground is 1.8% short of settled within phi2
     - Moderate
     - gm of 160 uS or more at the slowest corner, lvt phi2 switches, low-impedance vref,
       reset released at a phi1s
     - integrator_stability; charge per packet printed by trim
     - exists
   * - 13
     - Quantisation and offset budgets 2 to 3 times low, UGF sum of 11.2% against 12%
     - Moderate
     - Rounding, re-centred DAC, tail devices of 40 um2 or more, restated budget
     - ugf_trimmed and ugf_trimmed_mismatch
     - exists
   * - 14
     - 19 whole-loop runs of 30 us put CI at 80 to over 100 CPU-minutes
     - Moderate
     - trim starts from a settled supply and stops 0.5 us after lock; only startup ramps
     - CI's own run time, recorded in the README
     - exists
   * - 15
     - Supply current reads 41 uA if the channels draw their tails from vdda
     - Moderate
     - The bench channels have their own supply
     - supply_current
     - exists
   * - 16
     - A half-LSB unit that is on during the search rounds the wrong way (0.5 to 1.5 LSB low)
     - Serious
     - The unit is off during the search and on at lock
     - model_agreement; a logic bench case just above and just below a code
     - exists
   * - 17
     - After the last phi1s the held gates keep driving the virtual ground (2.1% for a strobe
       25 ns late)
     - Serious
     - At that phi1s the replica output is steered to a dump near vref until reset
     - gm_trimmed; trim prints how far vout moves after the window's end
     - exists
   * - 18
     - The replica takes each step while the plates are still charging (0.5 to 1.4% short)
     - Serious
     - phi1 opens before phi1s. Reset release, flips and the window's end sit on phi1s rising
       edges
     - Charge per packet printed by trim
     - exists
   * - 19
     - ref_ok at a fixed 1.45 V trips below the supply that the array needs on slow ramps
     - Moderate
     - ref_ok detects vdda less a copy of the tail-bias diode above 0.45 V
     - The model's long ramps; the recorded 60 us ramp
     - exists; the 60 us ramp is a make target with its record, and the model bench prints the
       long ramps at every corner
   * - 20
     - vref sinks C x Vs each period in one sign, and the phi1s switch injects charge (0.3% each)
     - Moderate
     - vref of 250 uS or more, cascoded replica output, half-size dummies on the phi1s switches
     - gm_trimmed_stretch
     - exists

Review of the first whole circuit
---------------------------------

The first whole circuit was read again in the same way, every cell netlist and bench with
short runs of single blocks, and later by running the whole loop in CI. The findings below
follow the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 21
     - A trim mismatch sample read its channels on a chip that the search never trimmed, since
       the held deck listed its devices in another order
     - Serious
     - The held deck lists the top level and the channels in the search deck's order, and the
       bench refuses a sample whose sentinel nodes differ by more than 0.2 mV
     - trim's sentinel_mv; gm_trimmed_mismatch and ugf_trimmed_mismatch read again
     - exists
   * - 22
     - The replica's W = 1, L = 1 mirror gave about 5.8% sigma of gm that the chop does not
       cancel, and it was not the channel's load
     - Serious
     - The replica is the channel's copy, device for device, with the mirror swapped once a
       window
     - ugf_trimmed and ugf_trimmed_mismatch; the replica_held bench, which compares the replica
       with the channels in both swap states over mismatch samples
     - exists
   * - 23
     - The ripple bench read 194%/V with no ripple, from the ringing of a uic start
     - Serious (bench)
     - Start from the operating point, fit the 100 kHz tone over two whole periods, and run a
       case with no ripple that must read under 0.05%/V
     - ripple_stretch, with the bench's own case with no ripple
     - exists
   * - 24
     - The supply path at 100 kHz gives 3.6%/V at tt, through vbp's wiring capacitance to vss
     - Moderate (stretch row)
     - vbp's wiring lands on a vdda-tied shield, and an 80 fF MIM capacitor from vdda into the reference core's degeneration node cancels the rest
     - ripple_stretch
     - exists, with the .ac bench ripple_ac beside it
   * - 25
     - startup read each output at one instant of a uic transient
     - Moderate
     - Read each output as its mean from 1 us to 2 us after each lock
     - startup_reference
     - exists
   * - 26
     - A runt pulse from the clock gate reached the start flop at lock
     - Serious
     - The kit's latch-based clock gate (dlclkp) on clk_int
     - A trim run at half the time step with the same decisions
     - exists, as a make target (half-step) with its record
   * - 27
     - The start flop was cleared by the end of its own delay line, a 3.8 ns pulse
     - Moderate
     - A toggle flop and a set-reset copy taken at the last stage run the delay line, with no reset pulse
     - As 26
     - exists, as a make target (half-step) with its record
   * - 28
     - Reset release, flips and the dump were retimed on the edge that opens phi1s
     - Serious
     - Reset release, the dump and the run request retimed in the gap after phi1, the flips and the swap at the opening of raw phi1s
     - As 26, and the packet charge that trim prints
     - exists, as a make target (half-step) with its record
   * - 29
     - The run flop was clocked by the edge that ends phi1
     - Moderate
     - The run request retimed in the gap with reset and dump
     - As 26
     - exists, as a make target (half-step) with its record
   * - 30
     - The latch cut its own preamplifier on its first output to cross
     - Moderate
     - The preamplifier follows cal_en
     - The latch bench with 1 mV of input in both signs
     - exists, as a make target
   * - 31
     - A trim run cost about 16 CPU-minutes and a startup run about 40
     - Serious (schedule)
     - Races removed, then the step cap raised from 0.5 ns to 2.5 ns with xtrtol 3, and three
       settling periods in place of four. Looser time-step control and the KLU solver broke the
       search
     - CPU time of the typical trim and startup runs and of CI, in the README, with three
       recorded attempts in the design notes
     - exists; both runs are still over the plan's 6 and 15 CPU-minutes, and stand in the
       pending list
   * - 32
     - m=4 on the step's search source shared one mismatch draw among four devices
     - Minor
     - Four instances
     - Read of the netlist
     - exists
   * - 33
     - A mirror swap at every chop would add the mirror's offset to gm, 7.2% at one sigma
     - Serious
     - One swap a window, at the phi1s of clock 9, and back in reset
     - gm_trimmed_mismatch on one chip per sample; trim prints the gm difference between the
       swap states
     - exists
   * - 34
     - Flips in the gap before phi1s count 2 to 3 ns of replica current with the wrong sign
     - Serious
     - Flips and the mirror swap at the opening of phi1s, reset release and the dump in the gap
     - The packet charge that trim prints; gm_trimmed
     - exists
   * - 35
     - The mirror's lag at each chop reversal loses about 1.2% of gm in one sign
     - Moderate
     - Budgeted, and shown by the packet charge
     - The packet charge that trim prints
     - exists at the three corners, and at the crossings through a make target
   * - 36
     - With W = 40, L = 1 tail devices near threshold the replica-to-channel line of the UGF
       budget is 8.2%, and the sum 13.3%
     - Serious
     - Tail-bias diode and tail of W = 160, L = 4 in the replica and the bench channel
     - ugf_trimmed_mismatch
     - exists
   * - 37
     - Turning the calibration blocks on kicked vbp by 77 to 80 mV, and at ss, -20 C from
       1.8 V up ref_ok fell and reset the search
     - Serious
     - Nothing switches on vbp: the step and the integrator copy it through a steered copy into
       local diodes. The trim bench starts with en rising on a settled supply
     - cal_enable bench of vbp and ref_ok across cal_en's edges; trim at every corner; the
       crossing runs of trim
     - cal_enable and trim exist; the crossing runs are a make target
   * - 38
     - CI passed only on a fast enough machine, with startup runs near their time-out
     - Serious
     - As 31
     - CI's time on 8 cores and each bench's longest run, in the README
     - exists
   * - 39
     - The comparator balanced 2 to 6% above f x C, always high and most when cold, from the
       replica mirror's lag, the virtual-ground lag, compression and plate A's parasitic
     - Serious
     - Buffered replica mirror (lag 1.38% to 0.56% at tt), faster integrator OTA (vg lag 0.86%
       to 0.23% at tt), phase 2 held off while phase 1s is on; compression and plate A kept as
       budgeted one-sign terms
     - gm_trimmed at the three corners; make crossings-trim; make budget (vg_lag, mirror_lag,
       compression, plate_parasitic decks); the budget table in the design notes
     - exists; the 2% target stays pending
   * - 40
     - The integrator OTA's input offset reached the decision, because the latch compared vout
       with vref (1 to 1.5% of gm at one sigma)
     - Serious
     - The latch compares vout with vg
     - gm_trimmed_mismatch (10 tt samples); make samples-corners for the same samples at
       ss_cold and ff_hot
     - exists
   * - 41
     - The model bench characterised the comparison through the DAC's top-level wiring, and
       with a DAC fault its windows clipped and the bench crashed at ss_cold
     - Serious (bench)
     - The windows run on the calibration core alone with a bench sink at two tail currents,
       and the bench refuses a clipped window or a balance outside the bracket
     - model_agreement at the three corners; tests of the bracket and window checks in
       tests/test_model.py
     - exists; the top-level bit swap was caught at the three corners on patched copies and is
       retired in favour of the DAC slip of finding 42
   * - 42
     - Both circuit faults reran the model bench with its transistor loop at three corners,
       1,164 s of a CI run
     - Serious (cost)
     - The swapped latch preamplifier is aimed at the latch bench's row latch_sense, and a DAC
       bit of fifteen units at dac_sweep with the project's dac_dnl row. The latch was first
       aimed at function_tt, whose typical trim run alone cost the faults stage about 15 minutes
     - The faults stage of CI
     - exists
   * - 43
     - gm_trimmed_stretch missed at ss_cold without a pending row, and the README said every
       row was met
     - Moderate
     - A pending row while the stretch row misses anywhere, and the README reworded
     - The pending list
     - exists
   * - 44
     - The integrator's reset state kept 31 degrees at tt and 17.5 at ff_hot, printed apart
       from the row's figure
     - Moderate
     - Phase 2 off vg while reset is held, a 100 kOhm reset resistor with clamps, and every
       state printed under pm_deg
     - integrator_stability
     - exists
   * - 45
     - The logic, reset and flow commands read the netlist, the model bench defaulted its
       temperature, records were made with local changes, and the ref_ok trip was misquoted
     - Minor
     - The reads are removed, SIGNOFF_TEMP is required, record targets refuse a tree with local
       changes, and the trip is quoted against each corner's own core current
     - logic, reset, flow and model benches; make clean-tree before every record
     - exists
   * - 46
     - The pending list measured CI against 45 minutes, where the specification aims at 30 and
       a 2-core machine cuts CI at 120
     - Moderate (schedule)
     - The target is 30 minutes and about 150 CPU-minutes
     - CI's time on a clean clone, in the README and the pending list
     - exists; the target stays pending
   * - 47
     - A loss of ref_ok during a background check would reset the SAR and walk the channels
       through trial codes
     - Serious
     - While locked with recal high, a lost ref_ok aborts the check and holds the code and lock.
       The SAR resets only when en falls or ref_ok stays low for two bit periods
     - The logic bench's dips of 2.8 and 4.0 us during a check; the recorded tracking run
       (make recal-tracking) with a 0.5 us dip of vdda to 1.0 V in its fourth check
     - exists
   * - 48
     - A 0.3% virtual-ground lag needs about 1.6 GHz, which cannot keep 60 degrees in reset
     - Serious
     - Phase 2 off vg in reset, a lag target of 0.6%, reached at 0.29% with the OTA near 0.8 GHz
       and 16 pF from vg to vref
     - integrator_stability in all eight states; the vg_lag deck
     - exists
   * - 49
     - With the latch on vg, the preamplifier's turn-on charge and the StrongARM's kickback
       would land on the summing node
     - Serious
     - The preamplifier runs on cal_en with a cascoded pair, and reset clears its start-up
       charge before the first window
     - The latch bench with the integrator attached; gm_trimmed
     - exists
   * - 50
     - A recal bench with a short interval reads the checks' current at its own duty
     - Serious (bench)
     - The typical trim run measures the locked current and one check's charge and prints
       I_locked + Q_check / (1,024 x 1.6 us), the project's row recal_supply_current
     - The trim bench's check at tt in CI
     - exists
   * - 51
     - The CPU budget does not close once a recal run is counted
     - Serious (cost)
     - The typical trim run raises recal and runs on through one check after lock, so no bench
       repeats its search. The other corners and the tracking run are recorded outside CI
     - CI's CPU time, in the README and the pending list
     - exists; the target stays pending
   * - 52
     - A fresh clone's make test stopped with no pytest
     - Moderate
     - make test sets up its own virtual environment under build/, and CI calls it
     - make test on a fresh clone
     - exists
   * - 53
     - The trim loop stopped at a fixed 18.5 us, leaving no margin for a late lock
     - Moderate (bench)
     - The loop pauses at lock and runs 2 us more, up to 40 us
     - trim at the corners, the crossings and the samples
     - exists
   * - 54
     - The held deck took the phases from the operating point, and in one sample printed gm =
       295 uS
     - Serious (bench)
     - Every phase switch and the replica's steering are forced open in the held deck, which
       refuses swap states more than 10% apart or a capacitance more than 3% from a copy of the
       device
     - trim at the corners and samples; tests of the refusal in tests/test_measure.py
     - exists
   * - 55
     - A trim loop spent about 680 accepted points per microsecond after lock, and the settling
       wait was a third of the search
     - Moderate (cost)
     - The settling bench sets the wait at two bit periods, and each loop ends 2 us after lock
     - make settling; CI's CPU time
     - exists
   * - 56
     - The stability bench broke the loop in Cint's branch, missing the latch's coupling. Reset
       at ff_hot kept 57.9 degrees
     - Moderate (bench)
     - Break at the OTA's output in eight states, and a 20 fF Miller capacitor
     - integrator_stability
     - exists
   * - 57
     - Documents named no supply for the channels behind the ripple figures and claimed start-up
       at 1.6 V, which fails at sf and -20 C
     - Minor
     - The ripple row names the channels' quiet supply, and the datasheet lists both
     - documents only
     - done
   * - 58
     - A zero-volt probe sat in the shipped integrator
     - Minor
     - The probe sits in a bench-only copy of the cell, and a test refuses non-kit elements in
       cells
     - tests of the cells and the copy
     - exists
