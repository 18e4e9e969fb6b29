# Driver layout

## Slow edge on the first drawing

### What was seen

The first drawing of drv passed LVS, but its differential 20-80% edge at ss_hot grew from 24.1 ps on the schematic (with its estimated wire loads) to 33.6 ps on the extraction (`signoff sim signoff/drv.toml drv_cell --corner tt,ss_hot,ff_cold -j 1 --out build/signoff/drv-ext1`). The row still held, but the macro has about 5 ps of edge margin at ss_hot.

### Cause

Every stripe of both pairs was lifted to Metal2 and Metal3 along its whole finger, so drain and source strips ran side by side 0.21 um apart. Magic's sidewall term is about 0.23 fF/um a layer at that spacing. The extraction gave 101 fF from each output to the tail node and 21 fF between OUTP and OUTN. Rerunning the ss_hot deck with the wiring capacitors taken out of the extraction gave 25.8 ps. Without those on pdp and pdn alone it gave 27.8 ps, and without those on OUTP and OUTN alone 29.8 ps. The predriver's 100 ohm loads make its outputs the more sensitive.

### Fix

- Sources are lifted from the lower half of their stripes and drains from the upper half, so no drain strip runs beside a source strip. Metal1 beyond a via column carries at most half a stripe's current (0.32 mA against 0.36 mA).
- The A drains' band (Metal4 and Metal5) lies over the upper half of the active, so they stack straight into it, and only the B drains rise above the active.
- Each unit's two gate fingers are joined by their own poly pad under the Metal1 gate bar, in place of a poly bar along the whole row.

Output to tail node fell to 23 to 26 fF, OUTP to OUTN to 18 fF and pdp and pdn to 37 fF in all. The ss_hot edge is 30.4 ps (`signoff run signoff/drv.toml -j 1`).

## DRC on the first whole run

### What was seen

`signoff run signoff/drv.toml -j 1 --out build/signoff/drv-run1` failed DRC on Cnt.g, Cnt.h, M1.c, M1.c1, M3.c1, M5.c1, V2.a, V2.b, V2.b1, V4.a, V4.b and V4.b1. LVS and the row passed.

### Cause

- Via fills of a band or bus overlapped the cuts of strap crossings, drain columns and dummy ties under them, and the fills of a band and its extension abutted.
- A contact (0.16 um) centred on a finger (0.13 um) stood 0.015 um past the edge of its unit's poly pad, and past the Metal1 bar at the last unit.

### Fix

Every area takes its vias from one fill only, extension fills start 0.3 um clear of the band's own, and the pads and bars reach 0.15 and 0.13 um past the outer contact centres. `signoff run signoff/drv.toml -j 1 --only drc` then passed.

## Predriver load contacts

### What was seen

The predriver loads (one rsil each, w = 3 um, l = 36.11 um) carry the whole predriver tail when the pair is fully switched, and data can hold that state. The process specification (section 2.7) gives rsil no density figure and limits it by its contacts at 0.3 mA each. The PCell's end contact at w = 3 um spans 8 contact pitches, which allows 2.4 mA.

### Cause

The predriver tail is 50 copies of the bias cell's unit diode and does not follow SW. An operating point of the bias and drv schematics with 100 uA into IREF, SW = 111, the coils and line loads of the drv bench and INP held 350 mV above INN gave this tail current (`@n.xdrv.xpt.nsg13_lv_nmos[ids]`):

| Corner | Tail (mA) |
| --- | --- |
| tt | 4.82 |
| ss_hot | 4.53 |
| ss_bcs_hot | 4.56 |
| ff_low_hot | 5.03 |
| ff_wcs_hot | 5.23 |
| ff_cold | 5.19 |

The deck was a scratch run, not kept in the project. Its body was the two cells, `iref vdd iref 100u`, SW0 to SW2 tied to VDD, the four coils, 50 ohm from each output to VDD, and `op`, after the header of `bayside.spice.header(corner)`.

