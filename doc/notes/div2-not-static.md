# div2 did not hold its state

## What was seen

The first div2 divided a 10 GHz clock in the macro, but its operating point with the clock held was the metastable point (M = 0) whatever `.nodeset` asked for, and a transient started from `.ic` lost its state before the first clock edge. It behaved as an oscillator locked to the clock, so the phase that a run took changed with the corner (other phase at ss_hot and ff_cold in `signoff sim signoff/bayside_mux.toml prbs --corner tt,ss_hot,ss_cold,ff_cold`).

## Cause

ckbuf_in's low level (VDD - 0.55 V) sat well above the divider clock pair's threshold, because that pair runs in triode with its sources near 0.1 V. The "off" clock device kept conducting, so the holding latch got only part of the tail and its cross pair's loop gain stayed below one. The loads had also been sized for 75% of the mirror current at 0.3 V, which left the held swing near 190 mV.

## Fix

- ckbuf_in at 5 mA with a 120 um pair (the 250 mV input then switches it fully), 0.12 V shift and 0.5 V swing, so the clock's low level cuts the divider's clock pair off.
- div2's master at 6 mA and both latches at 0.35 V swing. A clock-held transient now keeps M at 0.28 to 0.42 V differential at tt, ss_hot, ss_cold and ff_cold.
- The benches' first clock rise is at 20 ps and `.ic` starts M high with the slave low. Both latches drift towards that state while the clock is still held, so M rises after the second clock rise at every corner, and the measurement counts clock edges from that rise.

## Still open

The divider's clock pairs still run in triode and its tails below VDS,sat + 50 mV at the slow corners (`make headroom`). It does not divide 12 GHz at ss_hot (`make div2-rate`).
