# Slow output edge and small eye at ss_hot

## What was seen

With the latch and selector as first sized, the whole macro gave a 72 mV eye at ss_hot and no settled levels to measure its edges. After the latches were sped up, the eye was 290 mV but the 20-80% time was 61 ps against the 40 ps limit (`signoff sim signoff/bayside_mux.toml prbs --corner tt,ss_hot,ss_cold,ff_cold`).

## Cause

At ss_hot the latches' clock-to-Q grew, and the retimed edges landed 26 to 91 ps into the half period, so the selector passed data that was still moving. Once that was mended, most output edges (42 to 52 ps) followed M through the selector and predriver, whose loads are 1.4 times their typical value there.

## Fix

- Latch data and cross pairs at 50 um (24 uA/um) and selector data pairs at 80 um (25 uA/um). The retimed data settles earlier and loads the latches less.
- The selector, predriver and output coils were swept in the whole macro at tt, ss_hot and ff_cold: 3.5, 2.2 and 0.6 nH, against 1.72, 0.9 and 0.3 nH. Each rsil was then shortened by its coil's series R. The ss_hot edge is 34.6 ps and the smallest eye is 345 mV at ff_cold.
- These coils sit above the plan's m = 0.35, and the stack densities above the values that the headroom rules chose (`make headroom`).
