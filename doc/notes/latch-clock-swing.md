# Latch clock swing

## What was seen

The five latches' clock pairs (96 um per side each, 12.5 uA/um for the stack rules) put about 790 fF on each side of CKL. With ckbuf_lat's second stage at 2.5 mA, CKL reached only 60 to 123 mV single-ended against the 300 mV planned.

## Cause

The latch clock pairs run at low density to keep their VGD margin at ss_bcs_cold, so they are wide, and a 2.5 mA stage with a 120 ohm load is too slow for that load at 5 GHz.

## Fix

ckbuf_lat's second stage runs at 4 mA with a 50 um pair. CKL is now 161 to 229 mV single-ended over the corners (`make div2-rate`). The latches still switch, but the swing stayed below plan.

## Second fix

The latch clock pairs were halved to 48 um (22.5 uA/um), which halves CKL's load, and CKL comes from one 3 mA buffer with rppd loads and a 2 nH coil. `signoff sim benches/crossings.toml ckbuf_step --corner tt,ss_hot,ff_cold` printed a CKL step of 637, 647 and 628 mV differential, which is 314 to 323 mV single-ended. The narrower clock pairs cost the latch tails their headroom at ss_hot (see `make headroom`).
