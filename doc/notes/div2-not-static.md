# div2 did not hold its state

## What was seen

The first div2 divided a 10 GHz clock in the macro, but a transient started from `.ic` lost its state before the first clock edge. It behaved as an oscillator locked to the clock, so the phase that a run took changed with the corner (the other phase at ss_hot and ff_cold in `signoff sim signoff/bayside_mux.toml prbs --corner tt,ss_hot,ss_cold,ff_cold`).

## Cause

ckbuf_in's low level (VDD - 0.55 V) sat well above the threshold of the divider's clock pairs, whose sources sit near 0.1 V because the pairs run in triode. The "off" clock device kept conducting, so the holding latch got only part of the tail and its cross pair's loop gain stayed below one. The loads had also been sized for 75% of the mirror current at 0.3 V, which left the held swing near 190 mV.

## Fix

- ckbuf_in at 5 mA with a 120 um pair (the 250 mV input then switches it fully), 0.12 V shift and 0.5 V swing, which lowers the clock's low level.
- div2's master at 6 mA and both latches at 0.35 V swing, which let it toggle at ss_hot.
- With the clock held high, div2's slave now holds and a 2 ns transient keeps M at 0.33 to 0.41 V differential at tt, ss_hot, ss_cold and ff_cold. With the clock held low its master holds at ss_hot and ss_cold only, and at tt and ff_cold the divider oscillates by itself. A master with 75 um cross pairs and a 0.6 V clock swing held with the clock low at every corner, but the divider then no longer toggled at ss_hot, so it is still not static.
- The benches' first clock rise is at 20 ps and `.ic` starts M high with the slave low. From that state M rises after the second clock rise at tt, ss_hot, ss_cold and ff_cold, and the measurement counts clock edges from that rise.

## Still open

The divider's clock pairs run in triode and its tails below VDS,sat + 50 mV at the slow corners (`make headroom`). It does not divide 12 GHz at ss_hot (`make div2-rate`), and it does not hold with the clock stopped low at tt and ff_cold.
