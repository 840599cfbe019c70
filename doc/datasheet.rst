ARKOSE-BIAS datasheet
=====================

ARKOSE-BIAS is a self-calibrating constant-gm bias generator in SKY130 for an eight-channel
neural-recording front end. It sinks eight currents of about 2.4 uA, one from the tail-bias diode
of each channel's PMOS-input OTA. At start-up a 6-bit SAR trims the currents so that a replica of
the channel input pair has a transconductance equal to f x C, the 10 MHz clock times an on-chip
1.2 pF switched capacitor (12 uS). Because each channel's 5 pF load is the same kind of MIM
capacitor, its unity-gain frequency then stays near 380 kHz over process, supply and temperature.
Once the search ends, the code is held, lock is asserted and the calibration blocks are powered
down.

Every analog block is a transistor netlist of the kit's devices. The distribution array is drawn
in Magic, and the SAR is synthesisable SystemVerilog.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vdda
     - supply
     - Analog supply, 1.6 to 2.0 V
   * - vddd
     - supply
     - Logic supply at the level of vdda, kept apart so that the logic's current can be told
       from the analog current
   * - vss
     - supply
     - Ground
   * - en
     - input
     - High runs the generator. Low powers the reference down, resets the SAR and takes the
       outputs to zero
   * - recal
     - input
     - High keeps the generator tracking after lock with one background check every 1,024 bit
       periods (1.64 ms). Low holds the code from lock on, as without the mode
   * - clk
     - input
     - 10 MHz clock
   * - iout0 to iout7
     - output
     - Sinking bias currents of about 2.4 uA, one for each channel's tail-bias diode
   * - trim0 to trim5
     - output
     - The 6-bit trim code, trim0 the least significant bit
   * - lock
     - output
     - Asserted when the search has ended. The code then holds

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - vdda and vddd
     - 1.6 to 2.0 V
   * - Temperature
     - -20 to 85 C
   * - clk
     - 10 MHz, driven through 50 ohm with 1 ns edges
   * - Voltage on each output
     - 0.45 V to vdda. A channel's tail-bias diode (pfet_01v8, W = 160 um, L = 4 um) leaves
       0.49 V at the slow corner, -20 C and 1.6 V
   * - Channel load
     - A PMOS-input five-transistor OTA into 5 pF of cap_mim_m3_1, with the replica's input pair
       and mirror devices
   * - Channel input common mode
     - 0.35 to 0.80 V, where every channel holds 380 kHz within 12% at the three corners and the
       crossings (trim bench's sweep at the locked code, make crossings-trim at commit d89205d,
       0.05 V steps). The range is 0.20 to 1.15 V at tt, 0.10 to 0.80 V at ss_cold and 0.35 to
       1.30 V at ff_hot; the trim bench holds the channels at 0.40 V

The figures below are given at three corners of the signoff configuration.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - vdda
     - Temperature
     - Passives (res_high_po, cap_mim_m3_1)
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.6 V
     - -20 C
     - high
   * - ff_hot
     - ff
     - 2.0 V
     - 85 C
     - low

At the skewed sf corner and -20 C, ref_ok rises only above 1.6 V, so at 1.6 V the generator does
not start.

Operation
---------

Raise en with vdda up, or tie it to vdda while recal is low. The reference starts by itself, and its ref_ok signal
releases the SAR once the core current passes the trip of its current check and vdda less a copy
of the channel's tail-bias diode leaves enough headroom for the outputs. The current check trips
at 21 to 32% of each corner's core current, where the plan asks for half, as the last section
says. The SAR then waits two bit periods of 1.6 us for the calibration blocks to settle and
decides one bit in each following period. Each decision integrates the difference between the replica's current and the switched
capacitor's current over 12 clock periods, with the step chopped so that offsets cancel. After
the sixth bit a half-LSB unit rounds the code, lock rises and the outputs keep their current.

On a 10 us supply ramp from 0 V, lock rises 19.7 to 23.1 us after the ramp's start over the
three corners. If vdda falls far enough for ref_ok to drop, the SAR resets, lock falls and the search
runs again when the supply returns. On a slower ramp the search starts only once the headroom
is there. A 60 us ramp at ff_hot locks 53.0 us after the ramp's start, at the same code as the
trim bench.

