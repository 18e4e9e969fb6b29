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

The loads of ckbuf, div2 and the latches stay rppd, which moves by about 10% over the corners, and every row holds with them. The specification's rsil rule for these loads is listed as unmet. Meeting it needs the clock levels to stop following the load resistance, for example a replica bias that sets each clock buffer's tail from an rsil copy, so that the swing, not the current, is held.
