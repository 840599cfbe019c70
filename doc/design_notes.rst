Design notes
============

These notes record where the circuits depart from the architecture, and every design failure
met while building them, each with its cause and its fix. Figures are from schematic runs of the
block benches named in each note.

Departures from the architecture
--------------------------------

Tail-bias diode
   The replica's and the channels' tail-bias diode and tail are pfet_01v8 of W = 40 um and
   L = 1 um. A first choice of W = 8 um and L = 5 um measured a Vsg of 1.31 V at ss_cold, which
   leaves 0.29 V at 1.6 V, where the architecture assumes about 1.05 V and 0.55 V. The larger
   W/L gives 1.08 V at ss_cold, 0.98 V at tt and 0.86 V at ff_hot (2.4 uA, one device on its own
   supply), and keeps the 40 um2 area that the matching budget needs.

ref_ok thresholds
   The core-current check of ref_ok is taken from the start-up sense node and trips at 42 to 55%
   of nominal current (curtrip run at the three corners). The headroom check follows the
   threshold of an lvt NMOS, so its margin over the channel diode's Vsg is 0.45 V at ss_cold,
   0.40 V at tt and 0.37 V at ff_hot rather than a flat 0.45 V. The array's own stack needs less
   at tt and ff_hot. About 20 mV of hysteresis keeps a slow or noisy ramp from toggling ref_ok
   and resetting the search.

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
   cascode with its own 1 uA source and sink, so rout can sit anywhere from 0.6 V to 0.2 V below
   vdda. This costs about 2 uA above the replica's 4.8 uA budget.

Integrator current in the search
   The integrator draws more than the 20 uA of the plan during the search, for the reason given
   under "Packet gain error" below. The specification bounds supply current only when locked,
   and the integrator is off after lock.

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
   carry it, so the virtual ground ends each phi2 about 3.5 mV from vref in the sign of the chop.
   The plates keep C times that error, each packet comes out about 9.5% large, and the chop does
   not cancel it. The loop then trims gm to about f C / (1 - f C (1 + C_L / Cint) / gm), 7 to 10%
   high with 165 uS. The integrator's transconductance in the search was raised and the load on
   vout cut, so that this error falls to a few percent.

ref_ok current check tripped low
   The current check first tripped at 15 to 30% of nominal because the start-up sense device was
   too strong against its pull-up. Narrowed to W = 1.4 um it trips at 42 to 55%, and the start-up
   leg still turns fully off (5 pA at ff_hot).
