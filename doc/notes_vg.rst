Virtual ground, reset and latch
==============================

Virtual-ground lag
   The virtual ground lags the replica's current by I / (2 pi fu Cint), where fu is the OTA's
   own unity-gain frequency, so every packet carries C x (Vs + lag) and the loop trims gm high
   by f C / (2 pi fu Cint). With the first stage at 10 uA (gm1 of 78 uS at tt) the vg_lag deck
   of the budget configuration read 0.86% at tt and 1.20% at ss_cold (schematic, integrator of
   commit 743f42d). The first stage now runs 40 uA into a W = 120 um pair (about 300 uS), the
   OTA's unity-gain frequency is about 1 GHz, and the same deck reads 0.23%
   at tt and ss_cold. Cint stays 0.4 pF, so a 1% gm error still gives about 14 mV at the latch.
   A larger Cint would have needed less bandwidth, but 0.55 pF already leaves under 9 mV per 1%
   at -20 C.

   Doubling the pair's width together with its current bought no bandwidth. Its drain
   capacitance lands on the second stage's gate and pulled the second pole down, so the loop
   lost 11 degrees at ff_hot for the same fu.

Capacitor on the virtual ground
   The loop's crossover is the feedback factor Cint / (Cint + Cvg) times fu, and it must stay
   well below the second stage's pole (31 to 38 MHz in hold). With fu raised, Cvg grew from
   4 pF to 16 pF (90 um square). Returned to ground, a 16 pF Cvg railed the integrator. Plate B's
   packet kicks vref, and the OTA drove vout 40 times as far to make vg follow, so vout swung
   430 mV within each phase 2 at tt and came within 0.15 V of ground. vref's drift after cal_en railed the first
   window in the same way. Cvg now sits between vg and vref. The OTA sees only the voltage
   across it, so the feedback factor is unchanged, and vref's movements carry vg with them.

Reset of the integrator
   In reset, with Cint shorted through 10 kOhm, the loop kept only 31 degrees at tt and 17.5 at
   ff_hot. The resistor makes a pole and a zero in the feedback factor, and crossover fell
   between them. Two changes fix it. The switched capacitor now sends plate A's phase 2 to vref
   while rst is high, so the 1.2 pF no longer lands on vg and vout together in reset, and phase 1
   still recharges both plates every period. With no reset packet left to clear, the resistor
   could grow to 100 kOhm, which puts the zero a decade below crossover. Cint then empties with
   a 40 ns time constant, under 0.1% of its charge in the 300 ns of reset.

   A 100 kOhm resistor alone cannot pull back a vg that a clipped window or a cold start has
   left far off, since it must then discharge the 16 pF on vg, a 1.6 us time constant. Two
   lvt diodes across the resistor take over beyond a few hundred mV, and a vg that started at
   1.66 V came back within 200 ns of the first reset. Near balance they are off.

   The integrator_loop bench now prints every state under pm_deg: phase 2 closed onto vg,
   phase 2 open (hold, which phase 1 is too, seen from vg), and reset with phase 2 closed onto
   vref and open. The worst is 69.7 degrees at tt, 71.6 at ss_cold and 65.3 at ff_hot, and
   72.6, 64.3, 74.1 and 63.6 degrees at the crossings ss_cold_2v0, ff_hot_1v6,
   tt_passives_high and tt_passives_low (schematic). The latch is now the bench's load in place
   of a 10 fF capacitor.

Latch on the running integrator
   The latch bench drives the latch from the integrator with its OTA running. Each decision
   resets Cint, puts a known charge on vg from the replica's input, and strobes. At tt the
   latch makes every 1 mV decision right and resolves in 0.4 ns. The strobe's kickback moves
   vout - vg by under 5 uV (about 2 aC on the summing node), because the preamplifier's cascoded
   pair shields both inputs. The preamplifier's start leaves about 17 fC on the summing node
   (44 mV on Cint). The search and every check start the preamplifier with cal_en, which also
   starts reset, so that charge is cleared before the first window. Opening the reset switch
   leaves 4.3 mV on vout - vg, a one-sign offset of the comparison of about 0.3% of gm, which
   the bench cancels before its 1 mV decisions.

Whole loop after the lag fix
   The trim bench at tt (schematic, no mismatch) still locks at code 29 with the held gm 4.73%
   above f x C, as with the integrator of commit 743f42d, because the held gm depends on the
   code alone. The windows near balance did not move the way the lag deck predicts. At codes 28,
   29 and 30 they read -25.4, -15.1 and +8.2 mV, against -14.1, -6.2 and +21.4 mV with the old
   integrator, so the balance, interpolated between codes 29 and 30, moved from 29.2 to 29.7,
   about 1% of gm higher. The lag deck with Cint flipped as in the loop reads 0.21% against
   0.84%, and its packet charge over replica charge fell by 1.4%, which should have moved the
   balance about 1.4% lower. The trim bench's own packet ratio fell by about 0.9%. The cause of
   the difference is not found yet, so the lag fix is not yet shown to lower the trimmed gm.
