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
