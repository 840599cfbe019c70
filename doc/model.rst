Real-number model
=================

The model describes the calibration loop in SystemVerilog real numbers, one module for each
block, around the unchanged SAR of the chip. It runs in Icarus (``iverilog -g2012``) in about
12 CPU-seconds for a 1 ms supply ramp (make model-tracking's development runs, on a loaded
machine), so you can use it for records that the transistors cannot afford: long and stalled
supply ramps, tracking over a temperature ramp, and the trim DAC's full linearity.

Blocks
------

Each module reads its parameters from an include file that the model bench writes for the
corner being judged. The parameters are never committed.

.. list-table::
   :header-rows: 1

   * - Module
     - What it computes
     - Parameters, from the transistors at the corner
   * - ``ab_reference_model``
     - Core current against vdda and temperature, its start-up, and ref_ok from the supply,
       current and headroom checks
     - Core current and diode-copy level on a 100 us ramp from 1.0 V to 2.0 V, each check's trip
       on the rise and release on the fall, the current check's trip with vbp forced from the
       bench, core current from -20 C to 85 C, delay from en to the current check
   * - ``ab_trim_dac_model``
     - Channels' tail current against code, half unit on at lock, scaled with the core
       current, and the replica's tail, which a background check moves from the channels' by
       ``RECAL_OFFSET_LSB`` (0.75 of the mean LSB) up with up and down with down
     - Tail current at all 64 codes with the half unit off and on
   * - ``ab_replica_model``
     - gm against tail current, the mean of the two mirror-swap states
     - AC gm of the replica from 0.4 uA to 6.0 uA of tail current
   * - ``ab_comparison_model``
     - The window's integrated error against gm minus the balance, decided against the latch
       offset at the falling clock edge of count 15
     - Switched capacitor's own capacitance, balance ratio and window gain from two windows of
       the transistor calibration core, latch preamplifier offset
   * - ``ab_bias_model``
     - Connects the four blocks to ``rtl/ab_sar.sv``, the clock and recal
     - None

The balance ratio is the gm at which a transistor window ends with vout at vg, divided by
f x C. It lies a few percent above 1, because the switched capacitor's packets carry a little
more than C x Vs and the replica mirror and the virtual ground lag at each chop reversal. The
model must carry it, or it would end a code or two below the transistor loop.

The bench finds the balance on the calibration core alone: the reference for vbp, the replica,
the step, the switched capacitor, the integrator, the latch and the clock generator, with the
SAR's requests played from the bench through the logic's own kit buffers. A bench sink sets the
replica's tail in place of the mirror array, so the trim DAC and its wiring play no part. The
two tails are those at which the replica's characterised gm is 0.94 and 1.10 times f x C. The
deck runs four bit periods, one from the operating point, one at the low tail, one just after
the step to the high tail and one settled there, and reads vout minus vg where each strobe
rises. The line through the low and the settled high window gives the balance and the window
gain.

The bench stops with an error when a window reaches within 0.1 V of a rail or swings more
than 0.45 V from vref, which is the integrator's linear swing, and when the balance lies
outside the two tails' gm. The latch compares vout with vg, so vout minus vg is the window's
charge over Cint exactly, whereas vout minus vref would also hold the integrator's offset.
Read the window at the strobe, not at the window's end, because vout still moves by 5 to 15 mV
after the dump, which is as much as half a code.

The seven characterisation decks are in ``benches/model/``. Each begins with its defaults as
``.param`` lines, which the bench replaces, and takes every other level from ``vdd``. To run one
by hand, include the corner's header and netlist after its title line (a signoff run folder holds
both, as ``header.spice`` and ``cells.spice``) and run it in ngspice from an empty folder.

Running the model bench
-----------------------

Build once with ``make rtl layout``, then run one corner at a time::

    signoff sim signoff/arkose_bias.toml model --corner tt --samples 0

The bench characterises the blocks, runs the model from a settled supply with en rising at
0.5 us, then runs the transistor loop of the trim bench from the same start and compares the
two codes. The transistor loop costs most of the run's CPU time. The bench needs the corner's
temperature in ``SIGNOFF_TEMP`` and stops when it is missing. Any failed simulation or unread figure ends the bench with a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``code_error_lsb``
     - Distance between the model's and the transistors' locked codes
   * - ``model_code``, ``transistor_code``
     - The two locked codes
   * - ``model_lock_us``, ``transistor_lock_us``
     - Lock time from the start of the run
   * - ``ramp_10us``, ``ramp_100us``, ``ramp_1ms`` (``_lock_us``, ``_code``)
     - Model start-up over a supply ramp from 0 V, timed from the ramp's start
   * - ``stall_above``, ``stall_below`` (``_lock_us``, ``_code``)
     - Model start-up when a 10 us ramp stalls for 50 us at 5 mV above or below ref_ok's rise
   * - ``dac_dnl_lsb``, ``dac_inl_lsb``
     - Worst DNL and INL of the DAC output over the 64 codes, endpoint LSB
   * - ``balance_ratio``, ``window_gain_mv_per_us``, ``latch_offset_mv``
     - The comparison model's parameters at the corner
   * - ``tail_low_ua``, ``tail_high_ua``
     - The bench sink's two tails, which bracket the balance
   * - ``window_low_mv``, ``window_high_mv``
     - vout minus vg at the strobe of the low and the settled high window
   * - ``window_step_mv``
     - The window just after the tail's step less the settled high window
   * - ``window_start_mv``
     - The window from the operating point less the low window
   * - ``window_swing_mv``
     - Largest distance of vout from vref inside the three windows read

