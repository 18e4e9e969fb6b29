# Plan checks outside the locked rows

These are the make targets that check the plan's own rules. What each printed is summarised here, misses included. The crossings and mc sections name the revision and netlists that they ran on. The other sections ran on the schematic netlists of the revision whose results the README gave when each was written.

## make crossings

The block benches and make timing ran at 951ada5 (`signoff sim benches/crossings.toml prbs ckbuf_step latch_step sel2_step drv_step dac_step --corner` with the seven crossings, `-j 8 --out build/signoff/crossings`, then `python3 -m bayside.timing --corners` with the same list), with sel2, drv and dac extracted. That run's prbs record at ff_wcs_hot failed its bias-drift check (see the note on VBNS moving with the pattern). The prbs columns come from the rerun with the records opened at 6 ns, on the benches and cells of aef2b9f before ff_wcs_hot moved from benches/crossings.toml into signoff/bayside_mux.toml (`signoff sim benches/crossings.toml prbs --corner` with the seven crossings, `-j 7 --out build/signoff/crossings2`). Block benches: ckbuf_step's latch clock step, latch_step's clock-to-output rise, sel2_step's smallest eye and errors, drv_step's 20 to 80% rise and fall into 50 ohm and 200 fF, dac_step's smallest and largest code step.

| Crossing | Eye | Bit errors | Rise / fall | VBNS drift | Latch clock step | Latch clock to Q, rising | sel2 eye | drv rise / fall | DAC step, LSB | Timing margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_bcs_cold | 272.5 mV | 0 | 23.2 / 22.4 ps | 0.00% | 550 mV | 64.5 ps | 204 mV, 0 errors | 14.6 / 14.5 ps | 0.994 to 1.006 | 35 ps |
| ss_bcs_hot | 345.0 mV | 0 | 30.7 / 30.5 ps | 0.05% | 558 mV | 63.4 ps | 273 mV, 0 errors | 19.2 / 19.2 ps | 0.995 to 1.006 | 27 ps |
| ff_low_cold | 337.1 mV | 0 | 21.2 / 20.7 ps | 0.10% | 599 mV | 65.0 ps | 232 mV, 0 errors | 14.5 / 14.3 ps | 0.996 to 1.004 | 37 ps |
| ff_low_hot | 427.2 mV | 0 | 27.1 / 27.2 ps | 0.19% | 595 mV | 64.0 ps | 298 mV, 0 errors | 18.8 / 18.7 ps | 0.996 to 1.004 | 32 ps |
| ff_wcs_cold | 467.9 mV | 0 | 22.1 / 21.9 ps | 0.03% | 721 mV | 74.9 ps | 316 mV, 0 errors | 16.8 / 16.7 ps | 0.996 to 1.004 | 33 ps |
| ff_wcs_hot | 532.3 mV | 0 | 29.0 / 28.7 ps | 0.38% | 695 mV | 74.8 ps | 325 mV, 0 errors | 22.6 / 22.4 ps | 0.997 to 1.003 | 34 ps |
| tt_low_cold | 380.0 mV | 0 | 23.2 / 23.2 ps | 0.01% | 619 mV | 70.4 ps | 253 mV, 0 errors | 16.1 / 16.0 ps | 0.995 to 1.005 | 43 ps |

Every prbs record compared 133 bits. make timing printed timing_misses = 0, worst margin 27 ps at ss_bcs_hot, against the 20 ps that the retimed edges need. The prbs power ran from 41.97 mW (ss_bcs_cold) to 54.09 mW (ff_wcs_hot). The power row applies at tt alone, but signoff sim judged it at every crossing and printed it missed at ff_wcs_cold and ff_wcs_hot, so the prbs rerun exited with 1 (listed as sim-row-corners in signoff/pending). ff_wcs_hot is now a corner of signoff/bayside_mux.toml.

## make coil

Every coil of the top level (0.6, 1.8, 2.1, 2.2, 2.3, 3.2, 3.5, 4.0 and 5.2 nH) reads Q = 5.00 at 5 GHz with one end at AC ground. `make check` runs it too.

## make div2-rate

div2 in the whole macro, with its real loads, counted over 40 clock periods after 1 ns.

| Corner | Clock | Result | M, differential peak to peak | CKL, differential peak to peak |
| --- | --- | --- | --- | --- |
| tt | 10 GHz | divides | 1157 mV | 446 mV |
| ss_hot | 10 GHz | divides | 673 mV | 322 mV |
| ss_cold | 10 GHz | divides | 980 mV | 401 mV |
| ff_cold | 10 GHz | divides | 1319 mV | 458 mV |
| ss_hot | 12 GHz | does not divide (34 M edges in 40 periods) | 416 mV | 194 mV |

The 12 GHz case at ss_hot is open.

## make timing

Where each retimed edge lands, in ps after the select edge that switched the selector away from that stream, and the setup and hold of the first latches at their sampling edge. The plan asks for 25 to 75 ps.

| Corner | D0' | D1' | Setup | Hold |
| --- | --- | --- | --- | --- |
| tt | 9 to 20 | 6 to 19 | 105 | 94 |
| ss_hot | 29 to 46 | 37 to 59 | 128 | 70 |
| ss_cold | 14 to 26 | 12 to 24 | 111 | 88 |
| ff_cold | 0 to 2, and 198 to 199 (just before the next select edge) | 2 to 198 | 91 | 109 |

