# The model at 12.5 Gb/s against the transistors

## What was seen

`make prbs-12g5` at 535fa90 ran the prbs bench at 12.5 Gb/s (a 12.5 GHz clock, 6.25 Gb/s streams, 250 PRBS7 bits) on transistors, with sel2, drv and dac extracted, beside the model bench at the same corners:

| Corner | Transistor eye (mV) | Bit errors | Rise / fall (ps) | Model eye_12g5 (mV) | Model's block run |
| --- | --- | --- | --- | --- | --- |
| tt | 359.87 | 0 of 167 | 27.51 / 27.44 | 396.39 | divides and retimes |
| ss_hot | -404.83 | 43 of 167 | none, no clean edge | 0 | divides, does not retime |

At ss_hot both views fail. The transistors lose 43 bits, and the model's block run finds the retimed data off M's period, so it reads 0 (see the note on latches not clocked at 12.5 GHz and ss_hot).

At tt the model's eye is 1.101 times the transistors'. At 10 Gb/s and tt it is 0.928 times (394.42 against 425.17 mV, release run at 8cfe1b4). The model's eye hardly moves from 10 to 12.5 Gb/s (394.42 to 396.39 mV), while the transistors' falls by 65 mV.

The samples at each eye's own sampling phase, read from the records of those runs (the 10 Gb/s ones from the release run at 8cfe1b4), show where the difference lies. Each figure below is the mean of the ones, or the smallest one, over the compared bits at tt. The zeros are within 3 mV of the same.

| Rate | Transistors, mean (mV) | Transistors, smallest (mV) | Model, mean (mV) | Model, smallest (mV) |
| --- | --- | --- | --- | --- |
| 10 Gb/s | 241.2 | 213.5 | 225.4 | 198.0 |
| 12.5 Gb/s | 237.9 | 181.3 | 223.9 | 199.0 |

At 10 Gb/s both lose about 28 mV to the pattern, and the model's whole level is 6% low, so it is pessimistic. At 12.5 Gb/s the transistors lose 57 mV and the model still 25 mV. The transistors' smallest ones are the first bit of a stream after its own change, with the other stream's bit before it at the same value. Overlaid records show two more things the model lacks: a ripple of about 20 mV at each select edge in a run of equal bits, and isolated bits that peak near 270 mV where the model's overshoot passes 300 mV.

## Attempt

The retimed data was given a first-order tail in a scratch copy of the model (time constant from the measured 20 to 80% edge, so that the data settles slowly into its selected half period), with the parameters of the runs above. The model's eye at 12.5 Gb/s and tt moved from 396.39 to 392.26 mV only. At 10 Gb/s it fell by 2.5 to 14.5 mV at the six corners (ss_bcs_cold 269.25 to 254.77 mV), which widens the model's pessimism there. The shape of the retimed data is therefore not what the model misses, and the change was not kept.

## Status

No row of the specification compares the model with the transistors at 12.5 Gb/s. The model's agreement row is at 10 Gb/s and tt. The model is known to be about 10% optimistic at 12.5 Gb/s and tt, and it agrees with the transistors that 12.5 Gb/s fails at ss_hot. The records point to the selector's glitch at the select edges and to its response to short pulses, neither of which the model's limiter and peaked load can show. No change to the model was tried for them. The item stays open in the project's list of open items (model-12g5-agreement).
