# bayside-mux

bayside-mux is a CML 2:1 serializer hard macro for the last stage of an optical-link transmitter on IHP SG13G2. It takes two 5 Gb/s differential streams (D0 and D1) and a 10 GHz differential clock, and sends one 10 Gb/s stream, D0's bit first in each pair, through a back-terminated 50 ohm driver. A 5-bit current DAC trims the output offset in production. The macro uses sg13_lv MOS only and works from 1.14 to 1.26 V over 0 to 100 C. Every CML load is a poly resistor in series with an off-core coil, so every stage is shunt peaked. The selector, predriver and back-termination loads are rsil, and the clock path's and the latches' loads are rppd, which moves by about 10% over the corners.

```
 CKP/N 10 GHz -> ckbuf_in -> div2 (/2, shifted loads) --M 5 GHz-----------------------+ select
                                 |                                                    |
                                 +-> ckbuf_lat (slave S)  --CKL--+ (every latch)       v
 D0P/N 5 Gb/s -> L1 -> L2 (flip-flop) ---------------------------------- D0' -> sel2 -> drv -> OUTP/N 10 Gb/s
 D1P/N 5 Gb/s -> L3 -> L4 -> L5 (flip-flop and latch) ------------------ D1' ->          ^
                                 CKL -> ckbuf_dck -> DCKP/N 5 GHz                       dac <- T[4:0]
 IREF 100 uA -> bias <- SW[2:0]      VBN to every tail, VBNS to the output stage
```

## Results

Every figure below comes from one `signoff run signoff/bayside_mux.toml --release` at 8cfe1b4 on an 8-core machine, which printed SIGNOFF PASS (12 min 45 s wall, 86.6 minutes of processor time), at the specification's corners (tt at 1.2 V and 27 C, ss_hot at 1.14 V and 100 C with wcs passives, ss_cold at 1.14 V and 0 C with wcs passives, ff_cold at 1.26 V and 0 C with bcs passives) and at two crossings kept in CI: ss_bcs_cold (1.14 V, 0 C, ss devices with bcs passives) and ff_wcs_hot (1.26 V, 100 C, ff devices with wcs passives). In that run sel2, drv and dac are their extracted layouts with the fingers merged, and bias, the clock buffers, div2 and the latches are schematics. Mismatch rows use 10 fixed-seed samples. The model rows come from the real-number model, whose parameters that run fitted to block runs at each corner on the same netlists.

signoff's own table and `spec/values.csv` label every row "schematic" (its table says "met on the schematic") whenever any cell of the run is a schematic, so they say the same for the rows that ran on the extracted selector, driver and DAC. The Source column below names the netlists that each row ran on.

