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

That divider still did not hold with the clock stopped low at tt and ff_cold, and did not divide 12 GHz at ss_hot.

## Second fix

- ckbuf_in's output sits 0.1 to about 0.62 V below VDD (0.1 V shift, 80 um pair, rppd loads), so the off clock device of the holding latch is cut off at ff_cold.
- The master's cross pair (80 um) is wider than its data pair (50 um), so the held state is switched fully. Both latches run at 5 to 6 mA with rppd loads of 65 and 76 ohm, whose value moves by about 10% over the corners where rsil moved by 0.79 to 1.40 times.
- Each latch has its own shift resistor. The master keeps 0.25 V for the selector's select pair, and the slave 0.1 V.
- The latch clock is now taken from the slave's outputs (see the note on the latch sampling phase).

The div2 hold row of the project's configuration now holds M at every locked corner. `signoff sim signoff/bayside_mux.toml div2_hold --corner tt,ss_hot,ss_cold,ff_cold --at case=0,1,2,3` printed these values of hold_mv (the smallest differential of M over 100 ns, signed by its state after the stop), on the design before the VBNS capacitor, the folded predriver loads and the slave's own starting levels. The clean-clone CI run of the final design gives 177.1 mV at ff_cold with the clock stopped low, the least of its 16 values.

| Corner | Stopped high | Stopped low | Held high | Held low |
| --- | --- | --- | --- | --- |
| tt | 339.8 | 249.5 | 339.8 | 256.2 |
| ss_hot | 287.6 | 181.0 | 287.6 | 177.2 |
| ss_cold | 319.8 | 293.4 | 319.8 | 294.5 |
| ff_cold | 341.2 | 186.5 | 341.2 | 207.7 |

The same deck on the previous divider printed -145.1 and -112.0 mV with the clock stopped and held low at tt, and -457.4 and -353.0 mV at ff_cold, where M flipped. The row therefore fails a divider that free-runs.

`make div2-rate` (`signoff sim benches/crossings.toml div2_rate --corner tt,ss_hot,ss_cold,ff_cold --at rate=2e9,5e9,10e9,12.5e9`) printed 24 M edges in 24 clock periods, divides = 1, at all 16 points. M's differential swing was 770 to 935 mV peak to peak at tt and ff_cold, 512 to 734 mV at ss_cold, and 510 to 590 mV at ss_hot up to 10 GHz, falling to 181 mV at 12.5 GHz there.

## Still open

The divider's clock pairs run in triode and its tails below VDS,sat at the slow corners (`make headroom`).
