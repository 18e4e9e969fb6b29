# rsil loads in the clock path

## What was seen

The specification makes every CML load an rsil resistor in series with its coil. The static divider and the later latch clock were closed with rppd loads in ckbuf, div2 and the latches. Putting rsil back, at the same resistance and with the first cut's widths (2 um in div2, 1 to 3.3 um in ckbuf, 1 um in the latches), broke the rows that the rppd loads had closed.

| Attempt | rsil in | prbs at ss_hot | prbs at ss_bcs_cold | div2_hold at ff_cold, clock stopped and held low |
| --- | --- | --- | --- | --- |
| 1 | ckbuf, div2 and latches | 2 bit errors, eye -17.3 mV | 258.2 mV | -121.3 and -124.9 mV (M flipped) |
| 2 | ckbuf and latches, rppd in div2 | 0 errors, eye 27.1 mV, edges not settled | 273.8 mV | -135.4 and -135.4 mV |
| 3 | div2, rppd in ckbuf and latches | 0 errors, eye 439.5 mV | 260.9 mV | -88.0 and -83.9 mV |

Attempt 1 ran `signoff sim signoff/bayside_mux.toml prbs --corner tt,ss_hot,ff_cold,ss_bcs_cold` (426.3 mV at tt and 356.5 mV at ff_cold) and `div2_hold --corner ss_hot,ff_cold --at case=1,3` (326.6 and 335.2 mV at ss_hot). Attempts 2 and 3 ran prbs at ss_hot and ss_bcs_cold and div2_hold at ff_cold with cases 1 and 3.

## Cause

rsil reads 0.79 times typical with bcs passives and 1.40 times with wcs passives. The divider holds with the clock low only if ckbuf_in's low level cuts the holding latch's off clock device off, and only if the held swing switches the cross pair fully. Both levels scale with rsil. At ff_cold (bcs) the shorter swing leaves the off device conducting and the cross pair short of gain, so M is lost whether the rsil is in ckbuf_in (attempt 2) or in div2 (attempt 3). At ss_hot (wcs) the eye closed whenever ckbuf and the latches had rsil (attempts 1 and 2), which points to the longer time constants of the latch clock and the latch outputs. Those nodes were not probed.

## Result

The loads of ckbuf, div2 and the latches stay rppd, which moves by about 10% over the corners, and every row holds with them. The specification's rsil rule for these loads is listed as unmet.

## What a swing-holding bias would cost

The route named in the first version of this note is a bias that holds each clock-path swing as rsil moves, for example a replica that sets each tail from an rsil copy. `make clock-rsil` (`python3 -m bayside.clock_rsil`, every cell a schematic) measured what it would take, at 8cfe1b4 with the divider mended for its hold at 100 C:

| Resistor of 75 ohm, 12 um wide | rppd | rsil |
| --- | --- | --- |
| typical, 27 C | 74.97 ohm | 75.62 ohm |
| wcs passives, 100 C | 82.58 ohm (x1.102) | 105.73 ohm (x1.398) |
| bcs passives, 0 C | 67.93 ohm | 59.70 ohm |

The clock-path nodes at tt, with every clock-path load (ckbuf's, div2's and the latches') at its value and at 1.40 times it at today's currents, which is what rsil of today's typical value would read at 100 C with wcs passives. The time constant is the 20 to 80% rise over ln 4:

| Node | Rise, loads x1.00 | Time constant | Swing | Rise, loads x1.40 | Time constant | Swing |
| --- | --- | --- | --- | --- | --- | --- |
| ckbuf_in out (CIP - CIN) | 21.60 ps | 15.58 ps | 690.8 mV | 22.34 ps | 16.11 ps | 622.7 mV |
| M | 35.40 ps | 25.54 ps | 860.1 mV | 46.59 ps | 33.61 ps | 753.9 mV |
| S | 29.83 ps | 21.52 ps | 700.4 mV | 43.53 ps | 31.40 ps | 685.1 mV |
| CKL | 43.99 ps | 31.73 ps | 600.5 mV | 50.77 ps | 36.62 ps | 565.3 mV |
| DCK | 40.47 ps | 29.20 ps | 514.0 mV | 44.85 ps | 32.35 ps | 553.7 mV |
| Q1 (first latch) | 100.74 ps | 72.67 ps | 584.1 mV | 154.27 ps | 111.28 ps | 713.7 mV |

Swings are differential peak to peak. At 1.40 times the loads M and S slow by 32% and 46%, and the first latch's output by 53%; the swings of ckbuf_in, M, S and CKL shrink rather than grow, which points to their stacks entering triode under the larger drop (not probed).

To keep today's edges with rsil, each load must read no more at 100 C with wcs passives than today's rppd does there, so its typical value is 1.102 / 1.398 = 0.788 of today's, and holding today's swings then takes 1.269 times the current. The clock path (ckbuf_in, ckbuf_lat, ckbuf_dck, div2 and the five latches) draws 23.17 mA at tt (`make currents`), so the bias would need 29.41 mA there: 6.24 mA and 7.49 mW more, before the replica leg of the bias itself. The macro draws 47.89 mW at tt in the release run at 8cfe1b4, so the total would be about 55.4 mW against the 50 mW row. At 0 C with bcs passives the same loads read 0.79 of typical, and the current to hold the swing there would be larger again.

The divider's repair for its hold at 100 C (the design note on the divider's state at 100 C) is a change of level shifts, not a bias of this kind, so no rsil load rides on it. The rsil rule for the clock path stays listed, with this analysis.