The long-ramp and linearity figures are for information and gate nothing.

Tracking over a temperature ramp
--------------------------------

With recal high the SAR checks the code every 1,024 bit periods after lock and steps it by one
code when the balance has left the channels' position by more than 3/4 LSB. The tracking record
shows this over the specification's whole temperature range, which no transistor run can reach.
Run it on a clean tree at one corner's process and supply::

    make model-tracking CORNER=tt

The bench characterises the blocks at -20, 27 and 85 C with the model bench's own decks and
code, each temperature in a folder of its own with the corner's header at that temperature. It
builds the model with the 27 C parameters and the SAR at the product's interval, runs the
start-up search at -20 C and then ramps the temperature from lock to 85 C in 100 ms of model
time, about 60 checks. Every 10 us the test bench (``benches/model_tracking_tb.sv``) loads the
DAC, replica and balance tables interpolated linearly in temperature between the two
characterisations around it, and records the temperature and the code. The record is written to
``benches/records/model_tracking.txt``, with the failure and its reason when a stage fails.

The window decks run at 1.25 ns, half the trim loop's step. At 2.5 ns the clock generator
dropped phase 1 in 5 of 64 periods at tt and 85 C, and the windows then read packets that never
ran (see the design notes, "Phase 1 dropped at tt and 85 C"). The finer step doubles the
windows' cost, which is most of the characterisation. At tt the record took about 1,600
CPU-seconds to characterise and about 500 more for the ramp in Icarus, one temperature after
another. ``TRACKING_JOBS=3`` runs the three temperatures at once, when the machine has the cores
to spare.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``checks``
     - Background checks run over the ramp
   * - ``code_changes``, ``largest_step``
     - Code changes over the ramp and the largest single change, which must be one code
   * - ``first_code``, ``last_code``
     - The code at lock, at -20 C, and at the end of the ramp
   * - ``balance_cold_code``, ``balance_hot_code``
     - The code, with its fraction, at which the replica's gm meets the comparison's balance at
       -20 C and at 85 C, from the characterised tables
   * - ``balance_travel_lsb``
     - The balance's largest minus its smallest code over the ramp
   * - ``changes_over_travel``
     - Code changes less the balance's travel. Above 1 the code has dithered
   * - ``tracking_error_lsb``
     - The largest distance of the balance from the channels' position, the code with its half
       unit, in LSB. It can reach 3/4 LSB plus the balance's drift over one interval, about
       0.3 LSB on this ramp at tt
   * - ``gm_error_pct``, ``gm_error_low_pct``, ``gm_error_high_pct``
     - The channels' gm against f x C over the ramp, the worst by magnitude and the two ends of its
       range. It holds the comparison's own error, which the balance ratio carries
   * - ``balance_ratio_temperature_m20`` and the others
     - The comparison's balance ratio at each characterised temperature

The test bench divides each temperature's DAC table by the reference model's temperature scale,
because the DAC model multiplies that scale back in while each table already holds the reference
current of its own temperature. It also takes the latch offset out of the balance it loads, since
the comparison model adds the offset at its decision. To rerun the ramp on a saved
characterisation while you work on the test bench, set ``MODEL_TRACKING_TABLES`` to the
``characterisation.json`` of an earlier run. The make target ignores it, so that a record always
comes from its own characterisation.

The figures are datasheet records and gate nothing.

Logic bench
-----------

The logic bench (``benches/logic_tb.sv``, run by ``benches/logic.sh``) runs the same model with
ideal block tables from ``benches/lib/logic_parameters``: a DAC of exactly 60 nA a code, a gm of
5 uS per uA and no latch offset. For every code it searches with the balance a twentieth of a
code above and below the code's boundary, and checks the code and, after lock, that the rounded
gm lies within half a code of the balance. It then drops en and ref_ok during a search and after
lock, checks that the SAR is held in reset, and checks that the next search ends on a new code.

The bench then runs the background checks with the product's interval of 1,024 bit periods.
After a lock with recal low it waits 1.2 intervals and checks that no check runs, then raises
recal. Between checks it moves the balance by 0, +0.5, -0.5, +1, -1, +2 and -2 LSB and checks
every check against the rule: one step toward a balance that lies more than 3/4 LSB from
c + 1/2, and no step inside that band. In each check it also checks that up rises with cal_en,
that the replica's tail alone sits 0.75 LSB above the channels' in window A and 0.75 LSB below
in window B, that the check lasts four bit periods, and that the checks start exactly one
interval apart. It locks at code 63 and at code 0 with the balance two codes beyond and checks
that the code holds. It drops en in a check and expects a new search, and dips vdda in a check
for 2.8 us, which must abort the check and keep the code and lock, and for 4 us, which must
reset the SAR and start a new search.

The bench prints ``checks`` and ``failures`` and takes about three minutes, most of it in the
reference model's 5 ns steps over the 17 intervals.
