Real-number model
=================

The model describes the calibration loop in SystemVerilog real numbers, one module for each
block, around the unchanged SAR of the chip. It runs in Icarus (``iverilog -g2012``) in about a
second for a 1 ms supply ramp, so you can use it for records that the transistors cannot afford:
long and stalled supply ramps, and the trim DAC's full linearity.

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
     - Replica tail current against code, half unit on at lock, scaled with the core current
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
     - Connects the four blocks to ``rtl/ab_sar.sv`` and the clock
     - None

The balance ratio is the gm at which a transistor window ends at vref, divided by f x C. It is
2 to 6% above 1 over the corners, because the switched capacitor's packets carry a little more
than C x Vs and the replica mirror lags at each chop reversal. The model must carry it, or it
would end a code or two below the transistor loop. The bench picks two codes about two codes
either side of the expected balance, runs one bit period of the whole calibration core at each
with the SAR's requests played from the bench, and reads vout minus vref where the strobe rises.
The first code runs for two bit periods and its first window is discarded, because it still
reads about 3 mV low.
The line through the two windows gives the balance and the window gain. Read the window at the
strobe, not at the window's end, because vout still moves by 5 to 15 mV after the dump, which
is as much as half a code.

Running the model bench
-----------------------

Build once with ``make rtl layout``, then run one corner at a time::

    signoff sim signoff/arkose_bias.toml model --corner tt --samples 0

The bench characterises the blocks, runs the model from a settled supply with en rising at
0.5 us, then runs the transistor loop of the trim bench from the same start and compares the
two codes. The transistor loop costs most of the run's CPU time, and the window deck, about 3
CPU-minutes at tt, most of the rest. Any failed simulation or unread figure ends the bench with a non-zero exit.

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

The long-ramp and linearity figures are for information and gate nothing.

Logic bench
-----------

The logic bench (``benches/logic_tb.sv``, run by ``benches/logic.sh``) runs the same model with
ideal block tables from ``benches/lib/logic_parameters``: a DAC of exactly 60 nA a code, a gm of
5 uS per uA and no latch offset. For every code it searches with the balance a twentieth of a
code above and below the code's boundary, and checks the code and, after lock, that the rounded
gm lies within half a code of the balance. It then drops en and ref_ok during a search and after
lock, checks that the SAR is held in reset, and checks that the next search ends on a new code.
It prints ``checks`` and ``failures``.
