# div2 lost its state at 100 C with the clock low

## What was seen

The hold row ran at tt, ss_hot, ss_cold and ff_cold, where it held. The same deck (benches/div2_hold.sp, sel2, drv and dac extracted) at other crossings lost M with the clock stopped or held low, where the master holds:

| Crossing | Stopped low | Held low |
| --- | --- | --- |
| ss, bcs passives, 1.14 V, 100 C | -25.8 mV | -34.0 mV |
| ff, bcs passives, 1.14 V, 100 C | -70.9 mV | -75.9 mV |
| ff, wcs passives, 1.26 V, 100 C | -84.8 mV | -89.7 mV |
| tt, 1.2 V, 100 C | -30.8 mV | -29.2 mV |
| ss, bcs passives, 1.14 V, 0 C | 152.0 mV | 150.5 mV (limit 150) |

## The held-low state

The probe deck (benches/div2_probe.sp, `make div2-probe`) holds the clock low from the forced state, reads the master at 2.9 ns, then sweeps a differential current into M from 2 mA aiding the held state to 3 mA against it. The current at which M last falls through zero is the hold margin. Run on the divider as it was, with the cells of 5e36607, by `signoff sim benches/crossings.toml div2_probe --corner tt,tt_hot,ss_hot,ff_wcs_hot,ff_low_hot`:

| Corner | CKP low | CKN high | Tail node TM | Off device VGS - Vth | Off device | On device | Cross pair | M | Hold margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.633 V | 1.042 V | 0.128 V | +57 mV | 0.36 mA | 4.39 mA | 4.14 / 0.25 mA | 262 mV | 0.17 mA |
| ss_hot | 0.563 V | 0.967 V | 0.087 V | +14 mV | 0.20 mA | 3.59 mA | 3.11 / 0.49 mA | 195 mV | 0.12 mA |
| tt, 1.2 V, 100 C | 0.646 V | 1.024 V | 0.131 V | +98 mV | 0.65 mA | 3.98 mA | 1.99 / 1.99 mA | 0 | none |
| ff, wcs passives, 1.26 V, 100 C | 0.657 V | 1.032 V | 0.165 V | +124 mV | 0.92 mA | 4.16 mA | 2.09 / 2.06 mA | 2 mV | none |
| ff, bcs passives, 1.14 V, 100 C | 0.620 V | 0.971 V | 0.136 V | +120 mV | 0.85 mA | 4.01 mA | 2.01 / 2.00 mA | 1 mV | none |

The off device's whole current flows through one side of the master's data pair (0.36 of 0.36 mA at tt), so that pair is fully steered, by the transparent slave, against the held state. Where M is at balance the swept M crosses zero within 0.13 mA of zero current, with no held state to lose; the margin reads "none" there.

## Cause

The master's off clock device has the clock's low level on its gate and the tail node TM on its source. TM is a VGS of the cross pair and the on clock device's drop below M's high level, and the master's 0.25 V shift put M's high level, and so TM, low: 0.09 to 0.17 V, with the tail below VDS,sat. The off device was 14 to 124 mV above its threshold. Its current goes through the data pair, which the slave, transparent with the clock low, drives against the held state, so the slave's gain multiplies it. At 100 C the threshold is 30 to 80 mV lower and that current wins: the cross pair falls to balance. The slave, with a 0.1 V shift, held with the clock high at the same corners, which points to its tail node sitting higher; the slave was not probed.

## Levers

Each lever was first tried on copies of the probe deck's and the div2_rate deck's run folders on 5e36607, with the cell or instance line edited in the copy (not reproducible from a make target; the three attempts below are). The ff cases at 100 C bind. Figures: the probe's off-device overdrive and margin at ff with bcs passives, 1.14 V, 100 C, and whether div2 divides 12.5 GHz at ss_hot.