| Row of the specification | Limit | Result | Worst at | Source |
| --- | --- | --- | --- | --- |
| Bit errors over PRBS7 at 10 Gb/s | 0 | 0 at every corner | | schematic, with sel2, drv and dac extracted |
| Bit errors from both div2 start-up phases, data timed from DCKP and DCKN | 0 | 0 at tt, ss_hot and ff_cold | | schematic, with sel2, drv and dac extracted |
| Differential eye height at 10 Gb/s | at least 250 mV | 277.34 mV (tt 425.17) | ss_bcs_cold | schematic, with sel2, drv and dac extracted |
| 20 to 80% rise time | at most 40 ps | 35.92 ps | ss_hot | schematic, with sel2, drv and dac extracted |
| 20 to 80% fall time | at most 40 ps | 35.46 ps | ss_hot | schematic, with sel2, drv and dac extracted |
| Power at tt, 1.2 V, 10 Gb/s | at most 50 mW | 47.89 mW | tt | schematic, with sel2, drv and dac extracted |
| Offset after trim, at the trim condition | at most 1 LSB | 0.50 LSB | ss_hot sample 8 | schematic, with sel2, drv and dac extracted |
| Trim range from mid-scale | at least 20 mV each way | 24.88 mV | ff_cold sample 9 | schematic, with sel2, drv and dac extracted |
| Trim reach beyond the untrimmed offset | at least 0 mV | 24.91 mV | ff_cold sample 6 | schematic, with sel2, drv and dac extracted |
| Residual offset, 1.14 to 1.26 V, 0 to 100 C | at most 4 mV (stretch 2 mV) | 1.000 mV over 40 runs | tt, 1.26 V, 100 C, sample 1 | schematic, with sel2, drv and dac extracted |
| Duty-cycle distortion after trim, both data polarities | at most 6 ps | 1.317 ps over 10 samples | tt sample 6 | schematic, with sel2, drv and dac extracted |
| Eye over PRBS15 at 10 Gb/s, every corner | at least 250 mV | 267.89 mV (tt 394.39) | ss_bcs_cold | model |
| Eye over PRBS7 at 10 Gb/s, tt | none (stretch) | 394.42 mV | tt | model |
| Eye over PRBS7 at 12.5 Gb/s, every corner | at least 150 mV (stretch) | missed: 0 mV, div2 divides the rate there but the latches do not retime it; 281.23 mV at the other corners' worst (ss_bcs_cold). The transistors fail at ss_hot too (below) | ss_hot | model |
| Model against transistors, PRBS7 eye at tt (goal) | at most 15% (aim 5%) | 7.23%: 394.42 mV against 425.17 mV | tt | model and schematic, with sel2, drv and dac extracted |
| div2 holds M with the clock stopped or held, 100 ns (the project's own row), at all six corners | at least 150 mV | 304.24 mV | ss_bcs_cold, clock stopped high |
| The same at tt at 100 C and at ss and ff with bcs passives at 1.14 V and 100 C (`signoff/bayside_mux_hold.toml`, its own run at 8cfe1b4) | at least 150 mV | 219.70 mV | ss with bcs passives at 1.14 V and 100 C, clock stopped high | schematic, with sel2, drv and dac extracted |

The model's PRBS7 eye at every corner (the stretch row eye_model_corners, which has no limit) beside the transistor eye of the same corner, from the same run:

| Corner | Transistors, PRBS7 (mV) | Model, PRBS7 (mV) | Ratio | Model, PRBS15 (mV) | Ratio |
| --- | --- | --- | --- | --- | --- |
| tt | 425.17 | 394.42 | 0.928 | 394.39 | 0.928 |
| ss_hot | 447.88 | 463.69 | 1.035 | 463.69 | 1.035 |
| ss_cold | 400.87 | 376.95 | 0.940 | 376.93 | 0.940 |
| ff_cold | 378.78 | 341.94 | 0.903 | 341.18 | 0.901 |
| ss_bcs_cold | 277.34 | 269.25 | 0.971 | 267.89 | 0.966 |
| ff_wcs_hot | 526.09 | 529.67 | 1.007 | 529.67 | 1.007 |

The model is pessimistic by 3 to 10% at tt, ss_cold, ff_cold and ss_bcs_cold and optimistic by 0.7% at ff_wcs_hot and 3.5% at ss_hot, where the selector's select edge is slowest. The agreement at tt is 7.23%, inside the 15% bound and short of the 5% aim, which stays open.

`make prbs-12g5` runs the prbs bench at 12.5 Gb/s on transistors (a 12.5 GHz clock, 6.25 Gb/s streams, 250 PRBS7 bits) at tt and ss_hot, beside the model bench at the same corners. Its run at 535fa90 (sel2, drv and dac extracted, 2 min 03.5 s wall and 6.9 minutes of processor time with the layouts and extractions):

| Corner | Transistor eye (mV) | Bit errors | Rise (ps) | Fall (ps) | Model eye_12g5 (mV) | Ratio | Model's block run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 359.87 | 0 of 167 | 27.51 | 27.44 | 396.39 | 1.101 | divides and retimes |
| ss_hot | -404.83 | 43 of 167 | none, no clean edge | none | 0 | | divides, does not retime |

Both views fail 12.5 Gb/s at ss_hot. At tt the model is 10% optimistic at 12.5 Gb/s while it is 7% pessimistic at 10 Gb/s, because it loses about 25 mV to the pattern at both rates while the transistors lose 28 mV at 10 Gb/s and 57 mV at 12.5 Gb/s. That stays open (model-12g5-agreement), with the analysis and one attempt in the design notes (the model at 12.5 Gb/s).

The project's own rows are judged at the crossings too. `make crossings` runs its own benches (div2_hold, phases, model and div2_rate) beside the prbs and block benches. Its run at 8cfe1b4 (13 min 48 s wall, 79.3 minutes of processor time, sel2, drv and dac extracted) met every row at every crossing but one: the phases bench at ss with bcs passives at 100 C stopped on "timestep too small" in both phases. With the static code pins driven through 1 kohm, as from logic, `signoff sim benches/crossings.toml phases --corner ss_bcs_hot,tt,ss_hot,ff_cold` ran it, and the three corners of its row, with 0 bit errors; that column below comes from that run. The phases eye is that bench's eye over its own record, with the data launched from DCKP and DCKN, so it is close to, not the same as, the prbs bench's eye.

| Crossing | div2_hold, worst case (limit 150 mV) | serial_phases bit errors | phases eye, the lower phase (mV) | Model PRBS7 eye (mV) | Model PRBS15 eye (mV) | Model 12.5 Gb/s eye (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| ss_bcs_cold (ss, bcs, 1.14 V, 0 C) | 304.24, stopped high | 0 | 276.86 | 269.25 | 267.89 | 281.23 |
| ss_bcs_hot (ss, bcs, 1.14 V, 100 C) | 219.70, stopped high | 0 | 343.52 | 368.88 | 368.87 | 382.10 |
| ff_low_cold (ff, bcs, 1.14 V, 0 C) | 360.57, held high | 0 | 342.73 | 312.80 | 312.00 | 321.83 |
| ff_low_hot (ff, bcs, 1.14 V, 100 C) | 287.20, stopped high | 0 | 422.44 | 420.51 | 420.50 | 426.56 |
| ff_wcs_cold (ff, wcs, 1.26 V, 0 C) | 481.93, stopped high | 0 | 463.35 | 452.09 | 452.07 | 437.10 |
| ff_wcs_hot (ff, wcs, 1.26 V, 100 C) | 443.66, held low | 0 | 526.66 | 529.67 | 529.67 | 521.04 |
| tt_hot (tt, typical passives, 1.2 V, 100 C) | 361.87, stopped high | 0 | 462.98 | 463.46 | 463.46 | 460.68 |
| tt_low_cold (tt, typical passives, 1.14 V, 0 C) | 376.24, stopped high | 0 | 374.99 | 343.78 | 343.57 | 351.29 |

`signoff sim benches/crossings.toml div2_rate --corner` at the eight crossings, run on the same cells after div2_rate joined the own benches of `make crossings`, divided 2, 5, 10 and 12.5 GHz at every one (32 of 32 points, 3 min 16 s). The divider holds in all four cases at every crossing, 219.70 mV at least; in the run at a2d4e42 it lost M with the clock low at the three crossings at 100 C (the design notes, div2 lost its state at 100 C with the clock low). The model's eye stays above 250 mV at every crossing; against the phases eye it reads 0.91 (ff_low_cold) to 1.07 (ss_bcs_hot). The retimed edges land 23 to 59 ps into the selector's half period at the crossings, against the 20 ps that the window asks for at each end. Three of the crossings, where the hold once failed (tt_hot, ss_bcs_hot and ff_low_hot), are corners of `signoff/bayside_mux_hold.toml`, which CI runs, and ff_wcs_hot is a corner of the project's configuration.

The release run at 8cfe1b4 reran the rows that each planted circuit fault names, with the fault in, and each was caught:

| Fault | Slip | Caught by | Figure with the fault |
| --- | --- | --- | --- |
| `div2_cross_pair_gate` | the gate of one device of div2's master cross pair typed as its own drain, so that it becomes a diode and the pair no longer regenerates | the div2 hold row | -1.00 mV at ff_cold with the clock held low (limit 150 mV) |
| `bias_fixed_leg_width` | the fixed leg of the output stage's bias mirror (in the bias cell) typed 4.8 um wide for 48 um, so that the output tail carries 3.2 mA in place of 8.6 mA at tt | the model's long eye | 106.39 mV at ss_bcs_cold (limit 250 mV), under 250 mV at all six corners |
| `dac_missing_rail_via` (layout, in `signoff/dac.toml`) | the Via2 that joins each row's drain track to its bit's rail left out of the layout script, so that the units' drains float | LVS of the drawn DAC | caught in `signoff run signoff/dac.toml` in the CI run below |

The drawn cells' own configurations each print SIGNOFF PASS, drv and dac at 33102c8 and sel2 again after its bench took div2's new M levels (`signoff run signoff/sel2.toml` on the cells and benches of 4f43204):

| Cell | Area | Own row | Worst on the extraction |
| --- | --- | --- | --- |
| sel2 | 2833.8 um2 | 20 to 80% output edge into the predriver, at most 65 ps | 61.7 ps at ss_hot (60.2 ps with M at the old levels) |
| drv | 8156.5 um2 | 20 to 80% output edge at SW = 111 into 50 ohm and 200 fF, at most 40 ps | 21.9 ps at ss_hot |
| dac | 5784.1 um2 | smallest code step, at least 0.5 LSB | 0.995 LSB |

The datasheet (`doc/datasheet.md`, generated by `make datasheet` from that run, from the runs of `make trim-sweep`, `make swing-sweep` and `make currents` on the cells of 8cfe1b4, from `make noise` with the noise bench of 4f43204, and from `make prbs-12g5` at 535fa90) gives every row with its worst corner, the pin table, the eye at 12.5 Gb/s on transistors beside the model's, the trim transfer at all 32 codes at tt, ss and ff, the output swing at all 8 swing codes, power by block, an output noise estimate and the drawn cells. Its eye pictures at tt and ss_bcs_cold:

![Eye at tt](doc/eye_tt.png) ![Eye at ss_bcs_cold](doc/eye_ss_bcs_cold.png)

The model's PRBS15 eyes at tt and at ss_bcs_cold, drawn by `make eye-model` from the same run:

![Model eye at tt](doc/eye_model_tt.png) ![Model eye at ss_bcs_cold](doc/eye_model_ss_bcs_cold.png)

`make mc` runs the trim and dcd benches over 100 fixed-seed mismatch samples. Its run at 951ada5 (65 minutes on 8 cores, sel2, drv and dac extracted) met every row: offset after trim 0.563 LSB, trim range 24.36 mV, residual 1.138 mV (so also the 2 mV stretch), duty-cycle distortion 1.803 ps. Its table is in the design notes, under the plan checks, beside the first cut's, where the stretch residual missed once in 400 runs (2.04 mV).

The loads of ckbuf, div2 and the latches are rppd, where the specification asks for rsil. Three recorded attempts with rsil broke the hold row at ff_cold or the eye at ss_hot, and a bias that held the clock-path swings with rsil loads sized for today's edges would draw 6.24 mA and 7.49 mW more at tt (`make clock-rsil` at 8cfe1b4), about 55.4 mW against the 50 mW row, so that rule stays open (see the design notes, rsil loads in the clock path). div2 keeps its state with the clock stopped or held in either phase at every corner and crossing run, 100 C included (see the design notes, div2 lost its state at 100 C with the clock low). Every open item is listed with its figures in `signoff/pending`, which CI prints.

## The model

`model/` holds the real-number SystemVerilog model, one module a block, which Verilator runs:

- `div2.sv` and `retime.sv`: the divider's select M as a ramp of the swing and 20 to 80% edge measured at the row's own rate, and the latches as retiming with the clock-to-output delays measured at that rate;
- `limiter.sv`: y = A tanh(G x / A), of measured small-signal gain G and saturated swing A, for the selector, the predriver and the output stage;
- `peaked_load.sv`: the shunt-peaked load Z(s) = R (1 + sL/R) / (1 + sRC + s^2 LC), stepped at 0.25 ps by the bilinear transform;
- `sel2.sv` and `drv.sv`: the selector and the driver from those, with the tail currents from the bias and the output offset of each trim code as a table.

The command bench `model` (`bayside/model_bench.py`) runs the block simulations through signoff's header and netlists at the corner it is called for, so that sel2, drv and dac are their extractions, fits the parameters into its own run folder, builds the model once and measures its eye with the same eye code as the transistor benches: PRBS7 and PRBS15 at 10 Gb/s and PRBS7 at 12.5 Gb/s. Where the block run at 12.5 GHz does not divide, or its retimed data do not land on whole periods of M, the 12.5 Gb/s eye reads 0. `make prbs-12g5` compares that eye with the transistors at tt and ss_hot. In the release run at 33102c8 it took 81 to 95 s of wall time a corner, beside the other benches.

The macro has no logic: no logic bench, flow, slack row or logic fault is built, and the model is its only behavioural view.

## Getting started

You need the `signoff` command (the project's sign-off tool, installed on the build machine), ngspice 45, Verilator 5 for the model, KLayout with the kit's PCells for the layouts, the IHP SG13G2 PDK under `PDK_ROOT`, GNU make and Python 3 with numpy, pytest and matplotlib.

Run the whole macro at the typical corner:

```
make sim
```

Run everything that CI runs (the generated sources are rebuilt and compared, the tests pass, and `signoff run` judges every configuration in `signoff/`):

```
make check
```

The last line of a `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, and the macro is then not signed off.

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD, VSS | supply | 1.14 to 1.26 V | the only supply |
| CKP, CKN | input | CML, each side from VDD to VDD - 0.25 V | 10 GHz clock; it may be stopped or held in either phase, and div2 keeps its state |
| D0P, D0N, D1P, D1N | input | CML, as the clock | 5 Gb/s data, D0 leaves first |
| OUTP, OUTN | output | 50 ohm to VDD on chip | 10 Gb/s data into a 50 ohm line |
| DCKP, DCKN | output | clock CML, about VDD - 0.25 V high | 5 GHz divided clock for the data source |
| IREF | input | 100 uA into the pin | reference current |
| SW0, SW1, SW2 | input | CMOS, static | swing code, mid-scale 100 |
| T0 to T4 | input | CMOS, static | offset trim code, mid-scale 10000 |

The data inputs are sampled on the fall of the latch clock, which follows DCKP - DCKN. Time the data source from DCKP and DCKN.

## Offset trim

The production trim runs at the part's own process corner, 1.2 V and 27 C. The differential output is read with both streams held at one and at zero, and the offset is their mean. The LSB is (offset at code 31 - offset at code 0) / 31, and its sign sets the search direction. A binary search from the MSB finds the code where the offset crosses zero, and the better of that code and its neighbour is kept. `make trim` trims a set of mismatch samples and writes their codes to `build/trim/codes.csv`.

The held operating points are read at the end of a 1.2 ns transient with every input held and the latch and divider states forced. ngspice's `.op` returns the divider's metastable point whatever `.nodeset` asks for.

## Benches and make targets

| Target | What it runs |
| --- | --- |
| `make sim` | the prbs bench at tt: PRBS7 at 10 Gb/s, eye, bit errors, edges and power |
| `make corners` | the prbs bench at the four corners and the trim bench at its three |
| `make crossings` | the prbs bench, every block bench and the project's own benches (div2_hold, phases, model and div2_rate) at the crossings of process, passives, supply and temperature, then `bayside.timing` there |
| `make currents` | the supply current of every block at tt, added up against the supply |
| `make mc` | the trim and dcd benches over 100 fixed-seed mismatch samples |
| `make trim` | the production trim of a sample set, written as a table of codes |
| `make test` | the measurement and search tests (pytest) |
| `make coil` | Q of every coil of the top level at 5 GHz |
| `make headroom` | VDS - VDS,sat of every tail and the VGD margin of every clock pair at ss_cold, ss_hot, ss with bcs passives at 0 C, and ff_cold, clock held in each phase |
| `make timing` | where each retimed D0' and D1' edge lands in the selector's half period, and the setup and hold of the first latches |
| `make div2-rate` | whether div2 divides with its real loads at 2, 5, 10 and 12.5 GHz at tt, ss_hot, ss_cold and ff_cold |
| `make prbs-12g5` | the prbs bench at 12.5 Gb/s (a 12.5 GHz clock, 6.25 Gb/s streams) on transistors and the model bench at tt and ss_hot, then the transistor eye, bit errors and edges beside the model's 12.5 Gb/s eye (`build/signoff/prbs_12g5/rate_12g5.md`) |
| `make div2-probe` | div2's held-low state at 100 C and at ss_hot: the clock levels at its clock pairs, the master's tail node, the currents of its off and on clock devices, data pair and cross pair, and its hold margin, the smallest differential current into M that flips it |
| `make clock-rsil` | how rppd and rsil move over the corners, the clock-path edges and swings at tt with the loads at 1.40 times, and the current and power that a swing-holding bias with rsil loads would need |
| `make powerup` | a supply ramp: when VBN and VBNS settle to 0.5%, and whether div2 then toggles |
| `make eye-model` | the model's PRBS15 eyes at tt and at the corner of the smallest model eye, from the last signoff run |
| `make trim-sweep` | the offset at all 32 trim codes at 1.2 V and 27 C, at tt, ss and ff, for the datasheet |
| `make swing-sweep` | the held output swing at all 8 swing codes at tt, for the datasheet |
| `make noise` | the output noise estimate from `.noise` on the output path at tt, for the datasheet |
| `make datasheet` | `doc/datasheet.md` and its plots from the last signoff run and the four runs above; it fails on a missing or unreadable source |
| `make layout` | draws every cell of `layout/` into `build/gds` and measures LU.b and the wide-metal spacings (`layout/rules.py`) |
| `make extract` | LVS and extraction of every drawn cell by `signoff extract`, then the fingers merged for the macro's runs |
| `make layout-pictures` | the layout pictures in `doc/` |
| `make check` | what CI runs |

The targets that run `signoff sim` on the macro (`sim`, `corners`, `crossings`, `mc`, `div2-rate`, `div2-probe`, `prbs-12g5` and the datasheet sweeps) build the layouts and extractions first, so each works as the first command in a fresh clone. `currents`, `timing`, `headroom`, `powerup`, `trim` and `clock-rsil` run every cell as its schematic.

Block benches in `benches/blocks` run one block at a time, each with a copy or a stand-in of its next stage. They are benches of `benches/crossings.toml`, which adds the crossing corners to the project's configuration: `signoff sim benches/crossings.toml drv_step --corner tt,ss_hot`.

## Layout of the repository

| Path | Content |
| --- | --- |
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `bayside_mux.sp` with the coils |
| `model/` | the real-number SystemVerilog model, one module a block |
| `layout/` | the layout scripts of sel2, drv and dac |
| `models/coil.lib` | the coil model, series R solved for Q = 5.00 at 5 GHz |
| `benches/` | the prbs decks at 10 and 12.5 Gb/s, their generated PRBS7 sources and the block benches |
| `bayside/` | eye measurement, trim search and the benches' Python drivers |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the datasheet (generated), the design review, the design notes and the plots |
| `tests/` | pytest cases, the inputs that they read in `tests/cases`, and the planted faults in `tests/faults` |

## CI

`.ci/run` installs the Python packages and any missing Debian tools, then runs `make check`. It expects `signoff`, ngspice, KLayout, Verilator and the PDK from the build machine's image, and stops with a message when one is missing.

A `.ci/run` in a clean clone with an empty HOME at b611313, with the model bench at every corner, the hold row at the six corners of the project's configuration and at the three of `signoff/bayside_mux_hold.toml`, and the two circuit faults rerun in, took 12 min 05.6 s on an 8-core machine and 77.1 minutes of processor time (4522 s user, 104 s system, from `/usr/bin/time -v`), with the machine otherwise idle. Every configuration printed SIGNOFF PASS (bayside_mux, bayside_mux_hold, sel2, drv and dac), 165 pytest cases passed, both circuit faults and the layout fault were caught, the selector's own row read 61.7 ps, and the macro's figures are the same, value for value, as those of the release run at 8cfe1b4 that the results above quote. The run before it, at a5e3bc6, took 12 min 47.2 s and 79.7 minutes, with the same figures, and `make datasheet` in that clone after the run stopped on its first missing source, the trim sweep, and wrote nothing. The runs at 2563f30 and 8db087f took 16 min 16.8 s and 102.5 minutes, and 15 min 03.3 s and 94.7 minutes.
