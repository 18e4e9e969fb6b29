# The eye at ss_bcs_cold on the extracted selector with its new tail

## What was seen

The first release run of the level plan (feef4e9) missed the eye row at ss_bcs_cold with 246.3 mV against 250, and the selector's own row at ss_hot with 67.07 ps against 65. The same design with the selector as its schematic read 295.4 mV and 35.49 ps of rise at ss_hot (`signoff sim` on a scratch configuration without the selector's extraction).

## Cause

At ss_bcs_cold rsil sits at its lowest, so the selector's swing into the predriver is small and the eye follows the selector's current and the size of the select edge that div2's shift capacitor passes. The shifted M lowers the selector's tail VDS, and its current with it, and the 0.34 pF capacitor passed about two thirds of M's edge. The extraction of the 16-row tail also gives one dummy finger of the select row 171 um2 of source area and 1.70 mm of perimeter on the tail net, beside the 243 um2 of the tail's own fingers. With that attribution zeroed in a copy of the merged netlist the eye read 263.7 mV, so it costs about 17 mV. The extraction is signoff's, and every row runs on it as it is.

## Fix

The selector's tail line went from 28 to 31.25 uA, and the shift capacitor from 0.34 to 0.49 pF with the resistor from 3.6 to 3.9 kohm to keep the select pair's margin. The eye at ss_bcs_cold then read 281.28 mV and the rise at ss_hot 35.78 ps (release run at 38d3314), and the selector's own row 62.47 ps (`signoff run signoff/sel2.toml` at a914036). The attempts between are in the design note on the clock path's level plan.
