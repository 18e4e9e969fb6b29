# Latches not clocked at 12.5 GHz and ss_hot

## What was seen

The model bench's timing run at 12.5 GHz and ss_hot (whole macro, sel2, drv and dac extracted, 4 ns with each stream repeating a six-bit pattern) stopped its fit: D0' changed 59 to 156 ps after M's rise against an 80 ps half period, and its crossings were 328, 111, 186 and 335 ps apart where whole M periods are 160 ps. At 10 GHz at the same corner, and at 12.5 GHz at tt, ss_cold, ff_cold, ss_bcs_cold and ff_wcs_hot, the same run retimes.

A copy of that deck with more nets saved gave, over 1.5 to 4 ns:

| Net | Differential swing (each way) | Behaviour |
| --- | --- | --- |
| M | 76 mV | toggles once a clock period |
| S (div2's slave) | 68 mV | toggles once a clock period |
| CKL | 62 to 66 mV | toggles once a clock period |
| Q1 | 283 mV | follows D0 about 80 ps later, at D0's own edges |
| Q2 | 257 to 275 mV | follows Q1 about 100 ps later |

At 10 GHz and tt M swings 419 mV each way.

## Cause

At ss_hot the divider's swing falls to 76 mV each way at 12.5 GHz, and the latch clock buffer, fed from the slave, passes about 64 mV to the latches. That is too little to steer the latches' clock pairs, so L1 and L2 stay partly transparent and pass D0 through as a delay line, not on M's periods. The selector then sees data that changes while it is selected.

## Fix

None yet. The 12.5 Gb/s row is a stretch row of the model, and the model bench reports its eye as 0 wherever the latches do not retime the rate, because ideal retiming can't stand for them. The item is listed as open (eye-12g5). A larger divider swing at 12.5 GHz costs current or load on M that the power row and the divider's hold at 100 C already compete for (see the divider's state at 100 C in the architecture).