.. figure:: plots/startup.png
   :width: 90%

   vdda, lock and the trim code against time in the startup bench at the three corners, which
   ramps vdda twice.

The trim DAC sets the current of every output together. The code steps the output by about
2.5% of the typical locked current, and the half-LSB unit adds half a step at lock.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Output current, half unit off, output at 0.9 V
     - tt
     - ss_cold
     - ff_hot
   * - Code 0
     - 0.784 uA
     - 0.813 uA
     - 0.905 uA
   * - Code 63
     - 4.585 uA
     - 4.751 uA
     - 5.289 uA
   * - Step
     - 60.3 nA
     - 62.5 nA
     - 69.6 nA

These come from the dac_sweep bench (reference and DAC as schematics, array extracted) run by
``make datasheet-plots``.

.. figure:: plots/dac.png
   :width: 75%

   Output current against trim code with the half unit off.

.. figure:: plots/headroom.png
   :width: 75%

   Output current against output voltage with 4.2 uA into the array, the largest locked current
   with margin. The dashed line is the 0.45 V that the outputs must support.

.. figure:: plots/supply.png
   :width: 90%

   Change of output current at code 32 as vdda ramps from 1.6 V to 2.0 V, with the output at
   0.45 V and at 1.2 V (ref_supply bench, reference, DAC and array).

Background recalibration
------------------------

With recal high, the generator keeps tracking after the start-up search has locked, so that a
slow drift of temperature or supply does not move the channels' gm with it. The channels stay
at the locked code c with the half unit on, c + 1/2 in LSB. Every 1,024 bit periods (1.64 ms)
the SAR runs one check while lock stays high.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bit periods
     - Action
   * - 0 and 1
     - cal_en and up rise together. The step, the integrator, the latch and the phases start
       and settle, and the replica's output leaves its parking level at the first reset
   * - 2
     - Window A with up on. The replica alone runs at c + 1/2 + 3/4
   * - 3
     - Window B with down on. The replica alone runs at c + 1/2 - 3/4
   * - end of 3
     - cal_en falls. The code steps to c + 1 if window A found gm low, else to c - 1 if window
       B found gm high, else it holds. At 0 and 63 it holds

The block ab_replica_offset moves the replica's tail by 3/4 LSB for the two windows. Each of its
two currents comes from four copies of the DAC's unit on vbp and is steered to a dump when it is
off, so nothing on vbp switches. The channels therefore move only when the balance has left
c + 1/2 by more than 3/4 LSB, and then by one code, after which the balance sits within 1/4 LSB
inside the new band. A drift of n LSB takes n checks and the code does not dither on noise
smaller than 1/4 LSB. The band's edges at each corner are rows of the results table.

Between checks the integrator parks the replica's output on a level near the virtual ground's,
and takes it back at the first reset of the next check. During a check that keeps the code the
outputs see only the calibration core turning on and off through vbp and the supplies, and the
recal rows of the results table hold each output's 1 us mean within 0.05 LSB of its value
before the check. A code step switches the six bits on one clock edge, and the code_step rows
hold every output within 0.25 LSB of the span between its old and new current, settling within
0.05 LSB in 2 us. The check's charge adds to the locked supply current at the product's
interval, and the typical trim run, which raises recal and runs on through one check after lock,
prints the sum, I_locked + Q_check / (1,024 x 1.6 us).

While locked with recal high, a loss of ref_ok aborts a check at once and holds the code and
lock. The SAR resets and searches again only when en falls or ref_ok has stayed low for two bit
periods (3.2 us), as on a real loss of supply. recal falling ends the checks after the current
one, and recal rising starts them within one interval.

With recal high, drive en from a power-on reset or raise it once the supplies are up, rather
than tying it to vdda. If en rises with the supply, the SAR's registers can power up locked with
the hold set, and a reference that starts within 32 clocks then keeps that random code, which
the checks walk back one code per interval.

