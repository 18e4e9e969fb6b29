# The clock path's level plan

## What was seen

The specification puts a common-mode shift in div2's loads so that the selector's lower clock pair, the select pair driven by M, stays saturated at 1.14 V and 0 C. Since div2's shifts fell to 0.05 V for its hold at 100 C, the select pair ran in triode whenever it was on. `python3 -m bayside.headroom` on the cells of cd0b783, with the rules and corners it has now, printed these worst margins over both held clock phases, in mV past each rule (negative misses):

| Rule | ss_cold | ss_bcs_cold | tt_low_cold | ff_low_cold | ss_hot | ss_bcs_hot | ff_low_hot | tt |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sel2 select pair, Vth - VGD - 50 mV | -191 | -182 | -188 | -184 | -193 | -149 | -152 | -187 |
| sel2 tail, VDS - VDS,sat - 50 mV | 114 | 110 | 148 | 190 | 85 | 75 | 154 | 193 |
| div2 off clock device, Vth - VGS - 50 mV | -3 | -72 | -40 | -74 | -41 | -108 | -125 | -53 |

## Cause

The select pair's drain sits a VGS of the data pair below the latch output's high level, which is VDD, and its gate high level is M's. The select device saturates with 50 mV to spare only when M's high level sits about 0.2 V lower than it did. M was the master latch's own output, whose high level also sets the source of the master's holding cross pair, and so the tail node under its clock pair. Lowering that level by 0.2 V lowers the tail node by as much, and the master's off clock device, whose gate is the clock's low level, then conducts against the held state at 100 C, as it did with the old 0.25 V shift.

The off side of a resistive load carries no current, so every node on it, a tap included, sits at the same high level. No shift in the master's own loads can give the selector a lower level than the master's cross pair sees.

Where two margins share a node, their sum does not depend on that node's level. For the selector, the select pair's margin plus its tail's margin is the data pair's source level less the select pair's overdrive and the tail's VDS,sat. With the select pair saturated, that sum was 9 to 15 mV past both rules at ss_cold and 6 to 11 at ss_bcs_cold, and -18 mV at ss_hot, with the tail on VBN.

## Routes priced

Each route was priced on the hold at 100 C, division at 12.5 GHz at ss_hot, where the retimed data land in the selector's half period, and power at tt, before any sizing.

| Route | Hold at 100 C | 12.5 GHz at ss_hot | Timing | Power | Result |
| --- | --- | --- | --- | --- | --- |
| Tail-less master, its clock pair to VSS | the off clock device's VGS is the clock's low level, 0.56 V or more at ss_cold from ckbuf_in, whose own tail node sits at 0.33 V with its on device 0.24 V above it; cut off needs 0.3 V or less at ff and 100 C | not priced | not priced | the master's current set by the clock's high level, not a tail | out of reach: ckbuf_in's input swing of 0.25 V does not switch its own pair fully (its off device carries 0.37 mA at ss_cold and 0.78 mA at ff_low_hot), so its low level cannot reach 0.3 V |
| The master's cross pair fed from a tap of its loads | no change: a tap on the off side sits at the same high level | a smaller regenerating swing | none | none | gives nothing |
| A shift that falls with temperature | holds if the shift is 0.05 to 0.1 V at 100 C | as today | as today | a shift of 0.25 V at 0 C and 0.05 V at 100 C from the master's 6 mA needs a resistor whose value falls by 5 times, or about 12 mA more at 0 C through a fixed one | out of reach: rsil rises by 31% over 100 K and rppd by about 10% |
| M taken through a resistor with a small constant current and a capacitor across it (built) | the master is unchanged | divides, 178 to 244 mV of M | edges land 24 to 56 ps into the half period | 0.15 mW for two 61 uA bleeds | built |
| The selector's tail on a line of a quarter of VBN's density (built) | none | none | none | 0.03 mW for the line, 0.17 mW for 2.06 mA in place of 1.91 at tt | built, adds 30 to 35 mV to the tail |
| The selector's data pairs at L = 0.2 um, whose threshold is about 60 mV lower | none | none | not run | none | adds about 45 mV to the select pair, but the rise at ss_hot went from 35.9 to 40.5 ps |

