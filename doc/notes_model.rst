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
