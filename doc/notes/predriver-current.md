# Predriver current and output pair

## What was seen

In the driver bench with the selector's real output, the ss_hot 20-80% time was 42.2 ps at a 4 mA predriver. With the first output pair (64 um) 1.1 mA stayed in the off side, and the output tail kept only 10 mV above VDS,sat at ss_hot.

## Cause

A 300 mV input cannot switch a pair at 167 uA/um, and a narrow output pair needs a large VGS that eats the tail's headroom. The predriver's own edge set the ss_hot output edge.

## Fix

The predriver runs at 5 mA (48 um pair), against 4 mA planned, and the output pair is 200 um per side (45 uA/um). The driver bench then gave 39.5 ps at ss_hot with the real selector and 52 mV of output-tail margin there.
