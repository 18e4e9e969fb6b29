# Latch and divider stack rules at the slow corners

## What was seen

On the design with 48 um latch clock pairs and one 3 mA latch clock buffer, `python3 -m bayside.headroom --corners ss_cold,ss_hot,ss_bcs_cold,ff_cold` printed these worst margins over both held clock phases (headroom_misses = 68):

| Stack | Rule | ss_cold | ss_hot | ss_bcs_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| latch tail, VDS - VDS,sat | at least 50 mV | 23 | -20 | 41 | 218 |
| latch clock pair, Vth - VGD | at least 50 mV | 57 | 68 | 25 | 37 |
| div2 tail, VDS - VDS,sat | at least 50 mV | -76 | -111 | -67 | 43 |
| div2 clock pair, VDS | at least 100 mV | 70 | 82 | 67 | 69 |

## Cause

In the latch, the tail's VDS is CKL's high level less the on clock device's VGS, and the clock device's VGD margin is its threshold less CKL's high level plus the source level of the top pair that carries the tail. CKL's shift therefore moves one margin against the other, and only lower densities in the clock pair or the top pairs, or a tail that saturates at a lower VDS, raise both. Two facts set the worst cases:

- The hold state binds the VGD margin, because the cross pair (50 um) is narrower than the data pair (80 um) and needs about 40 mV more VGS.
- CKL's high level is about 33 mV lower with the clock held low at ss_hot. The slave then tracks M, whose held swing is only 0.2 V there, so the slave's outputs swing 0.2 V and the latch clock buffer's off device still carries 0.39 of its 2.79 mA. The tails are worst in that phase. These levels were read from the headroom deck at ss_hot with the node voltages and drain currents printed in place of the margins.

In div2 the tails run at 3.2 to 4.0 mA of their 5 and 6 mA at ss_hot, with 85 to 87 mV of VDS against about 200 mV of VDS,sat. Saturating them needs the top pairs' sources about 160 mV higher. Every stack in div2 is then current-starved, so whatever is gained at the top is shared between the triode clock pair and the tail.

## Attempts

Each attempt is one design state, measured with `python3 -m bayside.headroom --corners ss_cold,ss_hot,ss_bcs_cold,ff_cold` (worst over both held phases). A state that improved the margins was then run on `signoff sim signoff/bayside_mux.toml prbs --corner ss_hot,ss_bcs_cold` and `python3 -m bayside.timing --corners ss_hot,ss_bcs_hot`, and stopped at its first failing row. The present design had a timing margin of 27 ps at ss_bcs_hot (edges 27 to 42 ps into the half) and 39 ps at ss_hot (41 to 61 ps).

### Latch

| Attempt | Change | Tail margin, ss_hot | VGD margin, ss_bcs_cold and ff_cold | Rows |
| --- | --- | --- | --- | --- |
| as built | 1.2 mA, 48 um clock pairs, 50 um cross pairs, CKL buffer 3 mA with a 60 um pair and 0.25 V shift | -20 mV | 25 and 37 mV | prbs and timing pass |
| 1 | 1.0 mA with 275 ohm loads and 6 nH coils, 80 um clock and cross pairs, CKL buffer 4 mA with an 80 um pair and 0.235 V shift | 44 mV (ss_cold 84) | 65 and 79 mV | timing at ss_bcs_hot: margin 9 ps (edges 54 to 91 ps); prbs at ss_hot: 10 bit errors, eye -235 mV |
| 2 | 1.2 mA with the first loads, 96 um clock pairs, 64 um cross pairs, tail at L = 0.4 um, CKL buffer 4 mA with an 80 um pair and 0.245 V shift | 40 mV (ss_cold 85) | 46 and 55 mV | prbs passes (eye 328.5 mV at ss_bcs_cold, rise 36.4 ps at ss_hot); timing at ss_hot: margin 17 ps (edges 55 to 83 ps) |
| 3 | 1.2 mA, 64 um clock pairs, 50 um cross pairs, tail at L = 0.4 um, CKL buffer 3.5 mA with a 70 um pair and 0.25 V shift | 7 mV (ss_cold 54) | 29 and 37 mV | prbs, div2_hold and timing pass; div2_rate at 12.5 GHz at ss_hot: divides = 0, M swing 83.3 mV |

