Design notes
============

These notes record where the circuits depart from the architecture, and every design failure
met while building them, each with its cause and its fix. Figures are from schematic runs of the
block benches named in each note.

Departures from the architecture
--------------------------------

Tail-bias diode
   The replica's and the channels' tail-bias diode and tail are pfet_01v8 of W = 160 um and
   L = 4 um, which keeps the W/L of the earlier W = 40 um, L = 1 um devices and cuts their
   mismatch to 0.65% of tail current. Near threshold at gm/Id of about 20, the smaller devices
   gave 2.6% between two copies. Vsg is 1.11 V at ss_cold, 1.01 V at tt and 0.89 V at ff_hot
   (2.4 uA), so the diode leaves 0.49 V at 1.6 V and ss_cold rather than the 0.55 V of the
   architecture. A first choice of W = 8 um and L = 5 um had left only 0.29 V.

ref_ok thresholds
   The core-current check of ref_ok is taken from the start-up sense node. An early run that
   scaled the core current put its trip at 42 to 55% of nominal at the three corners, but that
   run was not kept. The model bench, which forces vbp from the bench, puts it at 0.57 uA at tt,
   0.34 uA at ss_cold and 0.84 uA at ff_hot. Against each corner's own core current (2.02, 1.60
   and 2.63 uA, ref_startup bench) that is 21 to 32%, against the plan's half, and this stays
   open in the pending list. The headroom check compares a W = 20 um,
   L = 4 um copy of the channel's tail-bias diode at 0.3 uA with the threshold of an lvt NMOS, so
   ref_ok rises where a channel diode at 2.4 uA leaves 0.46 V at ss_cold, 0.42 V at tt and
   0.38 V at ff_hot rather than a flat 0.45 V (headroom_trip bench, slow ramps). The array's own
   stack needs less at tt and ff_hot. At ss_cold ref_ok rises at 1.568 V, only 32 mV below the
   lowest supply. About 20 mV of hysteresis keeps a slow or noisy ramp from toggling ref_ok and
   resetting the search.

Reference cascodes
   The K = 4 drains of the reference core carry an lvt NMOS cascode biased from a standard
   threshold diode at 1/40 of the core current. The PMOS copy carries a pfet_01v8_lvt cascode
   whose gate is the tail-bias diode copy of the ref_ok check, which tracks vdda and saves a bias
   branch. vbp stays the gate of the uncascoded W = 8 um, L = 2 um diode that every block mirrors.

ref_ok supply detector
   A supply detector holds ref_ok low until vdda passes about 1.3 V at tt (1.15 V at ff_hot,
   1.45 V at ss_cold). Without it, the headroom check reads full headroom while the pfet_01v8
   pull-ups are still off below their threshold. It draws no static current once tripped.

Trim DAC base and rounding unit
   The base is 13 units (0.325 I0). The half-LSB unit is two units in series. The dump is an lvt
   diode the size of the array's master, so that a steered unit sees the same drain voltage on
   either side.

Replica output fold
   A PMOS cascode straight under the replica's pair would leave rout at most about 0.55 V at
   ff_hot, because the pair's source sits only about 0.8 V above ground, while the integrator's
   swing wants vref at 0.7 V or more. The replica folds its output through an NMOS common-gate
   cascode with its own source and sink, so rout can sit anywhere from 0.6 V to 0.2 V below
   vdda. The cascode is regulated by a common-source boost device (nfet_01v8_lvt W = 8 um,
   L = 0.5 um) on the 0.5 uA cascode bias. A plain cascode left 1/gm of 40 kOhm at the fold
   against 3 MOhm of device output resistance, and the replica lost 1.3% of its current at tt
   and 1.6% at ss_cold. With the boost the replica's gm is within 0.3% of a channel's at the
   same bias at the three corners (replica_held bench, schematic).

Two-stage integrator
   The integrator OTA is a two-stage Miller amplifier with a 40 uA first stage. During the search
   it draws about 27 uA more than the 95 uA of its first cut (bench supply at tt), where the
   architecture has a single stage of 20 uA. The virtual ground must follow the
   replica's current, and the error it leaves at the end of each phi2 is a gain error of every
   packet that the chop cannot cancel (see "Packet gain error" below). The specification bounds
   supply current only when locked, and the amplifier is off after lock.

Capacitor on the virtual ground
   A 16 pF capacitor from vg to vref brings the feedback factor with phi2 open close to its value
   with phi2 closed, so that one compensation holds 60 degrees of phase margin in every state.
   It sits on vref rather than ground, so that vref's kick from plate B's packets carries vg
   with it instead of driving vout.

Reset through a resistor
   Reset shorts Cint through 100 kOhm with two lvt diodes across it, because a hard short puts
   the vg capacitor on the output of the two stages, which then oscillate. While rst is high the
   switched capacitor sends plate A's phase 2 to vref instead of vg, so the 1.2 pF does not
   load vg and vout together and no reset packet has to leave Cint. The replica's current is
   dumped during reset as well, since through that resistor it would leave gm x Vs x R on Cint.

Differential hold capacitor
   The replica's hold capacitor is one 0.2 pF MIM between vinp and vinn. With capacitors to
   ground, the switches' charge injection pulled the gates' common mode down to 0.27 V at tt and
   0.20 V at ff_hot, and gm fell by 6%. Dummies on the plate side of the phi1 switches remove most
   of what is left.

Replica current
   The replica draws 7.9 uA against the 4.8 uA of the plan, for its 1.2 uA fold source and sink
   and 0.5 uA of cascode bias. The locked supply current still has a wide margin.

Latch preamplifier
   The latch has a cascoded, resistor-loaded preamplifier ahead of the StrongARM stage. It draws
   about 3 uA while cal_en is high and nothing after lock. Without it the StrongARM's kickback
   landed unequally on vout (0.15 to 0.3 pF) and on vref (1 pF, decoupled), and the latch read
   wrong by tens of millivolts. The preamplifier makes the kick common to both inputs.