| Lever | Overdrive | Margin | 12.5 GHz at ss_hot |
| --- | --- | --- | --- |
| as it was | +120 mV | none | divides, 179 mV |
| master cross pair 80 to 120 um | +108 mV | none | |
| master clock devices 40 um (tracking) and 120 um (holding) | +101 mV | none | |
| an always-on keeper pair of 1 mA on M | +140 mV | none | |
| ckbuf_in swing 0.65 V, with the master shift at 0.05 V | +9 mV | 0.20 mA | no |
| master tail 4.5 mA | +79 mV | none | |
| master shift 0.15 V | +93 mV | none | |
| master shift 0.05 V | +57 mV | 0.11 mA | divides, 343 mV |
| master shift 0.1 V with the clock devices above and a 120 um cross pair | -21 mV | 0.57 mA | no (14 edges in 24 periods); 10 GHz lost at ff, wcs, 100 C |

Only the shift lowers the overdrive without slowing the divider: it raises M's levels, so the master's stack stands higher and its tail node rises. The keeper lowered M's levels by its own current and made the leak worse.

## Attempts

Each attempt ran the hold deck in all four cases at the four locked corners, the two crossings of the configuration and six more crossings, by `signoff sim benches/crossings.toml div2_hold --corner tt,ss_hot,ss_cold,ff_cold,ss_bcs_cold,ff_wcs_hot,ss_bcs_hot,ff_low_hot,tt_hot,ff_low_cold,ff_wcs_cold,tt_low_cold -j 8` with the cells of that attempt on 5e36607.

| Attempt | Change | Least value | Where |
| --- | --- | --- | --- |
| 1 | master shift 0.25 to 0.05 V | -2.26 mV | ss, bcs passives, 1.14 V, 100 C, clock stopped or held low; held high 141.1 mV there |
| 2 | and the master load 65 to 75 ohm | 0 mV | same crossing, clock held high (the slave); the low cases 268.7 mV |
| 3 | and the slave shift 0.1 to 0.05 V | 228.03 mV | same crossing, clock held high |

Attempt 1 held the master everywhere but at ss with bcs passives at 100 C, where the clock's low level sits 85 mV higher than at ss_hot (the rppd loads at bcs) and the held M (154 mV) no longer switched the cross pair fully. The 75 ohm load switches it there (the low cases read 268.7 mV), but the slave then lost its state with the clock held high, where the master is transparent and drives the slave's data pair; the same shift as the master's holds it. In attempt 3 every one of the 48 values is 228 mV or more; ss with bcs passives at 0 C reads 306.65 mV, where it was 150.5. These attempts started from the old initial state (below); the runs from the new one are under Fix.

## Cost

From the release runs at 33102c8 (before) and 8cfe1b4 (after), sel2, drv and dac extracted:

| Figure | Before | After |
| --- | --- | --- |
| Power at tt | 47.87 mW | 47.89 mW |
| div2's supply current at tt (`make currents` at 7eaadfc and at 8cfe1b4, every cell a schematic) | 8.99 mA | 9.15 mA |
| Eye at tt, ss_hot, ss_cold, ff_cold, ss_bcs_cold, ff_wcs_hot (mV) | 425.89, 449.87, 405.94, 366.65, 272.47, 532.33 | 425.17, 447.88, 400.87, 378.78, 277.34, 526.09 |
| Rise and fall at ss_hot | 35.79 and 35.31 ps | 35.92 and 35.46 ps |

