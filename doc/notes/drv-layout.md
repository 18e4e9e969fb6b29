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

## Open items

- The predriver loads (rsil, w = 3 um) carry up to 5 mA when the pair is fully switched. The process specification (section 2.7) gives rsil no density figure and limits it by its contacts at 0.3 mA each. The PCell's end contact spans 8 contact pitches, which allows 2.4 mA. The width is fixed by the schematic.

## Spacing between two wide lines not measured

layout/rules.py did not report the spacing between two wide lines, because KLayout's separation check between the metal and its wide part skips a pair where both lines are wide. Two 3 um lines of Metal2 0.2 um apart read "none". rules.py now adds a space check among the wide lines themselves, and tests/test_rules.py holds that case and a legal one 0.3 um apart. `python3 layout/rules.py build/gds/dac.gds build/gds/drv.gds` then gave 0 violations.
