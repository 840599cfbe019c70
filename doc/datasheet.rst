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

Operation
---------

Raise en with vdda up, or tie it to vdda. The reference starts by itself, and its ref_ok signal
releases the SAR once the core current passes half of its nominal value and vdda less a copy of
the channel's tail-bias diode leaves enough headroom for the outputs. The SAR then waits three bit
periods of 1.6 us for the calibration blocks to settle and decides one bit in each following
period. Each decision integrates the difference between the replica's current and the switched
capacitor's current over 12 clock periods, with the step chopped so that offsets cancel. After
the sixth bit a half-LSB unit rounds the code, lock rises and the outputs keep their current.

On a 10 us supply ramp from 0 V, lock rises 21 to 25 us after the ramp's start over the three
corners. If vdda falls far enough for ref_ok to drop, the SAR resets, lock falls and the search
runs again when the supply returns. On a slower ramp the search starts only once the headroom
is there. A 60 us ramp at ff_hot locks 53.0 us after the ramp's start, at the same code as the
trim bench.

.. figure:: plots/startup.png
   :width: 90%

   vdda, lock and the trim code against time in the startup bench, which ramps vdda twice.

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

Performance
-----------

Each figure is held by signoff to the limit of the specification. Unless noted, the values come
from the ``signoff run`` of CI on a clean clone at commit e6171d3, in which the distribution array
is simulated from its extracted layout (capacitance only) and every other block from its schematic
with estimated wire loads. The SAR is co-simulated in every whole-circuit run. Mismatch uses
signoff's fixed seeds at tt. No figure comes from the real-number model yet.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 12 14 8

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Mismatch at tt
     - Source
     - Bench
   * - Replica gm after trim, error from f x C of the switched capacitor's own capacitance
     - within 8%
     - +3.08% (code 28)
     - +5.77% (code 26)
     - +1.94% (code 24)
     - +1.75 to +7.76% (10 samples)
     - schematic, array extracted
     - trim
   * - Replica gm after trim (stretch)
     - within 4%
     - met
     - missed, +5.77%
     - met
     -
     - schematic, array extracted
     - trim
   * - Replica gm before trim, code 32 (reported only)
     - none
     - +8.80%
     - +10.15%
     - +14.33%
     -
     - schematic, array extracted
     - trim
   * - Channel unity-gain frequency after trim, every output
     - 334.4 to 425.6 kHz
     - 392.5 kHz
     - 404.3 kHz
     - 382.0 kHz
     - 380.0 to 419.8 kHz (10 samples)
     - schematic, array extracted
     - trim
   * - Lock after each 10 us ramp, from the ramp's start
     - 30 us or less
     - 22.6 us
     - 24.7 us
     - 21.4 us
     -
     - whole circuit, array extracted
     - startup
   * - Least output current 1 to 2 us after each lock (reference out of its zero state)
     - 1.2 uA or more
     - 2.50 uA
     - 2.40 uA
     - 2.54 uA
     -
     - whole circuit, array extracted
     - startup
   * - Reference core current 10 us after each ramp
     - 1.0 uA or more
     - 2.02 uA
     - 1.60 uA
     - 2.63 uA
     -
     - schematic
     - ref_startup
   * - vdda current after lock, outputs and logic excluded
     - 40 uA or less at tt
     - 20.7 uA
     - 18.2 uA (1)
     - 25.8 uA (1)
     -
     - whole circuit, array extracted
     - startup
   * - Output shift as vdda goes from 1.6 to 2.0 V, codes 0, 32 and 63, output at 0.45 and 1.2 V
     - under 2%
     - 0.193%
     - 0.182%
     - 0.230%
     -
     - schematic, array extracted
     - supply
   * - Output-to-output mismatch sigma, code 32
     - 2% or less
     -
     -
     -
     - 1.21% (30 samples)
     - schematic, array extracted
     - match
   * - Integrator loop phase margin, worse of its two states
     - 60 deg or more
     - 65.7 deg
     - 64.3 deg
     - 62.5 deg
     -
     - schematic
     - integrator_loop
   * - Output ripple per volt of 100 kHz supply ripple (stretch)
     - under 1%/V
     - 0.42%/V
     - 0.55%/V
     - 0.44%/V
     -
     - schematic, array extracted
     - ripple
   * - Output at 0.45 V against 1.2 V with 4.2 uA in, drawn array alone
     - within 1%
     - 0.17%
     - 0.12%
     - 0.29%
     -
     - extracted array
     - array
   * - Model's trim code against the transistor loop's
     - within 1 LSB
     - open
     - open
     - open
     -
     - model
     - model (not built)

(1) The specification bounds supply current at tt only. These two values come from ``signoff
sim`` runs of the startup bench made while the design was closed, not from the CI run.

.. figure:: plots/trim_gm.png
   :width: 75%

   Replica gm after trim at each corner and each mismatch sample at tt, with gm before trim
   (code 32) as open circles. The dashed lines are the limit and the dotted lines the stretch
   limit.

Model records
-------------

.. Model records: fill in when the real-number model and its command bench exist.

The real-number model of the reference, DAC, replica and search is not built yet, so this
section holds no record. It is to give the lock time and code over supply ramps from 10 us to
1 ms and the DAC's linearity at each corner, with the parameters taken from block benches at the
same corner.

Area
----

The distribution array, the only block drawn so far, measures 2,387 um2. It is drawn in
common-centroid placement with dummy fingers at both ends and the cascodes in a second row, and
its DRC is clean and its LVS matches. The other blocks are not drawn, so no area is given for the
whole generator.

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
   * - gm within 4% after trim (stretch)
     - Missed at ss_cold by +5.77%. The loop's own error of 3 to 6% comes from the packet gain
       error of the integrator, which is largest where the integrator is slowest, and from the
       replica mirror's lag at the chop reversals. The stretch row gates nothing
   * - Model's trim code within 1 LSB of the transistor result
     - Open, because the real-number model and its bench are not built
   * - Logic bench, reset test and OpenROAD flow of the SAR
     - Open, not built
   * - Integrator stability while held in reset
     - The reset state keeps 31 degrees of phase margin at tt, 17.5 at ff_hot and 1 at ff, 85 C,
       1.6 V, so it is not yet shown stable
   * - Replica output after lock
     - The replica's output floats once the integrator is off and moves vbp by about 0.1 mV for
       a few microseconds after lock

No release is cut while any open item stands.

Figure sources
--------------

.. include:: plots/sources.rst
