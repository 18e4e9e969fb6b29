# Operating point lost under mismatch

## What was seen

`signoff sim signoff/bayside_mux.toml trim dcd --samples 100 -j 8` at f1920ff (about an hour on 8 cores) stopped in samples 47 and 89 at every tt setting, in the trim bench and in the dcd bench alike. ngspice ended the first held deck (code 31, data 1) with "Timestep too small; initial timepoint: trouble with node iref". At ss_hot and ff_cold the same two samples ran through, and so did the 98 other samples at tt.

## Cause

The deck's operating point was not the circuit's. The same deck with `.op` in place of `.tran` gave, at sample 47, VBN = 1.3e14 V and IREF = 22.9 V, and at sample 89 VBN = -1.3e14 V. The transient then could not take a first step from there. Sample 46 gave VBN = 0.416 V and IREF = 0.783 V. Newton's first steps ran the bias lines off, and the solver stopped on a point that met its tolerances. The circuit has one operating point there, and the bias tree did not change.

## Fix

The held benches (bayside/macro.py) now give ngspice the bias lines' tt levels as a starting guess: `.nodeset v(iref)=0.8 v(xdut.vbn)=0.42 v(xdut.vbns)=0.57`. A nodeset is released before the solution is taken. With it, the operating point of sample 47 has VBN = 0.414 V and of sample 89 0.413 V, and the held decks that had stopped print their output (243 and 235 mV at code 31). Sample 46 came out the same to 1e-10 V. The clean-clone CI run at aef2b9f, with the nodeset, printed the same mismatch figures over its 10 samples as the run at f1920ff without it (0.50 LSB, 24.85 mV, 24.56 mV, 0.991 mV, 1.401 ps). The whole make mc was then run again on the mended benches. Its figures are in the plan checks, under make mc.
