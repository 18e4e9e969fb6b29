# Plan checks outside the locked rows

These are the make targets that check the plan's own rules. Each was run once on the revision that the README's results come from, on the schematic netlists. What each printed is summarised here, misses included.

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

`signoff sim signoff/bayside_mux.toml trim dcd --samples 100` (seeds 1 to 100) took 44 minutes on 8 cores. Every binding row holds over the 100 samples. The stretch residual row misses once.

| Row | Limit | Worst over 100 samples | Where |
| --- | --- | --- | --- |
| Offset after trim | at most 1 LSB | 0.56 LSB | ss_hot, sample 43 |
| Trim range | at least 20 mV | 24.4 mV | ff_cold, sample 96 |
| Trim reach beyond the untrimmed offset | at least 0 mV | 22.9 mV | ff_cold, sample 22 |
| Residual offset | at most 4 mV | 2.04 mV | tt, 1.14 V, 0 C, sample 22 |
| Residual offset, stretch | at most 2 mV | 2.04 mV, missed by this one run of 400 | tt, 1.14 V, 0 C, sample 22 |
| Duty-cycle distortion | at most 6 ps | 1.13 ps | tt, sample 22 |

The untrimmed offset spreads from -1.6 to 4.0 mV over the samples, and the LSB from 1.63 to 1.91 mV.
