Budget of the trimmed gm error
==============================

The search balances the replica's window charge against the switched capacitor's packets, and
every charge that reaches the virtual ground other than those two moves the balance. This note
gives each term of that error at the balance, the sum against the loop's own balance, and the
failures met while closing it. All figures are schematic runs without mismatch.

Running the budget benches
   Each term has a bench in the budget configuration. You run one term at one corner with
   ``signoff sim benches/budget.toml NAME --corner tt``. Each figure is in percent of gm and is
   positive when the term makes the loop trim gm high.

   The core benches (``cvg_reversal``, ``replica_charge``, ``latch_charge`` and
   ``window_balance``) run the calibration core of the top level with a bench vbp and a bench
   current into the replica's tail-bias diode. Each runs four windows at two tails, 2.3 uA and
   2.8 uA, reads the last two windows 1 ns before the strobe as the latch does, and interpolates
   its figure to the tail where the window reads zero. It takes 5 to 7 minutes at tt on one
   thread. The bench fails when the two tails do not bracket the balance.

Budget at the balance
   The table gives each term at the window's balance. The terms measured on the replica alone
   come from the mirror_lag, compression and plate_parasitic benches (schematic, diode-connected
   mirror), which are not yet in this configuration.

   =====================================  ==========  ============  ===================
   Term                                   tt (%)      ss_cold (%)   Bench
   =====================================  ==========  ============  ===================
   Replica mirror lag                     +1.38       +1.27         mirror_lag
   Compression, 36 mV chord               +0.67       +0.94         compression
   Mirror swap glitch                     -0.24                     mirror_lag
   Replica charge, all of the above       +1.67       +2.40         replica_charge
   Virtual ground's load at reversals     +1.50       +1.55         cvg_reversal
   Virtual-ground lag in the packets      +0.23       +0.23         vg_lag
   Plate A parasitic                      +0.38       +0.42         plate_parasitic
   Latch preamplifier's gate charge       +0.19       +0.16         latch_charge
   Sum of the core terms                  +3.97       +4.76
   Core window balance                    +4.21       +4.95         window_balance
   Whole loop's balance                   +4.39       +4.85         trim loop, see below
   Trimmed gm, lock code and half unit    +4.73       +3.94         held deck
   =====================================  ==========  ============  ===================

   The replica charge compares the replica's own charge over the window with the held gm times
   12 periods of the held steps. It holds the mirror lag, the compression and the swap glitch
   together, and reads +1.67% at tt against +1.81% from their separate benches. The sum of the
   core terms adds the replica charge, the reversal term, the lag, the plate parasitic and the
   latch. It falls 0.24% short of the core's own balance at tt and 0.19% at ss_cold.
   At ss_cold the replica charge reads +2.40% against +2.21% from the mirror lag and the
   compression alone.

   The whole loop's balance comes from the windows of a hand-run copy of the trim loop deck at
   codes 29 and 30 at tt (-5.46 and +14.24 mV at the strobe) and 25 and 26 at ss_cold (-17.65 and
   +0.38 mV), against the held gm of those codes with the half unit off (+3.94% and +5.58% at tt,
   +3.05% and +4.89% at ss_cold). It sits 0.18% above the core's balance at tt and 0.10% below
   it at ss_cold, within one window's numerical noise (see below). The trimmed gm is the held
   deck's at the lock code with the half unit on, from the trim bench at tt and from the same
   held deck run by hand on the loop's lock at ss_cold.

