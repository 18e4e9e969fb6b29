# Retimed data landed in the selected half

## What was seen

The first whole-macro run at tt gave an eye of 260 mV with 55 ps output edges, against 27 ps from the driver bench alone.

## Cause

The latches sampled on CKL's rise, 52 ps after M's rise (two clock buffers), and their clock-to-Q is about 80 ps at tt. D0' therefore changed 132 ps after M rose, which is 32 ps into the half in which the selector passes D0'. The selector passed a moving input.

## Fix

The latch clocks are swapped in the top level, so the latches sample on CKL's fall, half a select period later. Each retimed edge then landed 22 to 32 ps into the half where its stream is not selected at tt. The data is launched 100 ps later to match. After the later speed changes for ss_hot, the edges landed 6 to 20 ps in at tt, and at ff_cold, ss_bcs_cold, ff_low_cold and tt_low_cold a full period late (`make timing`).

## Second fix

The latch clock buffer now takes the slave's outputs, which move half a clock period after M, in place of M. One 3 mA buffer with a 60 um pair replaces the two stages, and the data is launched 25 ps later (245 ps). `python3 -m bayside.timing` over the four corners and the seven crossings then printed a margin of 27 ps at ss_bcs_hot (the worst), 32 to 43 ps elsewhere and timing_misses = 0. The edges land 27 to 66 ps into the half period.