Phase enable
   The phases are enabled by a run request that the SAR drops for clock 15. The clock generator
   retimes it, with the reset and dump requests, in the gap between phi1 and phi1s, through a
   kit delay cell after the end of raw phi1 and a NAND set-reset latch. phi1 runs in every
   period. phi1s and phi2 of clock 15 are suppressed. The flip and swap requests are retimed at
   the opening of raw phi1s, where the replica's current reverses.

Phase durations
   The phase widths follow res_high_po, cap_mim_m3_1 and the receiver threshold. They stretch by
   about 1.45 at ss_cold and shrink by about 0.75 at ff_hot (phi1 of 29.9 ns and 15.7 ns, phi2 of
   43.5 ns and 70.8 ns). Order and non-overlap hold at both.

Mirror swap
   The replica's two NMOS mirror devices, the channel's W = 2 um, L = 4 um pair, exchange the
   roles of diode and output through four lvt drain switches below the fold. A unity-gain
   buffer drives both gates, as the note on the buffered replica mirror below describes. The SAR raises
   swap at the phi1s of clock 9 and drops it at the phi1s of clock 0, inside the next reset, so
   the mirror runs + + - - against the chop's + - - + and both its gain error and its offset
   cancel. The two swap states differ in gm by up to 3.6% over mismatch samples, and their mean
   stays within 1% of the balance (replica_held bench, 10 samples at each corner). The trim
   bench takes gm as the mean of the two states.

Shorter settling wait
   The SAR waits two bit periods (3.2 us) after cal_en rises, not four. The window that starts
   two periods after cal_en reads within 1.6 mV (tt) and 2.2 mV (ss_cold) of the settled
   windows, as the note on the first windows after cal_en below gives, and lock comes 3.2 us
   earlier than with four.

Strobe on the falling clock edge
   The strobe is retimed by a kit flop on the falling edge of the bench clock in clock 15, 15 to
   33 ns after the dump over the corners rather than 12.5 ns. A strobe from an internal kit-cell
   edge fell inside one long time step, and the StrongARM then read -27 mV as high.

Supply-ripple cancellation
   vbp's estimated wiring lands on vdda, since its wiring is shielded by a vdda-tied plane. An
   80 fF MIM capacitor from vdda into the reference core's degeneration node lowers the core
   current by as much as vbp's remaining capacitance to ground raises it. Because gm times R is
   fixed in a constant-gm cell, the cancellation tracks over the corners. The output's response
   to 100 kHz supply ripple falls from 3.56%/V to 0.40 to 0.55%/V at the three corners (ripple
   and ripple_ac benches, schematic). Its value depends on the DAC's own 20 fF of vbp wiring to
   vss.

Random start state
   Verilator's own random reset cannot be switched on here, because ngspice's d_cosim shim builds
   the model in a fresh context without calling randReset. The random-start run therefore
   verilates a bench-only wrapper of the SAR that overwrites every register with a word drawn
   from a seed at time zero, so that the first operating point and the first clock period see
   that state.

Local bias of the calibration blocks
   The step source and the integrator no longer switch anything on vbp. Each copies vbp through
   a W = 8 um, L = 8 um device of 0.5 uA that stays in saturation at all times, steered by
   cal_en either into a local NMOS mirror or into a dump. The local mirror sets a local PMOS
   diode at the level of vbp, which the block's own devices copy, and cal_en pulls that diode
   to vdda while the block is idle. This costs 1 uA while locked.

Design failures
---------------

Long devices would not simulate
   Devices of L = 30 um failed to simulate, because the kit's MOS models stop at L = 20.2 um.
   Such devices are now repeated in series.

ref_ok rose during the ramp
   ref_ok went high between 0.9 V and 1.3 V on a supply ramp, because the pfet_01v8 pull-ups are
   off below their threshold and a diode copy that carries no current reads full headroom. The
   fail-low current check, the supply detector and a hold-down on the diode copy fixed it.

Supply detector tripped early
   The supply detector latched high at the start of the ramp, and later tripped before the sense
   pull-ups conducted at ff_hot. A skewed inverter and a 13 to 1 ratio of pull-up to pull-down
   fixed it.

Diode copy lagged the ramp
   A W = 8 um, L = 40 um diode copy (2.6 pF) lagged the 10 us ramp, and a narrow W = 1 um,
   L = 5 um copy read 75 mV too much headroom. Four devices in series fixed both.

DAC units too strong
   A DAC unit of W = 1 um and L = 8 um gave 129 nA and W = 0.5 um, L = 8 um gave 99 nA, through
   narrow-width effects, against the 60 nA LSB. W = 0.5 um and L = 13.3 um gives 60 nA.

Array lost current at 0.45 V
   With L = 1 um cascodes biased from a W = 0.42 um, L = 4 um diode, an output lost 1.05% at
   0.45 V at ss_cold. W = 20 um, L = 2 um cascodes and an L = 6 um bias diode bring it to 0.21%.

Output current moved with the supply
   At code 32 and tt, the output current moved 4.3% from 1.6 V to 2.0 V, against the 2% of the
   specification, because the reference core had no cascodes and its current moved from
   1.93 uA to 2.07 uA.
   The fix is the pair of cascodes described above. The reference now moves 0.3% and an output
   0.23% at most over codes 0, 32 and 63 at the three corners (ref_supply).

Narrow-width mismatch in ratioed mirrors
   A W = 32 um source against a W = 8 um diode, and a W = 24 um tail against a W = 2 um diode, gave
   the wrong currents and the folding nodes collapsed. Ratioed bias mirrors are now built from
   unit devices.

vref follower out of headroom
   An NMOS flipped follower for vref sat in triode with vref near 0.75 V. A PMOS flipped follower
   replaced it.

Packet gain error
   The first core balanced 14.7% above f x C at tt. While the replica's current flows, a
   single-stage OTA of transconductance gm needs an input error of I_rep (1 + C_L / Cint) / gm to
   carry it, so the virtual ground ended each phi2 about 3.5 mV from vref in the sign of the
   chop. The plates kept C times that error, each packet came out about 9.5% large, and the chop
   does not cancel it. With a two-stage OTA the lag is gm_rep Cc / (gm1 Cint) of the step, which
   needs a unity-gain frequency above 500 MHz. The two-stage integrator brings the core's balance
   to 2.9% above f x C at tt, 3.6% at ss_cold and 4.7% at ff_hot (core run, bench bias).

