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

Where two margins share a node, their sum does not depend on that node's level. For the selector, the select pair's margin plus its tail's margin is the data pair's source level less the select pair's overdrive and the tail's VDS,sat. With the select pair saturated by a shift alone and the tail on VBN, that sum read -16 to -21 mV past both rules at ss_cold, -23 at ss_bcs_cold and -42 at ss_hot (`python3 -m bayside.headroom` on the first shift network, 0.55 to 0.7 kohm with 0.2 mA bleeds). With the tail at a quarter of VBN's density it read 9 to 15 mV at ss_cold, 6 to 11 at ss_bcs_cold and -18 at ss_hot, so no shift alone meets both rules at every corner.

## Routes priced

Each route was priced on the hold at 100 C, division at 12.5 GHz at ss_hot, where the retimed data land in the selector's half period, and power at tt, before any sizing.

| Route | Hold at 100 C | 12.5 GHz at ss_hot | Timing | Power | Result |
| --- | --- | --- | --- | --- | --- |
| Tail-less master, its clock pair to VSS | the off clock device's VGS is the clock's low level, 0.56 V or more at ss_cold from ckbuf_in, whose own tail node sits at 0.33 V with its on device 0.24 V above it; cut off needs 0.3 V or less at ff and 100 C | not priced, the hold already fails | not priced, the hold already fails | the master's current set by the clock's high level, not a tail | out of reach: ckbuf_in's input swing of 0.25 V does not switch its own pair fully (its off device carries 0.37 mA at ss_cold and 0.78 mA at ff_low_hot), so its low level cannot reach 0.3 V |
| The master's cross pair fed from a tap of its loads | no change: a tap on the off side sits at the same high level | a smaller regenerating swing | none | none | gives nothing |
| A shift that falls with temperature | holds if the shift is 0.05 to 0.1 V at 100 C | as before | as before | a shift of 0.25 V at 0 C and 0.05 V at 100 C from the master's 6 mA needs a resistor whose value falls by 5 times, or about 12 mA more at 0 C through a fixed one | out of reach: rsil rises by 31% over 100 K, the wrong way, and rppd moves by about 10% over every corner |
| M taken through a resistor with a small constant current and a capacitor across it (built) | the master is unchanged | divides, 178 to 244 mV of M | edges land 23 to 59 ps into the half period | 0.15 mW for two 61 uA bleeds | built |
| The selector's tail on a line of a quarter of VBN's density (built) | none | none | none | 0.04 mW for the line's 31 uA, 0.13 mW for the selector's 2.04 mA at tt in place of 1.93 | built, adds 30 to 35 mV to the tail |
| The selector's data pairs at L = 0.2 um, whose threshold is about 60 mV lower | none | none | not run | none | adds about 45 mV to the select pair, but the rise at ss_hot went from 35.9 to 40.5 ps |

The shift network costs the master almost nothing in load: the selector's gates were on the master's outputs before, and now the same gates sit behind the capacitor.

## Attempts

Attempts 1 to 5 were run with `signoff sim` on a scratch configuration that is the project's with the selector as its schematic, drv and dac extracted. Attempts 6 to 14 ran with the selector drawn and extracted, its tail in 16 rows as now, except attempt 7 (the drawn cell of cd0b783) and attempt 8 (8 rows). The margins come from `python3 -m bayside.headroom` on schematics. The shift is the bleed current times the resistor.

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
| 11 | 3.9 kohm, 0.34 pF | tail line at 31.25 uA | 36.66 ps | 267.3 mV | not run | not run |
| 12 | 3.9 kohm, 0.41 pF | tail line at 31.25 uA | 36.15 ps | 275.2 mV | divides, 227 mV | not run |
| 13 | 3.8 kohm, 0.41 pF | tail line at 30 uA | 36.51 ps | 268.2 mV | divides, 230 mV | not run |
| 14 | 3.9 kohm, 0.49 pF (built) | tail line at 31.25 uA | 35.78 ps | 281.3 mV | divides, 197 mV | 48.15 mW (release run at 38d3314) |

Attempts 1 to 3 show that the data pairs at 0.2 um slow the selector's output, not the shift. Attempt 1's capacitor with its 0.6 kohm stopped the divider at 12.5 GHz. Attempt 6, the first release run of the level plan, missed the eye row at ss with bcs passives at 0 C (246.3 mV against 250), and the selector's own row (67.07 ps against 65 at ss_hot). At that corner the eye follows the selector's current, through the swing that it gives the predriver at rsil's lowest value, and the select edge that the capacitor passes (attempts 7 to 14). The drawn cell of cd0b783 on VBN carries less current under the shifted M than it did before, and reads lower still (attempt 7). Magic's extraction of the 16-row tail gives one dummy finger of the select row 171 um2 of source area and 1.70 mm of perimeter on the tail net, beside the 243 um2 that the tail's own fingers carry, and a dummy of each data row 65 um2 on its common source. The tail rows hold no diffusion on that net besides the fingers' own. With the three dummies' areas zeroed in a copy of the merged netlist, attempt 6 read 263.7 mV and 35.82 ps, and with the schematic selector 295.4 mV and 35.49 ps. The drawn cell of cd0b783 gets 86 um2 and 0.64 mm on the same dummy. The extraction is signoff's, so every row runs on it as it is (see the design note on the eye at ss_bcs_cold on the extracted selector).

