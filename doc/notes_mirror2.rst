Design failures of the buffered replica mirror
==============================================

Level-shifted followers drift over the corners
   A PMOS follower up and an NMOS follower down (pfet_01v8_lvt W = 0.84 um, L = 1 um on 0.77 uA,
   nfet_01v8_lvt W = 4 um, L = 0.5 um on 1.9 uA) held the diode side's drain within 3 mV of the
   channel's diode at tt but 94 mV above it at ff_hot (mirror_lag bench, schematic). The pfet's
   Vsg in strong inversion and the nfet's Vgs with its body at vss do not track over process and
   temperature, and the pair also left the loop undamped (19.6% lag at tt). The fix is a PMOS pair
   in unity gain from the drain to the gates, whose level error is its offset alone: the drain
   now sits within 2.1 to 3.4 mV of the channel's diode at tt, ss_cold and ff_hot.

Amplifier against a copy of the diode level
   A PMOS pair comparing the drain with the sink bias's diode, with a diode-connected load on the
   gates, held the drain 35 mV high at tt and 62 mV high at ss_cold and moved the replica's gm
   by -1.1 to -1.5% (mirror_lag bench). Its tail, a vbp copy of W = 8 um, came to 2.0 uA rather
   than twice the load's 1.2 uA, so the pair ran unbalanced. The unity-gain pair above needs no
   reference and no current ratio.

Undamped buffer loop rings
   The unity-gain buffer alone rang: the replica's output overshot by 44% at the chop reversals
   and the gates by 81% at tt, with a 600 kOhm damping resistor, and oscillated without one. The
   diode side's drain is a small integrating node of about 20 fF, and behind the buffer's 20 uS
   sit about 90 fF of gates, so the loop has two poles and little damping. The fix is a series 30 kOhm
   and 0.3 pF from the drain to the gates, which brings the overshoot to 6.1 to 8.1% over the
   corners.

Bare damping resistor moves the gm
   A 50 to 150 kOhm resistor alone from the drain to the gates damped the loop (11 to 25%
   overshoot) but moved the replica's gm from the channel's to -0.2 to -0.9% at tt. The buffer's
   finite gain leaves a small signal across the resistor, and its current is lost from the
   mirror's gain. A series 0.3 pF capacitor blocks it at low frequency, which restores the gm
   match to +0.27% and lowers the lag from 0.9% to 0.6%, since the network no longer loads the
   drain between reversals.

Servo on the drain breaks the gm match
   Holding the diode side's drain at a copy of the diode level (an ioutr copy into a W = 1 um,
   L = 4 um diode) with the buffer's full gain would keep that node still at the reversals, but
   the loop oscillated with the same damping and the replica's gm moved by +1.0% at tt, because
   the drain no longer follows the gates as the channel's diode does. It was not kept. The lag
   that remains (0.51 to 0.69%) comes from the drain's own capacitance and the pair's floor.