Slow replica mirror
   A replica mirror of W = 2 um and L = 4 um (4.8 ns) lost charge at each chop, about 1.2% of gm,
   and the first cut used a W = 1 um, L = 1 um mirror instead. That mirror was no copy of the
   channel's and gave about 5.8% sigma of gm, which the chop does not cancel. The replica now has
   the channel's mirror with the swap described above. That mirror's lag, 1.38% of gm at tt in
   one sign over the two reversals of a window, is now cut to 0.56% by the gate buffer.

Replica offset current
   A narrow fold sink scaled its current by 1.7 and gave an offset current as large as the signal.
   Matched 1 to 1 sink and source devices cut it from 0.46 uA to 0.09 uA.

Integrator loop bench had no bias point
   The first loop bench forced the flip switches and found no operating point at ss_cold,
   because Cint gives no DC feedback. The bench now closes the loop at DC through a 1 GH
   inductor, breaks it between vout and Cint, and injects voltage and current in turn.

ref_ok current check tripped low
   The current check first tripped at 15 to 30% of nominal because the start-up sense device was
   too strong against its pull-up. Narrowed to W = 1.4 um it tripped at 42 to 55% in the same
   early run, and the start-up leg still turns fully off (5 pA at ff_hot). The model bench's
   forced-vbp sweep reads 21 to 32%, as the note on the ref_ok thresholds says.

   A sense device of W = 0.8 um, tried on a copy of commit dae8164, moved the trip to 1.06 uA
   at tt, 53% of nominal (the model bench's forced-vbp deck). At ss, -20 C and 2.0 V, however,
   the sense node then never fell. The start-up leg stayed on and leaked 0.1 uA into vbp, and
   ref_ok stayed low, so the search would never start (ref_startup and cal_enable benches at
   the crossings, schematic). The three long pull-ups carry more current as the supply rises,
   while the core current barely moves, so with this pull-up no single width trips at half of
   nominal over the whole supply range and still releases ref_ok at 2.0 V. The design keeps
   W = 1.4 um. A pull-up that follows a supply-independent current would be needed.

Latch favoured its last decision
   The kit nand2 SR latch loaded the two StrongARM outputs differently depending on the held
   state, so the latch favoured its previous decision by more than 1 mV. Equal inverter buffers
   ahead of a NOR SR latch fixed it.

Phases overlapped at ss_cold
   The delay line was first reset by the clock's falling edge. At ss_cold phi1s outlived the
   clock's high time and overlapped phi2. The line now runs from each gated clock edge to the
   end of its own last stage, as described under "Start flop cleared itself" below.

Phase gap shrank at ss_cold
   The gap from phi1s to phi2 fell to 1.1 ns at ss_cold, because each stage started from a slow
   receiver edge. Each stage now starts from a kit inverter's edge.

Latch drew current after lock
   After lock the delay line ran one more period, which dropped strobe and restarted the
   preamplifier, 3.4 uA in all. The preamplifier is now enabled by cal_en, so it is off after
   lock whatever strobe does.

Benches lost decisions at long time steps
   With ngspice's time step capped at 5 ns, the kit flip-flops that retimed rst, flip, dump and
   strobe toggled with a steady input, and the first whole-loop run locked 10% high. The first
   cut therefore capped the step at 0.5 ns, which cost 16 CPU-minutes a trim run and 40 a
   startup run. The retiming is now free of races (see the notes that follow), and the loop
   runs at a 2.5 ns cap with xtrtol 3, which takes 4,895 accepted and 1,675 rejected points and
   35,090 iterations for the first 3 us at tt against 12,351, 3,346 and 65,927 before.
   xtrtol 7 stays unusable: windows differed by more than 100 mV between 5 ns and 2.5 ns caps,
   because the virtual ground's settling in each phi2 was simulated several percent wrong.

Loop runs over their CPU budget
   The plan budgets 6 CPU-minutes for a trim run and 15 for a startup run at tt. Five attempts
   are recorded, each judged by the loop's decisions at tt against the run it would replace
   (schematic with the extracted array, `rusage all` after the transient).

   #. Races out of the sequence, a 2.5 ns cap and xtrtol 3, as the note above says. With the
      first replica a trim run took 6.1 CPU-minutes and a startup run 14.2, alone. With the
      channel's copy as replica, a trim run at tt took 8.5 CPU-minutes with the helpers' runs
      beside it (27,481 accepted and 8,961 rejected points, 194,089 iterations, 72% of the time
      in device evaluation), and a startup run 22.6 in CI.
   #. Looser time-step control, each from the same deck. xtrtol 5 and 7, chgtol 3e-14 and
      1e-13 all broke the search: packets of 0.08 to 0.17 or 1.12 to 1.19 of C x Vs, codes 36
      to 40 instead of 28, or only four deciding windows. The switched capacitor's charge
      sharing and the clock generator's edges need the default charge tolerance. vntol 1e-5
      with abstol 1e-11 was slower, over 20 CPU-minutes before it was stopped at 18.5 us.
      itl4 40 left every count unchanged, so the rejected points come from the truncation
      error and not from failed iterations.
   #. The KLU solver (`options = "klu"` in the sign-off configuration), which left the points
      and iterations as they were and cut the matrix factor time over the first 3 us at tt
      from 25.0 to 6.9 s, and the slice from about 130 CPU-seconds to 94, run side by
      side. A whole trim run at tt gave code 28 and gm +3.0812% as before, with deciding
      windows within 6 mV of the default solver's. In CI on a clean clone at commit a3761b6,
      however, the loop locked at code 36 at ff_hot (gm +21.2%) in both the trim and the model
      bench. Its first deciding window agreed in sign with the default solver's, and with the
      same code its second read +570 mV against -194 mV. One mismatch sample's held deck read
      gm 2243% off, and the integrator loop's operating point at tt converged only through
      the transient fallback and gave no unity-gain frequency. The same trim run at ff_hot
      with the default solver locked at code 24 with gm +1.94%, as before. KLU is therefore
      not used. That CI run took 53.3 minutes and 256 CPU-minutes.

   #. Gear integration (`option method=gear` in the loop deck). A whole trim run at tt at
      commit dae8164 took 45,176 accepted and 17,043 rejected points, 308,454 iterations and
      1,059 s of transient against 27,481, 8,961, 194,089 and 530 s for the default
      trapezoidal rule run beside it. It locked at code 28 with gm +3.0812% as before, but
      the smallest packet fell to 0.85 of C x Vs from 0.97. It is not used.
   #. Device bypass (`option bypass=1` in the loop deck), which skips the evaluation of a
      device whose terminal voltages moved less than the tolerances. Over the first 3 us at
      tt it cut the transient from 97 to 53 s with the same points, but it moved the slow
      bias nodes by up to 14 mV against the default run, and a whole trim run at tt took
      557 s, locked at code 29 instead of 28, and failed the bench's sentinel check (iout0
      0.49 mV apart between the search and the held deck, which runs without bypass). It is
      not used.

   The budget stays out of reach, and the best figures are those of the first attempt, which
   the README gives from the last CI run. Each 100 ns clock period takes about 170 time points,
   most of them at the edges of the clock generator's delay line, whose 259 kit transistors
   switch in every period. A clock generator with fewer stages is the lever left.

