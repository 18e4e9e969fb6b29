# Selector layout

The selector is drawn by layout/sel2.py as sixteen tail rows of 40 fingers and three pair rows of 82 fingers (select, A and B pairs, each ABBA with a dummy finger at each end). A ptap strip lies under every row, and the two rsil loads lie side by side above the pairs. Its row sel2_edge is in signoff/sel2.toml. Every edge time below is the slower 20-80% edge of the differential output in benches/sel2_cell.sp.

## Ports

VDD reaches no device, so its pin is a lone Metal3 box at the top edge that keeps the port list of the macro's netlist.

| Port | Metal | Position (um, cell origin) |
| --- | --- | --- |
| OUTP, OUTN | Metal2, 0.5 um wide | right edge x = 53.0, y = 100.6 and 103.6 |
| LP, LN | Metal3, 0.5 um wide | top edge y = 105.6, x = -0.13 and 1.87 |
| AP, AN, BP, BN, SP, SN, VBNL | Metal2 | left edge x = -6.0 |
| VSS | Metal1 | left ptap column |

The cell is 59.0 by 105.6 um (6232.2 um2 from `signoff run signoff/sel2.toml` at a914036). It was 59.0 by 48.0 um (2833.8 um2) with four tail rows on VBN, before the tail moved to its own line at a quarter of the density for the clock path's level plan. The figures below are from that drawing.

## LVS

The first `signoff extract signoff/sel2.toml sel2` failed because VDD had no labelled shape. With the pin drawn, it found 10 devices in the layout against 7 in the schematic. The extra three were the dummies of the pair rows, which the match does not drop when their gates sit on VSS and both diffusions on the row's common source. They are now in cells/sel2.sp as xadum, xbdum and xsdum, and LVS matches.

## Bench inputs

The first deck drove each input with a switched current into a copy of its driver's load and coil. The select inputs then swung 817 mV instead of 300 mV, and the data inputs rose 94 mV above VDD. Without the driver's own drain capacitance, each current step put L di/dt across the coil (0.42 V for 3.86 mA in 20 ps through 2.2 nH), and the coil rang against sel2's gates alone.

Each input is now a source with 20 ps edges whose low level is the driver's current through that corner's load and coil, behind a copy of the load resistor, and the coil is left out of the path. The inputs swing 286 mV (select) and 288 mV (data) at tt.

## Output wiring

The first drawing put 61 fF of wiring on each output, 19 fF of it between OUTP and OUTN, and the ss_hot edge grew from 58.3 ps on the schematic to 83.1 ps on the extraction. Both drain lines ran on Metal2 over the active, 0.8 um wide and 0.3 um apart, and each gate line ran 0.28 um beside a drain line.

The drain lines now run on Metal3, 0.5 um wide and 0.8 um apart at the edges of the active. The gate lines are lifted 0.6 um above the poly pads, the rails are on Metal4, and the OUTN and OUTP rails are 2.2 um apart. B's row swaps its lines, so each output takes the lower line in one row and the upper in the other. Each output now carries 36 fF, 6.5 fF of it to the other output.

## Extraction with one device per finger

`signoff run signoff/sel2.toml` passes DRC and LVS, and the row misses at ss_hot.

| Netlist | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| schematic (`signoff sim signoff/sel2.toml sel2_cell --schematic`) | 43.3 ps | 58.3 ps | 37.6 ps |
| extraction as signed off (`signoff run signoff/sel2.toml`) | 52.5 ps | 76.9 ps | 44.9 ps |
| the same extraction with each device's fingers joined into one instance | 44.0 ps | 58.5 ps | 39.0 ps |

The last line was run by hand in ngspice on the decks of that `signoff run`, with every capacitance of the extraction kept, and it is not a sign-off figure.

The extracted netlist holds every finger as a device of its own, 408 in all. The kit divides the outer fringe capacitance (cfrw) by ng, so each 2 um finger carries the fringe that a whole 40-finger instance carries. An AC run at 1 GHz reads 51.3 fF of drain and 78.6 fF of gate capacitance for 40 such fingers, against 35.8 and 47.5 fF for one w=80u ng=40 instance with the same junction areas. With the fingers joined, the extraction reads within 0.2 ps of the schematic at ss_hot, and the split fingers add 18.4 ps.

The split reaches the macro too. The prbs bench was run at ss_hot from a copy of the macro's configuration that gives sel2 its layout key, with no estimated route load between the selector and the predriver.

| sel2 netlist in prbs at ss_hot | Eye | Rise | Fall | Run time |
| --- | --- | --- | --- | --- |
| schematic | 444.2 mV | 33.7 ps | 33.6 ps | 2.3 min |
| extraction as signed off | 194.9 mV | not measured | not measured | 17.5 min |
| the same extraction with its fingers joined | 409.1 mV | 37.8 ps | 37.3 ps | 9.5 min |

No change to the drawing can mend this, because W, L and ng are fixed. The fix is in the netlist. `make extract` merges every set of parallel fingers into one device with the summed width, finger count and junction areas (`python3 -m bayside.merge_fingers`), and every configuration simulates that netlist through its `extracted` key, which signoff still matches against the schematic. The note on the slow transients of the extracted DAC gives the same fix from the run-time side.
