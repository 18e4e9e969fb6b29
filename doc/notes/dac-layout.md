# Trim DAC layout

## What was seen

The first drawing of the DAC passed DRC but failed LVS three times: VSS was shorted to OUTP, the layout held one more device than the schematic, and the inverters' sources reached VSS only through the substrate.

## Cause

- The steering pairs' drain stripes, extended down to their output lines, reached the array's top substrate tie.
- The 32nd place of the 4 by 8 unit array is drawn as a unit with its gates on VBN, so that every unit of the array sees the same neighbours. The schematic had no device for it.
- The tie strips above the array and under the inverters were joined to the ring through the substrate alone.

## Fix

- The steering pairs sit 1.5 um higher, clear of the tie.
- The spare unit is in the schematic as xspare, with its drains and sources on VSS. It carries no current and loads VBN as a unit does.
- A Metal1 strap joins the upper tie strips to the ring.

`signoff run signoff/dac.toml` then passed DRC, LVS and its own row (smallest step 0.995 LSB at ss_hot on the extraction).