Clock gate passed a runt at lock
   The and2 gate on clk_int passed a pulse of about 0.5 ns when cal_en changed on the same
   edge, and the start flop took it. The kit's latch-based clock gate (dlclkp) now passes or
   stops each edge whole.

Start flop cleared itself
   The start flop was cleared by the end of its own delay line, a reset pulse of about 3.8 ns
   that a coarse time step never resolved. A toggle flop on the gated clock and a set-reset copy
   of it taken at the last stage now run the line while the two differ, with no reset pulse.

Reset release and dump moved with the phi1s edge
   rst, flip and dump were retimed on raw phi1s, so the window's start and end moved with the
   flops' clock-to-Q while the hold nodes charged. Reset release, the dump and the run request
   now change in the gap after phi1, 0.29 to 0.67 ns after phi1 ends and 1.42 to 3.23 ns before
   phi1s opens over 36 combinations of corner, passives, supply and temperature (clockgen
   bench). The flips and the swap change 0.06 to 0.16 ns after phi1s opens.

Run flop on the edge that ended phi1
   The run flop was clocked by the edge that ends phi1, so it held only while its clock-to-Q
   exceeded the nand3's delay. The run request is now retimed in the gap with reset and dump.

Latch cut its own preamplifier
   The first StrongARM output to cross stopped the preamplifier while both outputs were still
   falling, so the input difference could vanish before regeneration. The preamplifier now
   follows cal_en. The latch bench decides every 1 mV input right in both signs after either
   earlier decision, in 0.75 ns at worst (ss, passives high, 1.6 V, -20 C).

Kit transparent latch flipped under long steps
   A dlxtp holding the flip request with a steady input dropped flip for 2.2 ns at xtrtol 3 and
   a 2.5 ns cap, so Cint flipped twice and the loop locked at code 22 instead of 31. NAND
   set-reset latches, which no step disturbs while the request equals the stored state, replace
   it.

Stretch limit of gm missed at ss_cold
   With the channel's own replica, the whole loop locks 3.08% above f x C at tt, 5.77% at
   ss_cold and 1.94% at ff_hot, against a balance within 0.3% of f x C in the held deck at the
   lock code (trim and replica_held benches, schematic with the extracted array). The 8% limit
   holds at the three corners and at the crossings, and the 4% stretch limit holds at tt and
   ff_hot only. The loop's own share of 3 to 6% is the packet gain error described above, which
   is largest where the integrator is slowest, and the mirror's lag at the chop reversals.

Output current follows 100 kHz supply ripple
   The first ripple bench read 198%/V at tt. Most of that was the bench's own ringing, as the
   note on the ripple bench below explains. The circuit's own response is 3.56%/V at tt.

Channel unity-gain frequency spreads with mismatch
   The first cut's replica mirror (W = 1 um, L = 1 um) was no copy of the channel's, and the
   channels' unity-gain frequencies spread from 358.8 kHz to 462.3 kHz over ten samples at tt,
   with 24 of 80 channels outside 380 kHz +-12%. With the channel's own replica, the mirror swap
   and W = 160 um, L = 4 um tail devices, the held deck puts every channel of 30 samples within
   5% of 380 kHz at a perfect trim (replica_held, ten samples at each corner). After the whole
   loop, the channels read 374.5 to 419.4 kHz over the three corners with two samples each
   (trim bench, schematic), inside the specification's 12% but not the 5% that the design aims
   at, because the loop's own 2 to 6% of gm error adds to the channel-to-channel spread. Within
   a sample the channels spread by 1.2 to 1.6% rms, and the sample means by 0.6 to 0.9%.

cal_en reset its own search
   At ss and -20 C from 1.8 V up, a search that started from the operating point never left
   reset. cal_en connected the integrator's idle bias node, held at vdda, straight to vbp, and
   the step's search source left triode at the same edge. vbp jumped by 77 to 80 mV at each
   rising edge of cal_en at every corner (cal_enable bench, schematic), and at ss, -20 C with
   1.8 V and 2.0 V the reference's current check pulled ref_ok low, which reset the SAR and
   dropped cal_en again. The steered copies and local diodes described above bring the jump to
   0.18 mV, and ref_ok stays high at tt, ss_cold, ff_hot and at ss, -20 C with 1.8 V and
   2.0 V (same bench). The trim bench now starts as a chip does, with en rising 0.5 us into a
   settled supply.

Trim samples measured another chip
   The trim bench measured gm and the channels in a second deck whose devices came in another
   order, so a mismatch sample's channels took draws that the search never trimmed. The held
   deck now lists the whole top level and the eight channels in the order of the search deck,
   with the SAR replaced by fixed levels behind the same kit buffers, and drives the replica's
   hold nodes, its swap net and the switched capacitor's plates from the bench. The bench
   refuses a sample whose replica diode or channel diodes differ by more than 0.2 mV between
   the search, 1.5 us after lock, and the held deck. In CI's run of the three corners and ten
   samples at tt they differed by 0.044 mV at most (trim bench, schematic with the extracted
   array).