The runs below are kept outside CI and gate nothing. Each transistor run uses a SAR built with a
check every five bit periods instead of 1,024, one more than a check lasts.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Run
     - Result
   * - Background check at ss_cold and ff_hot, the recal bench of that commit (make recal-corners
       at commit 0c3c04f, schematic, array extracted). The target now runs the trim bench with
       its check
     - The checks keep codes 25 and 24. The worst output's 1 us mean moves by 0.031 LSB at
       ss_cold and 0.004 LSB at ff_hot. The locked current is 22.3 and 31.2 uA and one check
       draws 538 and 1,075 pC, so the product's interval adds 0.33 and 0.66 uA
   * - Tracking after a clock step, recal_tracking bench at tt (make recal-tracking at commit
       4d8fc9d, schematic, array extracted)
     - The search locks at code 28 at 14.05 us and the clock steps to 10.3 MHz 2 us later, which
       raises f x C by 3%. The first two checks step the code to 29 and 30, one code each, and
       the third holds 30. In the fourth check vdda dips to 1.0 V for 0.5 us, ref_ok falls, and
       the check ends at once with code 30 and lock held high throughout
   * - Tracking over a temperature ramp from -20 to 85 C in 100 ms, the real-number model at tt
       with the product's interval, its blocks characterised on the schematic at -20, 27 and
       85 C (make model-tracking at commit e9ce598)
     - 61 checks make 17 code changes of one code each, from code 20 at -20 C to 37 at 85 C,
       while the balance travels 17.45 LSB, so the code never dithers. The worst tracking error
       is 1.02 LSB and the channels' gm lies +1.27 to +3.68% from f x C over the ramp. The error
       passes 3/4 LSB because the balance drifts about 0.28 LSB in each interval on this ramp

.. figure:: plots/tracking.png
   :width: 90%

   vdda, the trim code and iout0 in the recorded tracking run at tt (make recal-tracking at
   commit 4d8fc9d, drawn by make tracking-plot). The outputs sag while vdda is at 1.0 V and
   recover with the code unchanged.

Performance
-----------

Each figure is held by signoff to the limit of the specification. The values come from the
``signoff run`` of CI on a clean clone at commit c3aa849. In every transistor run the distribution
array is simulated from its extracted layout (capacitance only) and every other block from its
schematic with estimated wire loads, and the SAR is co-simulated in every whole-circuit run.
Mismatch uses signoff's fixed seeds at tt. The model row compares the real-number model with the
transistor loop at the same corner.

.. results: begin, generated by make results-tables

