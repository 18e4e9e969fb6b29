# Floorplan and the routes between cells

The drawn cells (sel2, drv and dac) are extracted alone, so the wires between them and from their coil ports to the off-core coils are in no extracted netlist. The top netlist, cells/bayside_mux.sp, carries an estimated capacitance on each such net, sized from the floorplan below. The cells that are still schematics keep their own estimated wire loads.

## Placement

The output pads are on the right-hand edge of the macro. drv sits against that edge, with dac directly below it and sel2 to its left. The clock path and the latches are further left. The coils are placed off the core in a ring around it, each output coil beside its pad, each predriver coil above or below drv, and each selector coil above or below sel2.

| Coil | L | Outer size assumed | Placed |
| --- | --- | --- | --- |
| output (LOUTP, LOUTN) | 0.6 nH | 60 um | beside the output pads |
| predriver (LPDP, LPDN) | 2.2 nH | 110 um | above and below drv |
| selector (LSOP, LSON) | 3.5 nH | 140 um | above and below sel2 |

The outer sizes are estimates for two- to three-turn spirals on TopMetal2 and set only the feed lengths. The coil model carries its own end capacitance (4 fF per nH at each end).

## Routes

Capacitance per length comes from the kit's Magic extraction rules (area and fringe capacitance to substrate), for the width given.

| Net | From, to | Metal and width | Length | Capacitance per um | Load in the top netlist |
| --- | --- | --- | --- | --- | --- |
| SOP, SON | sel2 output to drv input | Metal3, 1 um | 60 um | 0.075 fF | 4.5 fF |
| OUTP, OUTN | drv output to pad | TopMetal2, 10 um | 100 um | 0.095 fF | 9.5 fF |
| OUTP, OUTN | dac output to drv output | Metal3, 1 um | 50 um | 0.075 fF | 4 fF |
| LOUTP, LOUTN | drv to output coil | TopMetal1, 4 um | 80 um | 0.097 fF | 7.8 fF |
| LPDP, LPDN | drv to predriver coil | TopMetal1, 2 um | 120 um | 0.086 fF | 10.3 fF |
| LSOP, LSON | sel2 to selector coil | TopMetal1, 2 um | 150 um | 0.086 fF | 12.9 fF |

The bias lines (VBN, VBNS) and the code pins carry no signal, so their routes are not loaded.