Ripple bench read integration ringing
   The ripple bench read 198%/V at tt, and about as much with no ripple at all, because a uic
   start with a 100 ns step rings by about 2% and a peak-to-peak read the ringing. The bench
   now starts from the operating point, fits offset, slope and the 100 kHz tone over two whole
   periods, and runs once more with no ripple, which must read under 0.05%/V (it reads about
   1e-11%/V). The real response is then 3.56%/V at tt (ripple bench, schematic), as an .ac run
   of the bias path predicts.


Integrator reset state had little phase margin
   In reset, with Cint shorted through its 10 kOhm resistor and phi2 closed onto vg, the
   integrator's loop kept 31 degrees of phase margin at tt, 17.5 at ff_hot and 19.7 at ff, 85 C
   and 1.6 V (integrator_loop bench at commit dae8164, schematic). The resistor made a pole and
   a zero 14 times apart, and crossover fell between them. Phase 2 now takes plate A to vref
   while rst is high, and the resistor grew to 100 kOhm, as the note on the reset of the
   integrator below explains. The bench then printed every state under pm_deg, with the worst
   at 69.7 degrees at tt, 71.6 at ss_cold and 65.3 at ff_hot, but it read Cint's branch alone,
   as the next note says.

Stability bench missed the latch's path
   The integrator_loop bench forced the flip switches off, tied plate X to vg and broke the loop
   at plate Y, so it read the return ratio of Cint's branch alone. It left out two parts of the
   real loop. The latch preamplifier takes vout and vg on one tail, so its pair couples vout
   onto vg much like a capacitor of half its gate capacitance beside Cint, and the flip
   switches' resistance sits in series with Cint. The bench read about 7.5 degrees high.

   The bench now breaks the loop at a zero-volt probe on the OTA's output, with the second
   stage and the Miller capacitor on one side and everything else on vout on the other. It
   runs eight states, phase 2 closed and open, reset open and held, and Cint straight and
   crossed. With the 16 fF Miller capacitor it read 62.2 degrees at tt, 63.9 at ss_cold and
   57.7 at ff_hot, each in reset, and 56.6 at ff_hot_1v6 and 56.0 at ss_cold_passives_low
   (integrator_loop bench, schematic).

   The Miller capacitor grew from 16 to 20 fF (3.2 um square). It lowers the OTA's unity-gain
   frequency and raises its second pole, so the loop's crossover fell only from 35.4 to
   33.7 MHz at tt while the margin grew by about 7 degrees. The bench now reads 69.1 degrees at
   tt, 70.3 at ss_cold and 64.0 at ff_hot, and 62.6 to 74.4 degrees at the six crossings that
   make crossings runs, the least at ss_cold_passives_low (integrator_loop bench, schematic).
   The virtual-ground lag grew from 0.24% to 0.29% at tt and is 0.27% at ss_cold (vg_lag deck
   of the budget configuration). The trim bench still locks at codes 28, 25 and 24 at tt,
   ss_cold and ff_hot, with gm +3.07%, +3.93% and +1.93% from f x C as before, and the typical
   run's background check moves the outputs by 0.018 LSB against 0.012 before (trim bench,
   schematic with the extracted array).

   Three other changes were tried in the same bench and not kept. An 18 fF capacitor left
   59.0 degrees at ss_cold_passives_low. A 180 kOhm zero resistor with 20 fF gained under a
   degree at the worst crossing and lost 3 at ss_cold. A 300 fF capacitor from the
   preamplifier's tail to ground, tried with 16 fF, lost 2 to 3.5 degrees at each corner, since
   it hangs the pair's gate capacitance on vout instead.

   A scratch deck that wires the calibration core by the top level's instance lines, with the
   real reference, the DAC at code 32, the array and the replica's gates at 0.40 V, reads
   63.7 degrees at ff_hot and 61.7 at ss_cold_passives_low with the 20 fF capacitor. Its
   crossover at ff_hot is 41 MHz against the bench's 30 MHz, because the reference there gives
   more than the bench's 2 uA. The deck is not kept.

Loop probe shipped in the integrator
   The stability bench's zero-volt probe first sat in the integrator cell itself, between the
   second stage's drains and vout. It was a short in every run, but it put an ideal source in a
   shipped analog block, where every chip-level simulation and any LVS of the cell would carry
   it. Nothing in CI looked at the cells' elements, so it went unnoticed.

   The cell ties the second stage, its load and the Miller capacitor to vout again. make types
   out a bench-only copy of the cell with the probe added, which the stability bench includes,
   and a test compares the committed copy with one typed out from the cell. A second test
   fails on any element of the cells that is not a kit device, a wire load or one of the
   logic's bridges. It failed on the probe before the move. The bench reads the same 69.1,
   70.3 and 64.0 degrees at tt, ss_cold and ff_hot as with the probe in the cell
   (integrator_loop bench, schematic).

   The cell without the probe is the same circuit, but it has one node and one branch fewer,
   so the loop deck takes other time steps. At ff_hot the trim bench's deciding window at code
   24 read +2.09 mV against -3.34 mV with the probe, and the search now locks at code 23 with
   gm +0.19% where it locked at 24 with +1.93% (trim bench at commits bc74a6e and c811d68,
   schematic with the extracted array). The first three windows each moved by 4.6 to 5.6 mV,
   about a quarter of a code, so the code-24 decision at ff_hot is a near tie that either code
   may win. The model bench's transistor loop also locks at 23 while the model keeps 24, a code
   error of 1 LSB at the model row's limit. The codes at tt and ss_cold did not move, and the
   typical run's background check moved the outputs by 0.0079 LSB against 0.018 (CI at commit
   c811d68).

Replica output floated after lock
   After lock the integrator is off and the replica's output still carries gm times the step
   held on its gates, about 0.24 uA, into the virtual ground, which nothing held. rout then
   drifted, and through the replica's source device it moved vbp by about 0.1 mV for a few
   microseconds. The integrator now parks rout between checks, as "Replica output parked between
   checks" below says.

