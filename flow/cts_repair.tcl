# ARKOSE-BIAS hold repair after clock tree synthesis

# Repair setup and hold as the stock step does, with room for more hold buffers
# The stock step stops at 100 hold buffers on a design of a few hundred cells. The
# constraints carry the clock's 0.5 ns uncertainty into hold, so with the recal logic every
# input, reset pin and output of the SAR's flip-flops needs padding at the fast corner.
repair_timing_helper -max_buffer_percent 50

# Legalise the buffers
detailed_placement
check_placement -verbose
