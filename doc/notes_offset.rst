Replica offset, parking and code steps
======================================

These paragraphs belong in the design notes. Figures are from schematic runs, with the array
from its extracted layout as signoff simulates it.

Replica offset
   ab_replica_offset moves the replica alone by 3/4 LSB for the background checks. Each current
   is a stack of four DAC units on vbp, three in parallel over one in series, with every bulk on
   vdda, behind the DAC's one-unit cascode and a local cascode bias that runs its diode at the
   DAC's current density. down steers its stack into ioutr or into a small NMOS dump. up feeds
   its stack into an NMOS mirror and steers the mirror's sink between ioutr and a PMOS dump.
   The replica_offset bench reads the edges at code 28 in the LSB of the same replica tail from
   code 28 to 29, as in the table below. Over ten mismatch samples at tt the up edge spreads
   from 0.69 to 0.81 LSB (0.04 LSB sigma) and the down edge from -0.78 to -0.72 LSB (0.02 LSB
   sigma). The block draws about 0.25 uA, and the locked supply current has not been run again.

   ========  ==========  ===========  ========
   Corner    up (LSB)    down (LSB)   LSB (nA)
   ========  ==========  ===========  ========
   tt        0.735       -0.734       60.1
   ss_cold   0.737       -0.737       61.9
   ff_hot    0.735       -0.732       69.7
   ========  ==========  ===========  ========

Up edge followed ioutr
   With a plain NMOS mirror for up, the sink's drain sat on ioutr while its diode sat at its own
   gate voltage, and drain-induced gain moved the up edge from 0.74 LSB at ss_cold to 0.79 at tt
   and 0.82 at ff_hot, while the down edge held near 0.73. Both mirror devices now sit under lvt
   cascodes biased from the local bias diode, which hold their drains within 10 mV of each
   other, and the up edge reads 0.735 to 0.737 LSB at the three corners.

Replica output parked between checks
   After lock, and after every check, cal_en turns vref's generator off, and the replica's
   output had carried gm times its held step into nodes that nothing held. The integrator now
   parks rout on a level of its own from cal_en's fall until the first reset of the next check,
   with both steering switches open, so the parking level never drives vg or vref. A latch of
   two kit NAND gates is set while cal_en is low and cleared by rst. The level copies vref's
   generator at about a quarter of its current (a W = 8 um, L = 8 um copy of vbp into a diode and
   14 segments of res_high_po, and a follower at about 0.9 uA) and always runs, so nothing
   switches on vbp. It sits at 0.638 V against vref's 0.657 V at tt, 0.560 V against 0.542 V at
   ss_cold and 0.744 V against 0.797 V at ff_hot, and moves by about 25 mV with 0.45 uA of
   replica output. A first string of 12 segments sat 106 mV (tt) and 155 mV (ff_hot) below vref,
   because the L = 8 um copy carries less than the 0.5 uA that its size suggests. In the trim
   bench at tt, rout holds at 0.622 V after lock, the lock code stays 28 and gm after trim stays
   +3.07%. vbp still settles by about 0.06 mV over the 2 us after lock, as the step and
   integrator copies go idle, and vref, vg and vout float down to about 0.37 V between checks.
   The parking level and the follower add about 1.3 uA to the locked current at tt, an estimate
   from their levels and resistances.

Code steps spiked the outputs
   The code_step bench first read 2.15 LSB of excursion on the step from 31 to 32 and 0.57 LSB on
   the step back at tt. The switches' gate charge and the skew between the rising and falling
   bits reached idac within tens of picoseconds, and the slew of a fraction of a millivolt
   coupled into every output through the array's gate-drain capacitance as spikes of about
   100 ps. The DAC's switches now drive a summing node that reaches idac through 20 kOhm, with
   about 60 fF on the summing node, which spreads each change over 1 to 2 ns and drops under
   0.1 V at code 63. The excursion is now 0.095 LSB at tt, 0.044 LSB at ss_cold and 0.147 LSB at
   ff_hot, and every output settles within 0.05 LSB in 0.21 to 0.23 us. The DAC's worst step
   error stays within 0.013 LSB at the three corners (dac_sweep bench), the supply shift at
   ss_cold reads 0.18% at code 63 (supply bench), and the trim loop at tt still locks at code 28
   with +3.07% (trim bench), its windows reading -195.7 to +55.7 mV.

Trapezoidal ringing in the code-step bench
   With the trapezoidal rule, each channel meter's current rang from one time step to the next
   by several LSB after an edge and never died out, so averages and peaks read nonsense. The
   bench integrates with Gear's method.

Bias diode out of the model's range
   A single pfet_01v8_lvt of L = 56 um for the offset block's cascode bias diode has no model
   bin. Three devices of L = 18.7 um in series give the same density.