- The selector's select pair, whose gates are M, now runs in triode when on: its VGD is up to 143 mV above threshold at ss_hot (`make headroom` at 8cfe1b4), where the rule asks for 50 mV below. Its tail now sits 132 mV or more above VDS,sat at the four corners of make headroom, where it sat 22 mV above. div2's clock pairs keep 115 mV of VDS or more (the rule's 100), and its tails still sit up to 88 mV (master) and 68 mV (slave) below VDS,sat at ss_hot, where they sat 111 mV below.
- div2 divides 2, 5, 10 and 12.5 GHz at tt, ss_hot, ss_cold and ff_cold (`make div2-rate` at 8cfe1b4), ss_hot at 12.5 GHz with 141.5 mV of swing (179 mV before). In the scratch runs of the div2_rate deck it divided 10 and 12.5 GHz at ss_bcs_cold, ff_wcs_hot and ss and ff with bcs passives at 1.14 V and 100 C too.
- The retimed edges land 30 to 58 ps into the selector's half period at tt, ss_hot, ss_cold and ff_cold (`make timing` at 8cfe1b4), where they landed 27 to 66, and 23 to 59 ps at the crossings (`make crossings`); the window asks for 20 ps inside each end.

The initial state alone moved the prbs bench at tt: from the old levels it read 48.76 mW and a 435.38 mV eye, from the new ones 47.89 mW and 425.17 mV, on the same cells; `make currents` moved by 2 to 3% in every block but the driver (0.4%). The bias lines were not probed for it, and the bench's drift check (VBN and VBNS over the record) passed in both runs.

## Fix

div2's master and slave shifts are 0.05 V and the master's load 75 ohm. The off clock device is not cut off: at 100 C it still sits 25 to 58 mV above its threshold and carries 0.30 to 0.45 mA. But the higher tail node takes its current down to about a third of what it was at ff with wcs passives, the cross pair carries 4.0 to 5.3 mA of the tail, and the held master takes 0.17 to 0.55 mA to flip. `make div2-probe` at 8cfe1b4:

| Corner | CKP low | CKN high | Tail node TM | Off device VGS - Vth | Off device | On device | Cross pair | M | Hold margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 0.562 V | 0.967 V | 0.121 V | -24 mV | 0.11 mA | 4.38 mA | 4.34 / 0.05 mA | 384 mV | 0.43 mA |
| tt, 1.2 V, 100 C | 0.639 V | 1.019 V | 0.191 V | +25 mV | 0.29 mA | 4.95 mA | 4.86 / 0.09 mA | 379 mV | 0.38 mA |
| ff, wcs passives, 1.26 V, 100 C | 0.647 V | 1.020 V | 0.241 V | +31 mV | 0.35 mA | 5.31 mA | 5.27 / 0.04 mA | 448 mV | 0.55 mA |
| ff, bcs passives, 1.14 V, 100 C | 0.616 V | 0.968 V | 0.188 V | +58 mV | 0.45 mA | 4.93 mA | 4.64 / 0.28 mA | 304 mV | 0.21 mA |
| ss, bcs passives, 1.14 V, 100 C | 0.645 V | 0.999 V | 0.136 V | +43 mV | 0.30 mA | 4.35 mA | 4.00 / 0.34 mA | 261 mV | 0.17 mA |

The least margin is at ss with bcs passives at 100 C, where the held M is smallest (261 mV). The hold deck reads 219.70 mV there at least (`signoff run signoff/bayside_mux_hold.toml` at 8cfe1b4), and 304.24 mV at least over the six corners of the release run.

The initial states of the benches (benches/divider_phase.inc, the phases bench, ckbuf_step) were moved to the new levels. With the old ones, the phases bench at ff_cold stopped on "timestep too small" at 19.24 and 19.34 ns, one run a phase; from the new levels it ran. At ss with bcs passives at 1.14 V and 100 C the phases bench then stopped the same way at 14.44 and 14.54 ns, at the T4 source, with nothing abrupt on M, S, CKL, the clock or DCK; driven through 1 kohm, as from logic, the static code pins let it run, with 0 bit errors and a 343.52 mV eye. In the failing run the saved nets were smooth up to the stop; no other net was saved.

The hold row of the project's configuration now runs at all six of its corners, and at tt at 100 C and at ss and ff with bcs passives at 1.14 V and 100 C in signoff/bayside_mux_hold.toml; make crossings runs it at every crossing.

## Benches that stood in for M

Three benches stood in for M with sources tied to the old divider: the selector's own bench (benches/sel2_cell.sp, a 0.25 V shift and 65 ohm loads), its block bench (benches/blocks/sel2_step.sp, a 0.25 V shift and 0.3 V of swing) and the noise bench (bayside/noise.py, the same). The design review after the mend found them. They now take M's held levels at tt (0.05 V below VDD, 0.43 V of swing, 75 ohm loads and 4.7 mA from the hold bench's 394 mV). The selector's own row then reads 61.7 ps at ss_hot (60.2 before, limit 65, `signoff run signoff/sel2.toml`), and the noise estimate 185.29 uV rms (191.37 before, `make noise`). The block benches' stand-ins for ckbuf's and the latches' outputs scaled with rsil, though those loads are rppd; they now follow an rppd replica.
