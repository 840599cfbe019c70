Background checks in the SAR
----------------------------

The first cut of the background checks raised up one clock before cal_en, because the start of
a check set up and left cal_en to the search's start on the next clock. It also counted the
interval from the end of each check, so checks started 1,028 bit periods and one clock apart
instead of 1,024. A check now starts on the clock that ends a bit period, with cal_en and up
together, and the interval counts from one start to the next.

The first cut kept the SAR out of reset through a short loss of ref_ok with a gate of lock,
the synchronised recal and the loss counter on the asynchronous reset. That gate could glitch
as the counter stepped, and it closed a loop through the asynchronous reset of lock, which
Yosys reports as a logic loop. With recal low it also depended on registers that power up
unknown, so ref_ok no longer reset the SAR at once from every state. The hold now comes from one
flip-flop reset by en alone and is gated by the recal pin itself, so with recal low ref_ok
resets the SAR at once as before the mode existed.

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

With recal high, a chip that ties en to vdda has no reset from en at power-up. If its
registers come up locked with the hold set, the SAR leaves reset only after ref_ok has been low
for 32 clocks, and a reference that starts before the clock has run that long keeps a random
code, which the checks then walk one code per interval. In Icarus the same state stays unknown,
so the reset test raises recal only after en has been low once. This is not fixed.
