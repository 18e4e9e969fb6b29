# Selector stack rules at the slow corners

## What was seen

With sel2 at 2 mA (80 um data pairs and select pair, 157 ohm loads), `python3 -m bayside.headroom --corners ss_cold,ss_hot,ss_bcs_cold,ff_cold` put the selector's tail 34 to 41 mV above VDS,sat and the select pair's VGD 5 to 24 mV below threshold at ss_cold, ss_hot and ss_bcs_cold. The rules ask for 50 mV each.

## Cause

The select pair's gate high level is M's high level, and its drain sits at the data pair's source, which is a VGS below the latch output's high level. The VGD margin is therefore fixed by M's high level and by the data pair's VGS, and the tail's VDS by M's high level less the select pair's VGS. The tail's VDS,sat is set by the VBN mirror and can't be changed in the cell. Inside sel2 only the current density of the pairs moves both margins, because the select pair stays at 80 um (it loads M) and the data pairs can't grow (the latches drive them).

## Attempts

Each attempt lowered the tail current and raised the loads to keep the selector's swing, with its coil scaled to keep the peaking. The driver was the final one in every attempt (100 ohm predriver loads, 170 um output pair). The margins are the worst over both held clock phases at ss_cold, ss_hot and ss_bcs_cold.

| Attempt | Tail | Loads and coil | Tail margin | Select VGD margin | Rise at ss_hot | Eye at ss_bcs_cold |
| --- | --- | --- | --- | --- | --- | --- |
| as built | 2.0 mA | 157 ohm, 3.5 nH | 34 mV | 5 mV | 35.2 ps | 276.2 mV |
| 1 | 1.6 mA | 196 ohm, 5.4 nH | 50 mV | 25 mV | 37.1 ps | 228.2 mV |
| 2 | 1.4 mA | 224 ohm, 6.0 nH | 59 mV | 36 mV | 41.1 ps | 208.6 mV |
| 3 | 1.2 mA | 262 ohm, 6.0 nH | 70 mV | 49 mV | 55.1 ps | 200.0 mV, edges not settled |

The margins come from `python3 -m bayside.headroom --corners ss_cold,ss_hot,ss_bcs_cold,ff_cold`, and the edges and eyes from `signoff sim benches/crossings.toml prbs --corner ss_hot` and `--corner ss_bcs_cold`, each with the cells of that attempt.

## Result

The tail rule holds from 1.6 mA down, but the VGD rule still misses at 1.2 mA (49 mV at ss_hot), and every step down in current slows the selector's output, because its load cannot be peaked further within 6 nH. The selector stays at 2 mA, and both rules stay open. Closing the VGD rule needs M's high level about 45 mV lower at ss_hot, which is set by div2's shift resistors, and the tail then needs the same amount back from a lower select-pair density or a tail that saturates at a lower VDS.