### Fix

Each load is now two rsil halves in series, w = 6.4 um and l = 38.47 um each (86.70 ohm at tt and 27 C, as the single 3 um load), standing side by side and joined at the top on Metal1 to Metal4. Each end's bar contact spans 18 pitches (6.26 um in build/gds/drv.gds), which allows 5.4 mA against the 5.23 mA at ff_wcs_hot. The coil end rises over its own half on Metal5 to the top edge, so the LPP and LPN pins are now on Metal5. The two loads are translated copies, so they keep one orientation. A single 6.4 um rsil would have needed l = 77 um and 42 um more height, and the folded halves add 3.1 um.

`signoff run signoff/drv.toml -j 3 --out build/signoff/pre_drv` printed SIGNOFF PASS, with drv_edge at 21.9 ps at ss_hot (15.8 ps at tt, 13.2 ps at ff_cold), against 20.7 ps before, and drv.area_um2 = 8156.5 (7905.6 before).

### Cost on the eye

Each load now carries about 25 fF of the model's area capacitance in its middle and 12 fF at each end, against 6 fF at each end before. `signoff sim signoff/bayside_mux.toml prbs --corner ss_hot,ss_bcs_cold,tt -j 3 --out build/signoff/pre_prbs` gave these figures, and the same run at ss_bcs_cold and ss_hot on the single 3 um loads (`--out build/signoff/pre_prbs_base`) gave the earlier ones:

| Figure | Corner | 3 um loads | Folded 6.4 um loads | Limit |
| --- | --- | --- | --- | --- |
| eye | ss_bcs_cold | 311.6 mV | 275.8 mV | at least 250 mV |
| eye | ss_hot | 455.9 mV | 448.5 mV | |
| eye | tt | | 426.3 mV | |
| rise | ss_hot | 35.3 ps | 35.6 ps | at most 40 ps |
| fall | ss_hot | 35.0 ps | 35.3 ps | at most 40 ps |
| power | tt | | 47.94 mW | at most 50 mW |

Every run had 0 bit errors in 133 bits. At ss_bcs_cold the worst high and low samples fall on the same bits in both runs, in the alternating stretches of the pattern, and the worst high sample fell from 158 to 138 mV. The settled swing at the sampling phase fell less, from 366.8 to 349.0 mV. The predriver nodes were not probed, but with bcs passives at 0 C the predriver's swing is at its smallest, so the output pair is likely not fully switched on single bits and the load's bandwidth reaches the eye there. Every arrangement that gives each end 18 pitches at this resistance (one wide rsil, halves in series, or rsil in parallel) has about the same resistor area and therefore about the same capacitance, so no other arrangement was tried.

### The two sides' wiring

The folded loads take their drain ends down on different metals: LPN's drain half drops to the low band on Metal4 and Metal5, which is PDN's and crosses the PDP band, and LPP's to the high band on Metal2 and Metal3, which is PDP's. The sums of the wiring capacitors on each net in build/merged/drv.spice (byte for byte the extraction that the clean-clone CI run at aef2b9f made) are 41.14 fF on pdp against 39.70 fF on pdn (3.6%), and 10.80 fF on LPP against 9.17 fF on LPN. The output nets match (53.81 and 53.48 fF). The edge of each side was not simulated apart. The rows that see the difference run on this extraction: dcd (at most 6 ps after trim under mismatch) read 1.401 ps in the clean-clone CI run at f1920ff, and drv_edge 21.9 ps at ss_hot. No change was drawn.

## Spacing between two wide lines not measured

layout/rules.py did not report the spacing between two wide lines, because KLayout's separation check between the metal and its wide part skips a pair where both lines are wide. Two 3 um lines of Metal2 0.2 um apart read "none". rules.py now adds a space check among the wide lines themselves, and tests/test_rules.py holds that case and a legal one 0.3 um apart. `python3 layout/rules.py build/gds/dac.gds build/gds/drv.gds` then gave 0 violations.