Virtual ground's load charged at each chop reversal
   The loop trimmed gm about 1.5% higher than the listed terms explained. The virtual ground
   lags vref by a voltage that follows the replica's current, so it reverses at each chop
   reversal. The 16 pF between vg and vref must then take 16 pF times twice the lag, and the OTA
   draws that charge through Cint in the new segment's orientation. Both reversals of a window add
   in the same sign, and the lag's rise after reset release and its fall after the dump cancel.
   The term is 1.50% at tt at the core's balance and 1.24 to 1.63% in the loop's windows at codes
   28 to 30 (cvg_reversal bench, and the same measure on the loop run). A probe with the
   capacitor halved to 8 pF moved the window by +7.7 mV and the term from 1.10% to 0.53% at a
   2.4 uA tail, which confirms it.

   The term also explains why the lag fix bought nothing. The lag in each packet fell from 0.86%
   to 0.23% because the OTA got faster, but Cvg grew from 4 pF to 16 pF to keep the loop's
   crossover, and the reversal term grows with Cvg. The old 4 pF went to ground, where vref's
   own movement with the chop also charged it, and its share was not measured.
   For a large Cvg the two terms together approach f / (6 pi fc) of gm by a first-order
   estimate, where fc is the integrator loop's crossover. That is about 1.5% for 35 MHz, against
   1.73% measured, so only a faster loop lowers them. Why the old comparison's balance sat about
   0.75% lower than today's is still not explained.

   No fix was tried. A smaller Cvg halves the term but raises the crossover into the second
   stage's pole. The term has one sign and follows the loop's crossover over the corners, so it
   is a candidate for the correction capacitor that the architecture's budget already names for
   the compression and the plate parasitic.

Balance read against the locked code's gm
   The windows near balance put the balance at code 29.7 at tt, which was read as 5.7% of gm
   against the held gm of code 29. That held gm is taken with the half unit on (+4.73%), while
   the search's windows run with it off, where code 29 gives +3.94% and code 30 +5.58% (held deck
   with lock low). Read against these, the windows place the balance half a step lower.

Windows read at the dump instead of the strobe
   The trim bench reads each window's result at the dump, but the latch decides 17 to 28 ns
   later, when vout - vg has moved by +4.2 to +4.8 mV at tt and ss_cold. Most of the move is the
   lag's charge on Cvg coming back into Cint once the replica is steered to the dump. At ss_cold
   the window at code 26 read -4.20 mV at the dump and +0.38 mV at the strobe, so the latch
   cleared the bit and the loop locked at 25 (+3.94% with the half unit), where the reading at
   the dump says 26. You should read the windows 1 ns before the strobe, as the budget's core
   benches do.
   The trim bench's own reading was left as it is.

One window of the loop carries 5 mV of numerical noise
   The same trim loop deck, run once with zero-volt meters on the virtual ground's branches,
   read +9.89 mV at code 30 where the trim bench's run read +4.63 mV. A single window's reading
   therefore carries about 5 mV, 0.4% of gm, of numerical noise at the loop's 2.5 ns step, and
   terms below that cannot be told apart in one window of the loop. The core benches read two
   windows at two tails instead.

Meters on the virtual ground ring
   With zero-volt meters on the packets' switch and on Cvg, the trapezoidal rule rings at about
   20 uA between the two from step to step, and the split between the packets and Cvg then
   depends on where Cint's sign changes. The reversal term is therefore taken from vg - vref at
   quiet instants and the capacitance of Cvg, not from the meters.

Core windows at ff_hot
   The core benches have no figure at ff_hot. With the requests 0.5 ns after the clock edge,
   the strobe came in one window of four. The benches now change the requests 10 ns after the
   edge, which moved the tt figures by up to 0.08%, but at ff_hot the window of the 2.8 uA tail
   then held 13 packets, and its reading was no search window. The benches now refuse a window
   that does not hold 12 packets. The bench's requests are sources, not the logic's flops, and
   at ff_hot the clock generator's retiming of them was not traced.

What the budget leaves open
   The loop's replica side read 2.1 to 2.3% at codes 29 and 30 against 1.67% on the core. The
   loop's reference and array feed the replica, where the core has a bench vbp and tail, and the
   0.4 to 0.6% between them was not traced. No fix of any term was tried. The ss_cold column's replica-only terms come from
   the replica's own benches at ss_cold, and the swap glitch there was not read.