These figures come from the sign-off run of CI on a clean clone at commit c811d68.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 16 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Mismatch at tt
     - Bench
   * - Replica gm after trim, error from f x C of the capacitor's own value
     - within 8%
     - +3.07%
     - +3.93%
     - +0.192%
     - -0.0992% to +5.27% (10 of 10 samples)
     - trim
   * - Replica gm after trim (stretch)
     - within 4%
     - +3.07%
     - +3.93%
     - +0.192%
     -
     - trim
   * - Replica gm before trim, code 32 (reported only)
     - none
     - +8.79%
     - +15.5%
     - +14.3%
     -
     - trim
   * - Channel unity-gain frequency after trim, every output
     - 334.4 to 425.6 kHz
     - 393 kHz
     - 397 kHz
     - 376 kHz
     - 374 kHz to 409 kHz (10 of 10 samples)
     - trim
   * - Lock after each 10 us ramp, from the ramp's start
     - 30 us or less
     - 21.0 us
     - 23.1 us
     - 19.8 us
     -
     - startup
   * - Least output current 1 to 2 us after each lock
     - 1.2 uA or more
     - 2.50 uA
     - 2.40 uA
     - 2.61 uA
     -
     - startup
   * - Reference core current 10 us after each ramp
     - 1 uA or more
     - 2.02 uA
     - 1.60 uA
     - 2.63 uA
     -
     - ref_startup
   * - vdda current after lock, outputs and logic excluded
     - 40 uA or less
     - 25.1 uA
     -
     -
     -
     - startup
   * - Output shift as vdda goes from 1.6 to 2.0 V, codes 0, 32 and 63
     - 2% or less
     - 0.195%
     - 0.185%
     - 0.233%
     -
     - supply
   * - Output-to-output mismatch sigma, code 32, 30 samples
     - 2% or less
     - 1.34%
     -
     -
     -
     - match
   * - Integrator loop phase margin, worst of its eight states, broken at the OTA's output
     - 60 deg or more
     - 69.1 deg
     - 70.3 deg
     - 64.0 deg
     -
     - integrator_loop
   * - Output ripple per volt of 100 kHz supply ripple, channels on a quiet supply (stretch)
     - 1%/V or less
     - 0.408%/V
     - 0.520%/V
     - 0.441%/V
     -
     - ripple
   * - Trim DAC's largest step error over every code
     - within 0.5 LSB
     - -0.00908 LSB
     - -0.0128 LSB
     - -0.00672 LSB
     -
     - dac_sweep
   * - Model's trim code against the transistor loop's
     - 1 LSB or less
     - 0 LSB
     - 0 LSB
     - 1.00 LSB
     -
     - model
   * - Dead band's upper edge, replica tail moved by up
     - 0.65 to 0.85 LSB
     - +0.735 LSB
     - +0.737 LSB
     - +0.735 LSB
     -
     - replica_offset
   * - Dead band's lower edge, replica tail moved by down
     - -0.85 to -0.65 LSB
     - -0.734 LSB
     - -0.737 LSB
     - -0.732 LSB
     -
     - replica_offset
   * - Output excursion outside the span, code 31 to 32 and back
     - 0.25 LSB or less
     - 0.0947 LSB
     - 0.0443 LSB
     - 0.147 LSB
     -
     - code_step
   * - Output settling to 0.05 LSB after a code step
     - 2 us or less
     - 0.228 us
     - 0.210 us
     - 0.226 us
     -
     - code_step
   * - Latch decision sense, dec high with vout 50 mV above vg
     - 1
     - 1.00
     - 1.00
     - 1.00
     -
     - latch
   * - Latch decisions at 1 mV that differ from the 50 mV decision of the same sign
     - 0
     - 0
     - 0
     - 0
     -
     - latch
   * - Largest output move in a background check, 1 us means
     - 0.05 LSB or less
     - 0.00791 LSB
     -
     -
     -
     - trim
   * - Code steps in a check whose balance sits inside the band
     - 0
     - 0
     -
     -
     -
     - trim
   * - Locked supply current plus one check's charge at 1,024 bit periods
     - 40 uA or less
     - 25.6 uA
     -
     -
     -
     - trim
   * - Failed checks of the logic bench around the model
     - 0
     - 0
     -
     -
     -
     - logic
   * - Checks made by the logic bench
     - 64 or more
     - 395
     -
     -
     -
     - logic
   * - Unknown outputs after reset and after a loss of ref_ok, Icarus
     - 0
     - 0
     -
     -
     -
     - reset
   * - Violations after detailed routing, OpenROAD flow on sky130hd
     - 0
     - 0
     -
     -
     -
     - flow
   * - Worst setup or hold slack at the slow corner, 5% derate
     - 0 ns or more
     - +1.80 ns
     -
     -
     -
     - flow
   * - Worst setup or hold slack at the fast corner, 5% derate
     - 0 ns or more
     - +0.230 ns
     -
     -
     -
     - flow

.. results: end

.. figure:: plots/trim_gm.png
   :width: 75%

   Replica gm after trim at each corner and each mismatch sample at tt, with gm before trim
   (code 32) as open circles. The dashed lines are the limit and the dotted lines the stretch
   limit.

Model records
-------------

The model bench characterises the reference, the DAC and the replica at each corner, then runs
the real-number model over supply ramps that the transistor benches cannot afford. Lock is timed
from the ramp's start. In a stalled ramp the supply rises over 10 us to 5 mV above or below
ref_ok's rising threshold, stays there for 50 us and then rises on to its final value. These
figures come from the model bench in the same CI run and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Supply ramp (model)
     - tt
     - ss_cold
     - ff_hot
   * - 10 us
     - 22.55 us, code 28
     - 24.75 us, code 26
     - 21.05 us, code 24
   * - 100 us
     - 93.85 us, code 28
     - 112.95 us, code 26
     - 78.35 us, code 24
   * - 1 ms
     - 806.85 us, code 29
     - 994.15 us, code 26
     - 651.65 us, code 24
   * - 10 us, stalled 5 mV above ref_ok's rise
     - 22.55 us, code 29
     - 24.75 us, code 26
     - 21.05 us, code 24
   * - 10 us, stalled 5 mV below ref_ok's rise
     - 72.55 us, code 28
     - 74.75 us, code 26
     - 71.05 us, code 24

At tt the 1 ms ramp and the ramp stalled above the threshold end one code above the settled
run's 28, within the 1 LSB that the model is held to. Below the threshold the search waits for
the stall to end and then runs once.

