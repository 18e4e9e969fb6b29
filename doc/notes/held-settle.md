# Held output not settled in the trim bench

## What was seen

In a clean-clone `.ci/run`, the residual row lost one of its 40 runs: at tt, 1.14 V and 0 C, sample 4, the trim bench stopped with "the held output still moves at code 16: -0.1945936 then -0.1946947", a move of 101 uV over the last 200 ps against the 100 uV allowed. `signoff sim signoff/bayside_mux.toml trim --corner tt --samples 4 --at temp=0 --at vdd=1.14` repeated it.

## Cause

The held benches start from the divider state in the divider phase include. That state still set the slave to the first cut's levels (0.25 and 0.55 V below VDD), 150 mV from the static divider's (0.1 and 0.45 V). The slave then had to settle through the latch clock buffer at the start of every held transient. The path by which that reached the output was not probed; the bias lines, which VBNS's new 2.4 pF makes slower, are the likely one.

## Fix

The slave starts at 0.1 and 0.45 V below VDD. The same command then passed all four samples (residual 0.246 to 0.615 mV).