The shift network costs the master almost nothing in load: the selector's gates were on the master's outputs before, and now the same gates sit behind the capacitor.

## Attempts

Attempts 1 to 5 were run with `signoff sim` on a scratch configuration that is the project's with the selector as its schematic, drv and dac extracted. Attempts 6 to 11 ran with the selector drawn and extracted as it is now, its tail in 16 rows. The margins come from `python3 -m bayside.headroom` on schematics. The shift is the bleed current times the resistor.

| Attempt | Shift network | Selector | Rise at ss_hot | Eye at ss_bcs_cold | div2 at 12.5 GHz, ss_hot | Power at tt |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 0.6 kohm, 0.2 mA bleeds, 0.49 pF | data pairs at 0.2 um, tail on its own line at 31 uA | 40.03 ps | 308.7 mV | does not divide (18 edges in 24 periods) | 48.31 mW |
| 2 | as 1 | as it was | 35.66 ps | not run | not run | not run |
| 3 | 0.55 kohm, as 1 | data pairs at 0.2 um, tail on VBN | 40.51 ps | not run | not run | not run |
| 4 | 1.8 kohm, 0.12 mA bleeds, 0.22 pF | tail on its own line at 28 uA | 37.20 ps | 266.5 mV | divides, 244 mV of M | 47.96 mW |
| 5 | 1.8 kohm, 0.12 mA bleeds, 0.34 pF | as 4 | 35.59 ps | 294.1 mV | divides, 178 mV | 48.00 mW |
| 6 | 3.6 kohm, 61 uA bleeds, 0.34 pF | as 4, extracted | 37.79 ps | 246.3 mV | not run | 47.90 mW |
| 7 | as 6 | as it was on VBN, the drawn cell of cd0b783 | 39.51 ps | 230.9 mV | not run | not run |
| 8 | as 6 | tail of 640 um in 8 rows at half the unit density, 56 uA | 37.58 ps | 252.8 mV | not run | not run |
| 9 | 3.6 kohm, 0.49 pF | as 6 | 36.90 ps | 260.5 mV | not run | not run |
| 10 | 3.6 kohm, 0.34 pF | tail line at 31.25 uA | 36.31 ps | 270.1 mV | not run | not run |
| 11 | 3.9 kohm, 0.49 pF (built) | tail line at 31.25 uA | 35.78 ps | 281.3 mV | divides, 197 mV | 48.13 mW |

Attempts 1 to 3 show that the data pairs at 0.2 um slow the selector's output, not the shift. Attempt 1's capacitor with its 0.6 kohm stopped the divider at 12.5 GHz. Attempt 6, the first release run of the level plan, missed the eye row at ss with bcs passives at 0 C (246.3 mV against 250), and the selector's own row (67.07 ps against 65 at ss_hot). At that corner the eye follows the selector's current, through the swing that it gives the predriver at rsil's lowest value, and the select edge that the capacitor passes (attempts 7 to 11). The drawn cell of cd0b783 on VBN carries less current under the shifted M than it did before, and reads lower still (attempt 7). Magic's extraction of the 16-row tail gives one dummy finger of the select row 171 um2 of source area and 1.70 mm of perimeter on the tail net, beside the 243 um2 that the tail's own fingers carry, and a dummy of each data row 65 um2 on its common source. The tail rows hold no diffusion on that net besides the fingers' own. With the three dummies' areas zeroed in a copy of the merged netlist, attempt 6 read 263.7 mV and 35.82 ps, and with the schematic selector 295.4 mV and 35.49 ps. The drawn cell of cd0b783 gets 86 um2 and 0.64 mm on the same dummy. The extraction is signoff's, so every row runs on it as it is.

## Result

RESULT_PLACEHOLDER