The DAC's linearity comes from its characterisation over all 64 codes with the half unit off and
on, in endpoint LSB. The reference's figures come from the same characterisation.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Characterised figure
     - tt
     - ss_cold
     - ff_hot
   * - DAC worst DNL
     - -0.009 LSB
     - -0.013 LSB
     - -0.007 LSB
   * - DAC worst INL
     - 0.006 LSB
     - 0.009 LSB
     - 0.005 LSB
   * - DAC step at the output
     - 60.3 nA
     - 62.5 nA
     - 69.6 nA
   * - Half unit
     - 0.483 LSB
     - 0.484 LSB
     - 0.483 LSB
   * - Reference core current
     - 2.00 uA
     - 1.59 uA
     - 2.60 uA
   * - ref_ok rise and fall on a 100 us ramp
     - 1.427 and 1.406 V
     - 1.568 and 1.547 V
     - 1.274 and 1.250 V
   * - Core current at which the current check trips, vbp forced
     - 0.57 uA
     - 0.34 uA
     - 0.84 uA

Area
----

The distribution array, the only analog block drawn so far, measures 2,387 um2. It is drawn in
common-centroid placement with dummy fingers at both ends and the cascodes in a second row, and
its DRC is clean and its LVS matches. The SAR, placed and routed alone by the flow bench on
sky130hd at 30% core utilisation, takes a die of 8,071 um2 with 3,874 um2 of cells in the CI run at
commit 177919e. The background checks took it from 24 to 39 flip-flops. The other
analog blocks are not drawn, so no area is given for the whole generator.

.. figure:: ab_mirror_array_layout.png
   :width: 90%

   Layout of the distribution array.

Unmet and open items
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Status and reason
   * - gm within 2% after trim (the plan's aim)
     - +3.07% at tt, +3.93% at ss_cold and +0.19% at ff_hot, and -0.10 to +5.27% over the ten
       tt samples. The comparator still balances above f x C by the one-sign terms of the design
       notes' budget: the replica's charge (mirror lag, compression), the vg capacitor at the
       chop reversals, plate A's parasitic, the packet lag and the latch's charge on vg
   * - gm within 4% after trim (stretch)
     - Met at the three corners, missed in tt sample 5 (+5.27%) and, on an earlier design, at the
       crossing ss_cold_2v0 (+4.45%). The stretch row gates nothing
   * - Code margin at ff, 2.0 V, 85 C with the passives high
     - The search locks at code 58, five codes from the top, where the plan asks for eight
   * - Ten samples at ss_cold and ff_hot
     - The make target that trims them is built but not yet run
   * - Power-up with recal high and en tied to vdda
     - The SAR's registers can come up locked with the hold set, and a reference that starts
       within 32 clocks then keeps that random code. Drive en from a power-on reset when recal
       is high, as the section on background recalibration says
   * - Phase 1 at tt and 85 C
     - The model's window deck at tt, 85 C and 1.8 V dropped phase 1 at 5 of 64 clocks at the
       loops' 2.5 ns step and none at 1.25 ns. The cause is not traced, and no whole-loop bench
       runs tt at 85 C
   * - Trip of ref_ok's current check
     - The check trips at 21 to 32% of each corner's core current with vbp forced, where the plan
       asks for half. The SAR could then begin its settling wait while the core current is still
       rising. The startup bench's six ramps at the three corners lock within 1 code of the
       trim bench's codes
   * - Ripple with the channels on vdda
     - With the channels' tail-bias diodes on vdda itself, the pins follow the ripple and the
       output current misses the 1%/V stretch limit
   * - Start-up at sf, -20 C, 1.6 V
     - With slow NMOS and fast PMOS at -20 C, the reference's supply detector has not tripped at
       1.6 V, so ref_ok stays low and the SAR never starts, on every ramp and after brown-outs.
       The three corners and their crossings start
   * - Simulation cost
     - A trim run and a startup run at tt, and CI as a whole, take longer than the plan's 6 and
       15 CPU-minutes and the specification's 30 minutes and about 150 CPU-minutes, as the README
       gives. This bears on verification time only, not on the circuit

No release is cut while any open item stands.

Figure sources
--------------

The tracking plot, plots/tracking.png, is drawn by ``make tracking-plot`` (doc/tracking_plot.py)
from the waveform of make recal-tracking at commit 4d8fc9d. The other pictures come from
``make datasheet-plots`` as listed below.

.. include:: plots/sources.rst
