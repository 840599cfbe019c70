Design review findings
======================

The plan of ARKOSE-BIAS was reviewed before design work began, by readers who had only the
specification and the plan. Each finding below names the failing case that was worked through,
its severity, the fix that the plan now carries, and the test or run that covers it. The last
column says whether that test exists in the project today. A test marked "to come" is listed in
signoff/pending under its own key until it is built.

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
     - trim exists; the crossing runs are to come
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
     - gm_trimmed_stretch exists; the model is to come
   * - 5
     - DAC centred on code 32 runs out at ss_cold (code 55 to 57 needed)
     - Moderate
     - Base of 0.33 I0, LSB of 2.5% of I0, typical lock near code 27
     - trim prints the lock code at every corner
     - exists; the crossing runs are to come
   * - 6
     - A 60 us ramp at ff_hot decides the MSB at 1.22 V with the replica out of saturation
     - Serious
     - ref_ok needs the output headroom as well as the core current
     - Recorded 60 us ramp at ff_hot against the trim code; the model's long ramps
     - to come
   * - 7
     - No power-on reset: a second supply ramp keeps the old lock with no search
     - Serious
     - SAR reset while en or ref_ok is low, released through a synchroniser
     - startup (lock after both ramps); en pulsed low; random start state
     - startup exists; the en pulse and random start runs are to come
   * - 8
     - No row fails an output in triode at 0.45 V, since vdda crosses no Vds of the output stack
     - Serious
     - The array's own analog configuration holds the output at 0.45 V within 1% of that at
       1.2 V with 4.2 uA in
     - The array's analog configuration
     - to come, with the layout
   * - 9
     - The DAC runs out at a crossing (passives high at 85 C needs code 57)
     - Moderate
     - As in 5, with rounding
     - Crossing runs of each block's shortest bench
     - to come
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
     - to come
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
     - to come
   * - 20
     - vref sinks C x Vs each period in one sign, and the phi1s switch injects charge (0.3% each)
     - Moderate
     - vref of 250 uS or more, cascoded replica output, half-size dummies on the phi1s switches
     - gm_trimmed_stretch
     - exists