Attempt 3 passed prbs at tt, ss_hot, ss_cold, ff_cold and ss_bcs_cold (0 bit errors, eye 312.65 mV at ss_bcs_cold, rise 34.9 ps at ss_hot, 48.59 mW at tt), div2_hold at tt, ss_hot, ss_cold and ff_cold (177.65 mV at ss_hot, case 3), and timing with margins of 30 to 42 ps at nine of the eleven corners (ff_low_hot and tt_low_cold were not run). Its 70 um buffer pair then loaded the slave so that M swung 83.3 mV at 12.5 GHz at ss_hot against the 181 mV of the present design, and the divider no longer divided there (`signoff sim benches/crossings.toml div2_rate --corner ss_hot --at rate=12.5e9`). The phases row was not run.

The slower latch of attempts 1 and 2 moved every retimed edge 14 to 30 ps later and spread them with the pattern, because the larger cross pairs and loads slow the output node and the wider clock pairs slow CKL. At L = 0.4 um the tail copies the unit diode's current within 3% at every corner and saturates about 8 mV lower than at 0.5 um (a single-device operating point at 0.3 V of VDS).

### div2

| Attempt | Change | Tail margin, ss_hot | Clock pair VDS, worst | Other stacks | Rows |
| --- | --- | --- | --- | --- | --- |
| reference | 60 um clock pairs, 0.25 V master shift, latch of attempt 3 | -111 mV | 67 mV (ss_bcs_cold) | sel2 select pair VGD 9 mV | as latch attempt 3 |
| 1 | 40 um clock pairs | -126 mV | 93 mV (ff_cold), 98 mV (ss_bcs_cold) | sel2 select pair VGD -4 mV, latch tail -28 mV at ss_hot | not run, the margins fell |
| 2 | master shift 0.1 V | -105 mV | 103 mV (ss_bcs_cold) | sel2 select pair VGD -107 mV | not run, sel2 loses 116 mV |
| 3 | both tails at L = 0.25 um, 22 um a unit so that div2 draws 9.4 mA at tt (9.0 mA before) | -108 mV | 61 mV (ff_cold) | sel2 tail 2 mV, latch tail -12 mV at ss_hot | not run, the margins did not improve |

Attempts 1 and 2 were made on the latch of attempt 3, whose headroom run is the reference row, and attempt 3 on the present latch. Attempt 2 shows that a higher M lifts the clock pairs' VDS, because the starved tails then carry more current, but gives the tail only 6 mV. In attempt 3 the short tails needed 2.75 times the width of the long ones for the same current from VBN, and their VDS,sat stayed near 200 mV, so a shorter tail is no lever.

## Result

No attempt passed every row, so the cells stay as they were and every rule in the first table still misses:

| Rule | Worst | Where |
| --- | --- | --- |
| latch tail, VDS - VDS,sat | -20 mV | ss_hot (ss_cold 23, ss_bcs_cold 41) |
| latch clock pair, Vth - VGD | 25 mV | ss_bcs_cold (ff_cold 37) |
| div2 tail, VDS - VDS,sat | -111 mV | ss_hot (ss_cold -76, ss_bcs_cold -67, ff_cold 43) |
| div2 clock pair, VDS | 67 mV | ss_bcs_cold (ff_cold 69, ss_cold 70, ss_hot 82) |

Both latch rules can be met together (attempt 1), but only by a latch that misses the timing and prbs rows. Attempt 3 shows that a wider latch clock pair can't be fed from a larger CKL buffer either, because that buffer's pair loads the slave that must divide 12.5 GHz at ss_hot. Closing the latch rules within the rows needs CKL's high level to stop depending on the clock phase, which means a larger held swing of M and the slave at ss_hot, and about 20 mV more from the cross pair's density. The divider's tail rule is out of reach by sizing. The remaining levers are structural: a tail-less divider latch, which needs a clock low level near 0.35 V so that the off clock device stays off, or a divider tail bias that saturates at a lower VDS.
