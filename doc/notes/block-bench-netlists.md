# Block benches on the drawn cells

## What was seen

`make crossings` failed sel2_step and dac_step at every corner once sel2, drv and dac were drawn.

## Cause

Both benches read operating points by device name (for example the selector's tail, xtail), and signoff now gives them the merged extraction, whose devices are numbered. The benches also included the schematics of their cells, so two definitions of each drawn cell sat in one deck.

## Fix

The block benches include no cell of their own, so signoff's library (extraction for drawn cells, schematic for the rest) is the only definition. sel2_step and dac_step read tail and drain nets in place of device parameters, and saves those nets. The stack rules themselves are measured on the macro by `make headroom`. `signoff sim benches/crossings.toml sel2_step dac_step drv_step --corner tt` then printed sel2's tail node at 282.2 mV, 0 errors and a 289.8 mV eye, dac steps of 0.996 to 1.005 LSB, and the driver's 15.7 ps rise.
