Replica mirror lag measured
   The replica's W = 2 um, L = 4 um mirror loses 1.38% of the window's charge at the two chop
   reversals at tt, 1.27% at ss_cold and 1.50% at ff_hot, against the settled current of each
   segment (mirror_lag bench, schematic, 38 mV step, ideal virtual ground at the vref level). Its
   mirror node settles to 63% in 6.4 ns at tt and 5.8 ns at ss_cold, and each reversal costs the
   charge of an ideal step delayed by about 4.1 ns. The lag loses charge in one sign, so the loop
   trims gm high by the same fraction. The swap at clock 9 gains 0.19 to 0.32% back in the
   opposite sign. The lag stays in the budget as a one-sign term until the replica gets a fast
   mirror that still copies the channel's gm.

Short mirrors shift the replica from the channel
   Shorter mirrors of the same Vgs cut the lag to 0.42 to 0.56% with 63% times of 1.2 to 1.9 ns
   (W = 0.42 um to 0.7 um, L = 0.5 um to 1 um, mirror_lag bench at tt, ss_cold and ff_hot). They
   miss the 0.4% target, and they move the replica's small-signal gm from the channel's by -1.5
   to +0.6% over the corners, against +0.28 to +0.33% with the channel's own mirror. The cause
   is the short device's larger output conductance: the mirror's output drain sits about 0.17 V
   below its diode, as in the channel, so the systematic mirror gain differs from the channel's
   and the swap does not cancel it. The diode-side drain also moves by -8 to +51 mV from the
   channel's. No short mirror was kept. A fast mirror must keep the channel's W = 2 um, L = 4 um
   devices and drive their gates from a buffer, for example a flipped voltage follower whose
   input node is held at a copy of the channel's diode voltage.

Lag floor of the pair
   With a minimum-size mirror and its wire loads removed, a scratch copy of the mirror_lag deck
   at tt still lost about 0.35% at the two reversals (probe only, not a design). This share
   comes from the pair's own gate-to-drain charge and the fold's regulation, not from the
   mirror, so a 0.4% target for the whole replica leaves almost nothing for the mirror itself.
   You should budget the replica's lag against this floor.

Fold level off the channel's output
   The replica's fold node, the output-side drain of the pair, sits 20 mV above the channel's
   output at tt, 76 mV above at ss_cold and 42 mV below at ff_hot (mirror_lag bench, channel in
   unity feedback at a 0.40 V common mode). The regulated cascode sets the fold at one Vgs of the
   boost device, which follows the corner, while the channel's output follows its input. The
   replica's gm still stays within 0.33% of the channel's at all three corners, because the
   pair's output conductance is small. The diode side stays within 2 mV.

Compression kept in the budget
   The chord gm between the two chop states falls below the small-signal gm by 0.67% (36 mV step)
   to 0.83% (40 mV) at tt, 0.94 to 1.15% at ss_cold and 0.51 to 0.62% at ff_hot (compression
   bench, schematic). The term has one sign and follows the pair's inversion level, so it is kept
   as a budgeted term. A 20 mV step would cut it by four but halve the window's signal per 1%
   against the latch's offset.

Plate A parasitic kept in the budget
   The packets' chop difference exceeds the device's C times the difference of Vs by 0.38% at tt,
   0.42% at ss_cold and 0.34% at ff_hot, an effective 7 to 11 fF on plate A (plate_parasitic
   bench, schematic, ideal taps). The trim bench reads the device's plate-to-plate capacitance
   alone, so the term shows as a one-sign gm error and is kept in the budget. Holding plate A at
   the middle tap in phase 1 and chopping plate B alone would take it out, since plate A's swing
   then no longer follows the chop. Plate B's taps would then move to 0.36 and 0.44 V to keep
   the 40 mV step. That change belongs to the switched capacitor cell and was
   not tried.
