# VBNS moved with the pattern

## What was seen

With the clock path moved to the slave, `signoff sim signoff/bayside_mux.toml phases --corner ss_hot --at phase=0,1` failed phase 0 because VBNS moved by 0.64% between the first and the last nanosecond of the record, against the 0.5% that the measurement allows. Phase 1 moved by 0.31%. Averaged over each nanosecond, VBNS wandered between 617.6 and 622.9 mV with the data.

## Cause

VBNS is the gate of the output stage's 360 um tail and is held only by the bias cell's 4 um output diode. Every data edge moves the tail's drain, which couples into the gate through CGD, and the diode's nonlinearity turns that into a shift of VBNS that follows the pattern.

## Fix

A 2.4 pF MIM capacitor (40 by 40 um) on VBNS in the bias cell. The same run then printed 0.18% and 0.19% for the two phases, 0 bit errors, and an eye of 457.8 mV against 450.7 mV before.

# VBNS still settling in the record at ff_wcs_hot

## What was seen

`signoff sim benches/crossings.toml prbs ... --corner ss_bcs_cold,ss_bcs_hot,ff_low_cold,ff_low_hot,ff_wcs_cold,ff_wcs_hot,tt_low_cold -j 8` at 951ada5 stopped the ff_wcs_hot record (ff, wcs passives, 1.26 V, 100 C) with "vbns moved by 0.55% over the record, more than 0.5%". The six other crossings passed, with 0.03 to 0.27% on VBNS. Averaged over each nanosecond, VBNS fell from 522.8 mV in the first nanosecond to 521.0 mV at 3 to 4 ns, and to 517.8 mV in the last, with 6.5 mV peak to peak within each nanosecond.

## Cause

The line settles from its operating point, where no data moves, to its mean under data, about 5 mV lower at this corner. The same deck without the 2.4 pF capacitor (a scratch copy) reached that mean within 5 ns, from 528.3 mV, and then wandered between 516.5 and 519.0 mV with the pattern, at 17 mV peak to peak. The capacitor keeps the ripple to a third, but through the 4 um output diode it takes the few nanoseconds seen above to settle, and the record opened at 3 ns.

## Fix

The prbs and phases records now open at 6 ns (START in bayside/eye.py) and end at 19.6 ns, so they still compare 133 bits. The drift check and its 0.5% stay as they were. The same crossings rerun (`--out build/signoff/crossings2`, with the new opening) printed 0.38% at ff_wcs_hot and 0 bit errors at every crossing. ff_wcs_hot is now a corner of signoff/bayside_mux.toml, so CI keeps it. A stiffer VBNS line (a wider output diode at more current) was not tried.