ref_ok hysteresis lost in a DC sweep
   The model bench first characterised ref_ok with a DC sweep of vdda. Each point starts from
   the last one's operating point, so the sweep crossed the threshold with no memory and read
   the same supply for the rise and the fall. The bench now ramps vdda up and down over 100 us
   each and reads the rise at 1.427 V and the fall at 1.406 V at tt.

Supply check hid the current check
   On a supply ramp the headroom check rises last, so the ramp never shows the core current at
   which the current check trips. The bench therefore forces vbp from a source and sweeps it,
   reading the trip from the check's own output against the current of a copy of the mirror.

Reference start-up modelled as a delay
   The core's start from en depends on the start-up leg's charge of vbp, which no simple
   equation follows over the corners. The model takes the delay from en to the core current
   and to ref_ok as measured in the bench's start-up transient at the corner being judged.

First window of a code read low
   A window deck that started from the operating point with cal_en rising at its start read
   its first window about 3 mV low, because the idle bias node and the hold nodes were still
   settling. The window deck now starts with cal_en high and a settled operating point, runs
   each code for two bit periods and discards the first window.

Window read after the dump
   vout moves by 5 to 15 mV within a few nanoseconds of the dump that follows the strobe, so a
   window read at the end of the bit period gave the wrong balance. The bench reads each window
   at the strobe edge.

ref_ok with the current check at one instant
   At ff_hot the current check and ref_ok cross their thresholds at the same simulated instant
   in the start-up transient, and the bench's first check of their order, which required the
   check strictly first, refused the corner. The bench now requires only that both come after
   en.

Replica deck lost its vectors
   The replica deck runs two small-signal analyses at each tail current, with the mirror
   straight and swapped. A vector made with ``let`` after the first belongs to that analysis's
   plot, and it could no longer be read once the second had made its own. The deck now copies
   the first figure into a variable with ``set`` before the second analysis and prints both.

Comparison accuracy and bench repairs
-------------------------------------

Virtual-ground lag
   The virtual ground lags the replica's current by I / (2 pi fu Cint), where fu is the OTA's
   own unity-gain frequency, so every packet carries C x (Vs + lag) and the loop trims gm high
   by f C / (2 pi fu Cint). With the first stage at 10 uA (gm1 of 78 uS at tt) the vg_lag deck
   of the budget configuration read 0.86% at tt and 1.20% at ss_cold (schematic, integrator of
   commit 743f42d). The first stage now runs 40 uA into a W = 120 um pair (about 300 uS), the
   OTA's unity-gain frequency was about 1 GHz, and the same deck read 0.23%
   at tt and ss_cold. The Miller capacitor has since grown to 20 fF for the loop's phase margin,
   and the deck reads 0.29% at tt and 0.27% at ss_cold. Cint stays 0.4 pF, so a 1% gm error still gives about 14 mV at the latch.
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

   The integrator_loop bench prints every state under pm_deg: phase 2 closed onto vg, phase 2
   open (hold, which phase 1 is too, seen from vg), and reset with phase 2 closed onto vref and
   open, each with Cint straight and crossed. The latch is the bench's load in place of a 10 fF
   capacitor, and the loop is broken at the OTA's output, as "Stability bench missed the
   latch's path" says with its figures.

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

Model bench balance read through the DAC's wiring
   The model bench found the comparison's balance from two windows of the whole top level at
   codes picked about a fixed guess of 1.04 times f x C, and took their gm from the DAC cell's
   own table. With trim4 and trim5 swapped at the top level, both windows clipped and the
   window gain came out negative at ss_cold, so the bench stopped and the fault went uncaught.
   The windows now run on the calibration core alone, with a bench sink setting the replica's
   tail where its characterised gm is 0.94 and 1.10 times f x C. The bench stops when a window
   nears a rail or swings more than 0.45 V from vref, and when the balance lies outside the two
   tails' gm. At tt the two windows read -101.4 mV and +51.4 mV and the balance is 1.046 times
   f x C, at ss_cold -99.2 mV and +33.1 mV with a balance of 1.060, and at ff_hot -98.2 mV and
   +83.6 mV with a balance of 1.026 (model bench, schematic). The model's code matches the
   transistor loop's at all three corners (29, 26 and 24).
   With trim4 and trim5 swapped the bench now runs through at ss_cold and reads the model's
   code 26 against the loop's 42.

First windows after cal_en
   A wait of one bit period after cal_en was tried to save a sixth of the loop. The settling
   bench holds the first trial code for eight periods and reads each window's vout minus vg at
   its strobe. The window that starts one period after cal_en read 46 mV above the settled
   windows at tt and clipped at ss_cold (vout reached 8 mV, 351 mV above the settled reading),
   and the window of period 0 clipped at both corners. The window that starts two periods after
   cal_en read within 1.6 mV (tt) and 2.2 mV (ss_cold) of the mean of the last four, against a
   period-to-period scatter of 10.6 mV and 22.0 mV among those four. The SAR now waits two bit
   periods, which brings each search 1.6 us earlier (settling bench, tt and ss_cold, schematic).

