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
   to +0.6% over the corners, against +0.28% (tt), +0.33% (ss_cold) and +1.36% (ff_hot) with
   the channel's own mirror. The cause
   is the short device's larger output conductance: the mirror's output drain sits about 0.17 V
   below its diode, as in the channel, so the systematic mirror gain differs from the channel's
   and the swap does not cancel it. The diode-side drain also moves by -8 to +51 mV from the
   channel's. No short mirror was kept, and the replica now keeps the channel's devices with a
   gate buffer (below).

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

Buffered replica mirror
   The replica keeps the channel's W = 2 um, L = 4 um mirror devices and drives both gates from a
   unity-gain buffer, a pfet_01v8_lvt pair of W = 10 um, L = 1.5 um on 2.4 uA from two copies of
   vbp, with its feedback device on the gates. The diode side's drain therefore sits at the gates'
   level, as in the channel's diode, and the swap still exchanges the two devices once a window.
   A series 0.3 pF and 30 kOhm from the diode side's drain to the gates damps the loop, with the
   resistor on the gates' side. On the drain's side its own capacitance cost 0.03% more lag at
   tt. The table gives the mirror_lag bench (schematic) with this mirror.

   ========  ===========  ===============  ============  =============  ===============
   Corner    Lag (%)      Diode side (mV)  gm match (%)  Overshoot (%)  Gates (%)
   ========  ===========  ===============  ============  =============  ===============
   tt        0.56         -2.2             +0.27         8.1            13.0
   ss_cold   0.51         -2.1             +0.32         6.1            10.9
   ff_hot    0.69         -3.4             +1.35         7.4            14.1
   ========  ===========  ===============  ============  =============  ===============

   The lag was 1.38%, 1.27% and 1.50% with the diode-connected mirror. Overshoot is the replica's
   output current at the two chop reversals against its step, and the gate overshoot is the gates'
   own at the first reversal. The buffer draws 2.4 uA at tt, 1.9 uA at ss_cold and 3.0 uA at
   ff_hot (the deck's operating point). The ff_hot gm match of +1.35% was already +1.36% with the
   diode-connected mirror, so it does not come from the buffer. At ff_hot the bench channel's own
   gm moves from 9.79 uS to 10.30 uS as its common mode goes from 0.36 V to 0.44 V, while the
   replica's stays at 10.25 uS, so the match reads +4.6% at 0.36 V and -0.5% at 0.44 V (scratch
   copies of the mirror_lag deck at ff_hot). The ff_hot figure therefore depends on where the
   bench holds the channel, and the cause of the channel's slope is still open.

Buffer offset
   The buffer's offset moves the diode side's drain against the gates and carries no current,
   because the damping capacitor blocks DC. Both mirror devices take the diode role with the
   same drain level, so the swap does not cancel this term. It costs 0.0077% of gm per mV of
   offset at tt (mirror_lag bench with 10 mV forced each way, +0.20% and +0.34% against +0.27%).
   No mismatch samples of the buffer were run.

Remaining lag of the buffered mirror
   More buffer current does not lower the lag. With 3.6 uA, or with the damping resistor from
   15 to 60 kOhm, the lag stayed at 0.58% at tt while the overshoot changed (resistor on the
   drain's side). Each reversal moves
   the diode side's drain with the gates by about 30 mV, and the pair's signal current charges
   that node's own capacitance. An extra 10 fF there added 0.11% of lag, so the node holds about
   20 fF of effective load (pair drain, swap switches, wire, buffer input, damping resistor).
   Together with the pair's floor of about 0.35%, this sets the 0.51 to 0.69%. The drain must
   follow the gates for the replica's gm to match the channel's, so holding it still is no way
   out. A servo that held it at a copy of the diode level moved the replica's gm by +1.0% at tt
   and oscillated.

Trim loop with the buffered mirror
   The whole loop at tt locks at code 28 with a gm error of +3.07% (trim bench, tt, no mismatch
   samples, schematic). Its six windows read +60.6, -211.1, -74.4, -5.8, +29.9 and +12.0 mV at
   trial codes 32, 16, 24, 28, 30 and 29, so the balance lies between codes 28 and 29, about a
   third of the way up by interpolation. The same run with the diode-connected mirror locks at
   code 29 with +4.73%, its windows reading +46.9, -219.9, -86.2, -16.2, +13.6 and -5.7 mV and
   its balance lying between codes 29 and 30. The buffer thus moves the balance down by about one
   code. The held replica balances at code 26.65 with a gm error of -0.29% at the held code 26
   (replica_held bench, tt) with either mirror, since the buffer moves no DC level.