## Result

div2's master keeps its 0.05 V shift and its 75 ohm loads, so its hold is as it was. M leaves div2 through a 3.9 kohm rppd resistor to each selector gate, with 0.49 pF across it and a 61 uA bleed from VBN at the gate, which puts M 0.24 V below the master's own outputs (0.30 V below VDD when held high at tt, 0.38 V of swing). The selector's tail sits on VBNL, a line of its own from 31.25 uA into a 16 um diode, at a quarter of VBN's density (1280 um, 2.24 mA at tt).

`python3 -m bayside.headroom` at a914036, in mV past each rule:

| Rule | ss_cold | ss_bcs_cold | tt_low_cold | ff_low_cold | ss_hot | ss_bcs_hot | ff_low_hot | tt_hot | ff_wcs_hot | ff_cold | tt |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sel2 select pair, Vth - VGD - 50 mV | 41 | 9 | 24 | 6 | 35 | 36 | 28 | 29 | 18 | 5 | 24 |
| sel2 tail, VDS - VDS,sat - 50 mV | -46 | -20 | -4 | 46 | -67 | -51 | 15 | 17 | 77 | 137 | 36 |
| sel2 off select device, Vth - VGS - 50 mV | 110 | 49 | 101 | 83 | 77 | -13 | 29 | 85 | 142 | 101 | 113 |

The select pair is saturated with 50 mV to spare at every corner, so the specification's statement holds at 1.14 V and 0 C. The tail misses its rule at five corners, by as much as the two margins' sum misses at ss_hot (-32 mV) and at ss_cold (-5 mV); it stays 4 mV above VDS,sat at ss_cold and 17 mV below it at ss_hot.

The release run at 38d3314 (`signoff run signoff/bayside_mux.toml --release`, sel2, drv and dac extracted) printed SIGNOFF PASS. Against the release run at 8cfe1b4:

| Figure | 8cfe1b4 | 38d3314 |
| --- | --- | --- |
| Eye, worst (ss_bcs_cold) and at tt | 277.34 and 425.17 mV | 281.28 and 430.70 mV |
| Rise and fall at ss_hot | 35.92 and 35.46 ps | 35.78 and 35.40 ps |
| Power at tt | 47.89 mW | 48.15 mW |
| Duty-cycle distortion after trim | 1.317 ps | 2.177 ps, from a record opened at 9.5 ns (see below) |
| div2 hold, worst over the six corners | 304.24 mV | 283.39 mV |
| Model's long eye at ss_bcs_cold | 267.89 mV | 250.21 mV |

The hold at tt at 100 C and at ss and ff with bcs passives at 1.14 V and 100 C reads 209.48 mV at least (`signoff run signoff/bayside_mux_hold.toml` at a914036, 219.70 before). `make crossings` at a914036 met every row at the eight crossings, with the eye at 281.28 mV at least, 0 bit errors in both phases, the hold at 209.48 mV and division at 2, 5, 10 and 12.5 GHz at every one (32 of 32 points); the retimed edges land 23 to 59 ps into the selector's half period there (`python3 -m bayside.timing` at the crossings, margin 23 ps at ss_bcs_hot), and 31 to 57 ps at tt, ss_hot, ss_cold and ff_cold (`make timing`). `make div2-probe` on the built design puts the master's off clock device at 0.12 to 0.47 mA with the clock held low at 100 C and at ss_hot, and the held master takes 0.16 to 0.54 mA to flip, least at ss with bcs passives at 1.14 V and 100 C (0.11 to 0.45 mA and 0.17 to 0.55 mA at 8cfe1b4). The selector's own row reads 62.47 ps at ss_hot (`signoff run signoff/sel2.toml` at a914036, 61.7 before), and the selector is 6232.2 um2, from 2833.8. The model's long eye at ss_bcs_cold has almost no margin left, because the model reads 11% under the transistors there.

The duty-cycle bench opened its record at 1.5 ns. The shift's capacitor starts from the held state and settles through the resistor with a time constant of about 2.1 ns, so the select crossings sat off centre over the record. In the release run of attempt 6 (feef4e9) sample 8 read 4.798 ps: its high pulses were 14.7 ps longer than its low ones at 0.84 ns and 7.4 ps at 3.44 ns, converging geometrically toward about 4 ps, that is 2 ps of distortion. The record now opens at 9.5 ns (see the design note on the duty-cycle record), and the built sizing reads 2.177 ps for that sample (`signoff sim signoff/bayside_mux.toml dcd --corner tt --samples 10` at a914036 with the bench of 38d3314, and the release run at 38d3314).

rsil loads in the clock path were not tried again: the level plan leaves the clock path's loads and currents as they were, and `make clock-rsil` at a914036 still prices a swing-holding bias at 6.24 mA and 7.49 mW more at tt.