Phase 2 closed over the held gates
   In the tt mismatch sample 7 of CI at commit f596d75, which locked at +7.76%, the smallest
   packet carried 0.795 of C x Vs. It was the seventh packet of the last deciding window, the
   first after the mirror swap, and five more packets of that run read 0.81 to 0.89 (trim bench
   rerun alone with that sample's seed, schematic). In each of them phase 2 rose about 1.9 ns
   before phase 1s fell, so the plates were already on vref and vg while the replica's gates
   still sampled them. A probe run of the same chip with the clock generator's nodes saved shows
   why: the copy latch at the end of the delay line, two kit NAND gates with both inputs idle,
   flipped within one 0.65 ns time step as phase 1s's end began, and phase 2 started at once.
   Nothing in the circuit drives that flip, so it is the simulator's Newton step landing in the
   latch's other state at xtrtol 3. It also happened in the nominal tt loop with the faster
   integrator, in 4 of 134 periods. Phase 2's gate now also waits for phase 1s's own driver to
   fall, so a flipped latch can only start phase 2 early after phase 1s has opened. A first
   interlock on phase 1s's gate signal still let phase 2 rise 0.4 ns before phase 1s fell.

Trim loop stopped at a fixed time
   The trim loop ran to a fixed 18.5 us, and a chip whose search ends late failed the bench for
   want of settling time after lock. The loop now pauses when lock rises, runs 2 us more for the
   settling and the sentinel reading, and stops at 40 us if lock never comes. A startup bench
   that paused and resumed its transient in the same way made d_cosim report that its time ran
   behind the simulator's after the resume, so the startup bench keeps one fixed transient.
   Its supply now drops at 28 us and stays off for 10 us, not 20.

Held deck took the phases from the operating point
   The held deck left the clock generator's outputs to the operating point, which in one sample
   put phase 2 and the replica's steering to vg on together, and the deck read gm = 295 uS. The
   deck now forces every phase switch open and the steering onto its dump, and the bench refuses
   a held gm whose two swap states differ by more than 10% or a capacitance more than 3% from a
   copy of the device alone. The mirror's gain mismatch gives up to about 3% between the swap
   states over samples.

vref dragged by the virtual ground at start
   With the vg capacitor returned to vref, the first loop with the faster integrator locked at
   code 32 at ss_cold, 16.3% above f x C, while tt and ff_hot locked at 28 and 24 (trim bench,
   schematic). Its first deciding window read -38.6 mV where code 32 should give about +200 mV.
   vg idled 65 mV from vref while cal_en was low, and when cal_en rose the OTA railed vout and
   pulled vg, and vref with it through the 16 pF, for about 4 us at tt and 6 us at ss_cold,
   which ran into the first deciding window after the two-period wait. Two minimum switches now
   hold vg and vout on vref while cal_en is low.

Measured budget of the trimmed gm
---------------------------------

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

Budget before and after
   The first table follows each term from the first whole circuit to today's design. The first
   cut's column comes from the decks of the budget configuration run on the integrator and the
   replica of commit 743f42d, and its trimmed gm from CI at commit cfcd6b4, where the latch still
   compared vout with vref. Today's column takes the replica's lag from the mirror_lag bench with
   the buffered mirror and the reversal, packet-lag, plate and latch terms from the core benches
   of the table after it, which ran with the diode-connected mirror; its sum is therefore an
   estimate built from separate decks, not one core run of today's design. The swap glitch and
   plate A carry the first cut's readings in today's column, since the buffered mirror and the
   reset switch that now also sits on plate A were not read again. Today's trimmed gm is CI's at
   commit 63849c8.

   =====================================  ========  ========  ========  ========  ==============
   Term (% of gm)                         first     first     today     today     Bench
                                          tt        ss_cold   tt        ss_cold
   =====================================  ========  ========  ========  ========  ==============
   Replica mirror lag                     +1.38     +1.27     +0.56     +0.51     mirror_lag
   Compression, 36 mV chord               +0.67     +0.94     +0.67     +0.94     compression
   Mirror swap glitch                     -0.24     -0.19     -0.24     -0.19     mirror_lag
   Virtual-ground lag in the packets      +0.86     +1.20     +0.23     +0.23     vg_lag
   vg capacitor at the chop reversals     not read  not read  +1.50     +1.55     cvg_reversal
   Plate A parasitic                      +0.38     +0.42     +0.38     +0.42     plate_parasitic
   Latch preamplifier's charge on vg      none      none      +0.19     +0.16     latch_charge
   Sum of the terms                       +3.05     +3.64     +3.29     +3.62
   Trimmed gm of the whole loop           +3.08     +5.77     +3.07     +3.93     trim, in CI
   =====================================  ========  ========  ========  ========  ==============

   Today's sum sits 0.22% above the trimmed gm at tt and 0.31% below it at ss_cold, within the
   half step of rounding that the trimmed figure carries. The first cut's sum misses its ss_cold
   figure by 2.1%, because its latch also read the OTA's input offset and its 4 pF vg capacitor
   returned to ground, whose share was not read.

Budget at the balance
   The table gives each term at the window's balance on the design with the faster integrator
   and the diode-connected replica mirror (commit d008ff5). The terms measured on the replica
   alone come from the mirror_lag, compression and plate_parasitic benches.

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

Background recalibration
------------------------

The figures of the first five notes in this section come from signoff sim runs of the named
benches on the schematic, with the array extracted, at commits 95600ec to eceeb82, and those
of the SAR from its Icarus benches and the flow at commits 87dc87b to 8bd0a86.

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

Check started one clock early
   The first cut of the background checks raised up one clock before cal_en, because the start of
   a check set up and left cal_en to the search's start on the next clock. It also counted the
   interval from the end of each check, so checks started 1,028 bit periods and one clock apart
   instead of 1,024. A check now starts on the clock that ends a bit period, with cal_en and up
   together, and the interval counts from one start to the next.

Reset gate could glitch
   The first cut kept the SAR out of reset through a short loss of ref_ok with a gate of lock,
   the synchronised recal and the loss counter on the asynchronous reset. That gate could glitch
   as the counter stepped, and it closed a loop through the asynchronous reset of lock, which
   Yosys reports as a logic loop. With recal low it also depended on registers that power up
   unknown, so ref_ok no longer reset the SAR at once from every state. The hold now comes from one
   flip-flop reset by en alone and is gated by the recal pin itself, so with recal low ref_ok
   resets the SAR at once as before the mode existed.

Hold buffers stopped the flow
   The grown SAR stopped the flow in clock tree synthesis with "Max buffer count reached"
   (RSZ-0060). The constraints apply the clock's 0.5 ns uncertainty to hold as well as setup, and
   the flow repairs hold to 0.25 ns, so every flip-flop input, reset pin and output needs about
   0.5 ns of padding at the fast corner, and OpenROAD stops at about 100 hold buffers. The first
   cut had 53 flip-flops against 24 before the mode, and its 92 endpoints needed more than 100
   buffers. The interval now counts in the carries of the bit period counter, a loss of ref_ok is
   timed with the count and the period, and the registers that are cleared or written before
   they are read have no reset. That leaves 39 flip-flops, which still need about 106 buffers, so
   the flow skips the stock repair after clock tree synthesis and runs the same repair from the
   POST_CTS_TCL hook with the cap at 50% of the instances. Margins and constraints are unchanged.

No reset at power-up with en tied high
   With recal high, a chip that ties en to vdda has no reset from en at power-up. If its
   registers come up locked with the hold set, the SAR leaves reset only after ref_ok has been low
   for 32 clocks, and a reference that starts before the clock has run that long keeps a random
   code, which the checks then walk one code per interval. In Icarus the same state stays unknown,
   so the reset test raises recal only after en has been low once. This is not fixed.

Mismatch sample 4 stopped at its first clock edge
   The trim loop of tt mismatch sample 4 aborted at 51 ns, the first clock edge, in every CI run
   from commit 2677caa to 9659c04, with a time step too small at the bench channel 7's meter.
   Leaks on the channels' nodes, rshunt, a later first edge and the integrator's idle switches
   held off did not remove it, and a netlist whose later devices drew other mismatch ran on. Its
   cause was never found. Once the DAC's switches drove idac through the summing node's 20 kOhm
   and 60 fF and the offset block and the parking level joined the netlist, the same sample ran
   to lock at code 29 with gm +0.48% (a CI run of commit 8ce1b28 that was stopped during its trim runs,
   schematic). The change of the draws' order or of the matrix may have moved it past the abort,
   so the abort may come back in another netlist.

Phase 1 dropped at tt and 85 C
   The first tracking record characterised the blocks at -20, 27 and 85 C at tt and 1.8 V. At
   85 C its window deck read -71.6, +206.0, +71.1 and +151.4 mV in its four periods, so the low
   tail's window lay above the high tail's and the bench stopped on a negative window gain. The
   same deck run again with the phases saved shows phase 1, and phase 1s with it, missing at
   clocks 8, 24, 27, 30 and 53 of 64. At each of them phase 2 falls on the clock edge and rises
   again within about 1 ns with no phase 1 between, as when the idle copy latch at the end of the
   delay line follows toggle at once and the delay line never runs. The latch's own nodes were
   not saved in that run. Each lost period removes one packet, about 120 mV on vout. At half the
   time step, 1.25 ns, the same deck drops no phase and reads -89.8, -87.3, +80.8 and +77.3 mV
   (window deck of the model bench, tt, 85 C, 1.8 V, schematic). This looks like the latch flip
   of "Phase 2 closed over the held gates", which there started phase 2 early and here ends the
   whole period. The tracking record now runs its window decks at 1.25 ns. The clock
   generator's table covers 1.6 and 2.0 V only and no sign-off corner or crossing runs tt at
   85 C, so the trim loop at 2.5 ns there has not been run. A copy stage that holds its state
   without an idle NAND latch, or a window deck that counts its phase 1 pulses, would catch or
   remove it.

Run time
--------

CI ran past the landing's cut-off
   The clean-clone CI at commit 177919e took 99.9 minutes and 565 CPU-minutes on this machine,
   and the landing's CI of commit 3a6482c, the same design, stopped at its 120-minute cut-off
   after 6,433 s in the spec stage, before the faults stage ended. The spec stage runs its jobs
   in the order of the rows, so the fourteen trim runs take the first two waves, the startup runs
   start with the second, and the project's own rows come last. Two jobs stood outside that
   packing. The planted latch fault was aimed at function_tt, so the faults stage ran a whole
   typical trim loop on its own after the spec stage, about 15 minutes with the machine otherwise
   idle. The recal bench searched again for its check, and as one of the project's own rows it
   started in the last wave. The latch fault now swaps the preamplifier's inputs inside the latch,
   and the latch bench, which CI now runs at the three corners for the rows latch_sense and
   latch_errors, catches it in about 1.5 CPU-minutes a corner (signoff sim on a patched copy, tt,
   schematic: dec_high_when_vout_above = 0). The typical trim run now raises recal and runs on
   through one check after its lock, as finding 51 planned, and reads every trim figure before the
   check starts. At tt it locked at code 28 with gm +3.0704% as before, and read a disturbance of
   0.0124 LSB and 25.6 uA with the check's charge, as the recal bench did (signoff sim, tt,
   schematic, 53,253 time points and 1,613 s for the loop with two other runs beside it). The
   startup bench now ends 3.1 us after its second lock instead of at 67 us.

   A clean-clone CI of commit cf3859e with these changes was stopped after 48 minutes. The first
   wave of eight trim runs ended about 24 minutes in, and seven slots went to the last five
   mismatch samples and two startup runs. The typical run with its check
   was still in its loop at 45.6 CPU-minutes, so the third startup run could start only when a
   sample ended, about 48 minutes in, and would have ended the spec stage near 100 minutes.

   A clean-clone CI of commit 9d1fd7e then ran signoff with one job more than the cores, so that
   the three startup runs started together in the second wave. It passed all 29 spec rows, but
   nine runs side by side cost far more a time point than eight. The first wave took about 30
   minutes instead of 24, the typical trim run with its check took 53.1 CPU-minutes for 40,694
   accepted points (78 ms a point, against 37 ms alone and 51 ms among eight), each startup run
   took about 69 CPU-minutes and 70 minutes of wall time against 43 among eight, and the spec
   stage took 6,538 s. The machine is bound by memory traffic and not by its cores, so CI runs
   signoff with its default number of jobs again. With eight jobs the spec stage is expected to
   end near 100 minutes, as the run of commit cf3859e was heading, which stays over the aim and
   near the landing's cut-off. The trim bench's guard is 120 minutes.

   A 5 ns cap on the time step, tried on the typical trim run beside the 2.5 ns run, covered its
   first 8.75 us of circuit time only about 15% faster per microsecond and was stopped there. It
   is not used, since the delay line's copy latch already drops a phase at 2.5 ns at 85 C. The
   startup bench at a 5 ns cap, whose rows do not read the search's decisions, had used 38
   CPU-minutes at each corner, three runs side by side, without finishing, where the whole run
   at 2.5 ns took 39.5 at tt. It was stopped and is not used. The held deck's common-mode sweep,
   about 2 CPU-minutes of each trim run at tt, now runs at the corners alone, since no row reads
   it and the ten mismatch samples were ten of the fourteen sweeps.