Only ss_hot is inside the window. At ff_cold the data changes as the selector switches away from it, and the eye (345 mV) still opens only because the selector's own delay covers it. The window is open.

## make headroom

VDS - VDS,sat of every tail and Vth - VGD of every clock pair, read at the end of a 1.2 ns held-clock transient. With the clock held low, div2 is not static at tt and ff_cold, so its values in that phase are a snapshot. Misses (the rules ask for 50 mV, and 100 mV of VDS for div2's clock pairs):

| Corner | Clock low | Clock high |
| --- | --- | --- |
| ss_cold | latch tails 50 mV (on the limit); div2 tails -82 and -35 mV; div2 clock pairs 43 and 57 mV of VDS; selector tail 38 mV | div2 tails -63 and -31 mV; div2 clock pairs 55 and 60 mV of VDS; select pair VGD margin 24 mV |
| ss_hot | latch tails 42 to 43 mV; div2 tails -120 and -77 mV; div2 clock pairs 63 and 87 mV of VDS; selector tail 34 mV; select pair VGD margin 17 mV | latch tails 47 mV; div2 tails -104 and -77 mV; div2 clock pairs 80 and 88 mV of VDS; selector tail 41 mV; select pair 5 mV |
| ss_bcs_cold | div2 tails -67 and -23 mV; div2 clock pairs 41 and 53 mV of VDS; selector tail 35 mV | div2 tails -48 and -16 mV; div2 clock pairs 53 and 57 mV of VDS; select pair 14 mV |
| ff_cold | div2 clock pairs 41 and 49 mV of VDS | div2 clock pairs 57 and 59 mV of VDS; select pair 39 mV |

The misses are open. They follow from the densities that the ss_hot speed needed (see the notes on div2, the selector and the ss_hot output edge).

## make powerup

The supply and the data reference ramp from 0 to VDD in 1 ns with the clock running, and the record runs to 120 ns. A bias line counts as settled once its 1 ns mean stays within 0.5% of its final value.

| Corner | VBN settles | VBNS settles | M in the last 5 ns |
| --- | --- | --- | --- |
| tt | 104.3 ns | 107.8 ns | 50 zero crossings, toggling at 5 GHz |
| ss_cold | 104.0 ns | 108.0 ns | 50, toggling |
| ff_cold | 100.3 ns | 104.3 ns | 50, toggling |

The bias tree starts from IREF alone and has no self-biased loop. Its lines take about 100 ns, because IREF alone charges several picofarads of tail gates. Every other transient bench therefore starts from the operating point at full supply.

## make mc

### Present design

`signoff sim signoff/bayside_mux.toml trim dcd --samples 100 -j 8 --out build/signoff/mc100` (seeds 1 to 100, the trim bench at seven settings and the dcd bench at tt) ran at 951ada5 with sel2, drv and dac extracted and the other cells schematic. It took 65 minutes on 8 cores and printed every row met over the 100 samples.

| Row | Limit | Worst over 100 samples | Where |
| --- | --- | --- | --- |
| Offset after trim | at most 1 LSB | 0.563 LSB | tt, sample 45 |
| Trim range | at least 20 mV | 24.36 mV | ff_cold, sample 96 |
| Trim reach beyond the untrimmed offset | at least 0 mV | 24.25 mV | ff_cold, sample 94 |
| Residual offset | at most 4 mV | 1.138 mV | tt, 1.26 V, 100 C, sample 84 |
| Residual offset, stretch | at most 2 mV | 1.138 mV | tt, 1.26 V, 100 C, sample 84 |
| Duty-cycle distortion | at most 6 ps | 1.803 ps | tt, sample 61 |

The untrimmed offset spreads from -0.53 to 2.38 mV over the samples and the three corners, and the LSB from 1.63 to 1.91 mV. The trim code is 14 to 16.

The same run at f1920ff, before the held benches had a nodeset, stopped in samples 47 and 89 at every tt setting (see the note on the operating point lost under mismatch). Its ss_hot and ff_cold figures are the same as above.

### First cut

`signoff sim signoff/bayside_mux.toml trim dcd --samples 100` (seeds 1 to 100) took 44 minutes on 8 cores on the first cut. Every binding row held over the 100 samples. The stretch residual row missed once.

| Row | Limit | Worst over 100 samples | Where |
| --- | --- | --- | --- |
| Offset after trim | at most 1 LSB | 0.56 LSB | ss_hot, sample 43 |
| Trim range | at least 20 mV | 24.4 mV | ff_cold, sample 96 |
| Trim reach beyond the untrimmed offset | at least 0 mV | 22.9 mV | ff_cold, sample 22 |
| Residual offset | at most 4 mV | 2.04 mV | tt, 1.14 V, 0 C, sample 22 |
| Residual offset, stretch | at most 2 mV | 2.04 mV, missed by this one run of 400 | tt, 1.14 V, 0 C, sample 22 |
| Duty-cycle distortion | at most 6 ps | 1.13 ps | tt, sample 22 |

The untrimmed offset spread from -1.6 to 4.0 mV over the samples, and the LSB from 1.63 to 1.91 mV.
