# bayside-mux user guide

bayside-mux takes two 5 Gb/s CML streams and a 10 GHz CML clock, and sends one 10 Gb/s stream into a 50 ohm line. You time the two data sources from the 5 GHz divided clock that the macro returns on DCKP and DCKN, set the output swing with the static code SW[2:0], and trim the output offset once per part with the static code T[4:0]. The pins, their levels and the operating conditions are given in the datasheet (Pins, Operating conditions).

## Offset trim

The production trim runs at the part's own process corner, 1.2 V and 27 C, and the datasheet (Offset trim) gives how the offset and the LSB are measured. A binary search from the MSB, in the direction that the sign of the LSB sets, then finds the code where the offset crosses zero, and you keep the better of that code and its neighbour.

`make trim` runs this procedure on a set of mismatch samples and writes their codes to `build/trim/codes.csv`. In simulation, each held operating point is read at the end of a 1.2 ns transient with every input held and the latch and divider states forced. An `.op` analysis must not be used for it, because ngspice's `.op` returns the divider's metastable point whatever `.nodeset` asks for.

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
| `make headroom` | with the clock held in each phase at eleven corners, every stacked device of ckbuf, div2, the latches and sel2 against its rule: each tail's VDS - VDS,sat, each conducting top device's and clock device's Vth - VGD (VDS for the switches of div2 and ckbuf, which run in triode), and each off clock device's VGS - Vth; then the worst margin of each rule at each corner |
| `make timing` | where each retimed D0' and D1' edge lands in the selector's half period, and the setup and hold of the first latches |
| `make div2-rate` | whether div2 divides with its real loads at 2, 5, 10 and 12.5 GHz at tt, ss_hot, ss_cold and ff_cold |
| `make prbs-12g5` | the prbs bench at 12.5 Gb/s (a 12.5 GHz clock, 6.25 Gb/s streams) on transistors and the model bench at tt and ss_hot, then the transistor eye, bit errors and edges beside the model's 12.5 Gb/s eye (`build/signoff/prbs_12g5/rate_12g5.md`) |
| `make div2-probe` | div2's held-low state at 100 C and at ss_hot (the clock levels at its clock pairs, the master's tail node, the currents of its off and on clock devices, data pair and cross pair) and its hold margin, the smallest differential current into the master's own outputs that flips it |
| `make clock-rsil` | how rppd and rsil move over the corners, the clock-path edges and swings at tt with the loads at 1.40 times, and the current and power that a swing-holding bias with rsil loads would need |
| `make powerup` | a supply ramp, with the times at which VBN and VBNS settle to 0.5% and whether div2 then toggles |
| `make eye-model` | the model's PRBS15 eyes at tt and at the corner of the smallest model eye, from the last signoff run |
| `make trim-sweep` | the offset at all 32 trim codes at 1.2 V and 27 C, at tt, ss and ff, for the datasheet |
| `make swing-sweep` | the held output swing at all 8 swing codes at tt, for the datasheet |
| `make noise` | the output noise estimate from `.noise` on the output path at tt, for the datasheet |
| `make datasheet` | the datasheet and its plots, from the last signoff run and the runs of `make trim-sweep`, `make swing-sweep`, `make noise`, `make currents` and `make prbs-12g5`. It fails on a missing or unreadable source, and then writes nothing |
| `make layout` | every cell of `layout/` drawn into `build/gds`, with LU.b and the wide-metal spacings measured (`layout/rules.py`) |
| `make extract` | LVS and extraction of every drawn cell by `signoff extract`, then the fingers merged for the macro's runs |
| `make layout-pictures` | the layout pictures in `doc/` |
| `make pending` | the list of open items |
| `make check` | what CI runs |

The targets that run `signoff sim` on the macro (`sim`, `corners`, `crossings`, `mc`, `div2-rate`, `div2-probe`, `prbs-12g5` and the datasheet sweeps) build the layouts and extractions first, so each of them works as the first command in a fresh clone. `currents`, `timing`, `headroom`, `powerup` and `trim` run every cell as its schematic, and so does `clock-rsil`, which runs `make currents` first.

The block benches in `benches/blocks` run one block at a time, each with a copy or a stand-in of its next stage. They are benches of `benches/crossings.toml`, which adds the crossing corners to the project's configuration, so you run one of them at chosen corners as follows:

```
signoff sim benches/crossings.toml drv_step --corner tt,ss_hot
```

## Reading the results

signoff's own table and `spec/values.csv` label every row "schematic" (its table says "met on the schematic") whenever any cell of the run is a schematic. They therefore say the same for the rows that ran on the extracted selector, driver and DAC. The netlists that a run used are kept in `build/signoff/NAME/netlists/`, where an extracted cell appears as `CELL.spice` and a schematic as `CELL.schematic.spice`. The datasheet reads its netlist labels from there.

## The model

`model/` holds the real-number SystemVerilog model, one module a block, which Verilator runs.

| Module | What it models |
| --- | --- |
| `div2.sv` | the divider's select M, as a ramp of the swing and 20 to 80% edge measured at the row's own rate |
| `retime.sv` | the latches, as retiming with the clock-to-output delays measured at that rate |
| `limiter.sv` | y = A tanh(G x / A), of measured small-signal gain G and saturated swing A, for the selector, the predriver and the output stage |
| `peaked_load.sv` | the shunt-peaked load Z(s) = R (1 + sL/R) / (1 + sRC + s^2 LC), stepped at 0.25 ps by the bilinear transform |
| `sel2.sv`, `drv.sv` | the selector and the driver, built from the limiter and the peaked load, with the tail currents from the bias and the output offset of each trim code as a table |

The command bench `model` (`bayside/model_bench.py`) runs the block simulations through signoff's header and netlists at the corner that it is called for, so that sel2, drv and dac are their extractions. It fits the parameters into its own run folder, builds the model once and measures its eye with the same eye code as the transistor benches, over PRBS7 and PRBS15 at 10 Gb/s and PRBS7 at 12.5 Gb/s. Where the block run at 12.5 GHz does not divide, or its retimed data do not land on whole periods of M, the 12.5 Gb/s eye reads 0. `make prbs-12g5` compares that eye with the transistors at tt and ss_hot.

The datasheet (Eye) gives the model's eye beside the transistors' at every corner. In the release run at 55eeaec the model read under the transistors at tt, ss_cold, ff_cold and ss_bcs_cold, and over them at ff_wcs_hot and at ss_hot, where the selector's select edge is slowest.

The macro has no logic. No logic bench, flow, slack row or logic fault is built, and the model is its only behavioural view. The model's PRBS15 eyes at tt and at ss_bcs_cold below were drawn by `make eye-model` from the records of the release run at 38d3314, whose model figures the run at 55eeaec repeated value for value.

![Model eye at tt](eye_model_tt.png) ![Model eye at ss_bcs_cold](eye_model_ss_bcs_cold.png)

## Layout of the repository

| Path | Content |
| --- | --- |
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `bayside_mux.sp` with the coils |
| `model/` | the real-number SystemVerilog model, one module a block |
| `layout/` | the layout scripts of sel2, drv and dac |
| `models/coil.lib` | the coil model, series R solved for Q = 5.00 at 5 GHz |
| `benches/` | the prbs decks at 10 and 12.5 Gb/s, their generated PRBS7 sources and the block benches |
| `bayside/` | eye measurement, trim search and the benches' Python drivers |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | the datasheet (generated), this guide, the design review, the design notes and the plots |
| `tests/` | pytest cases, the inputs that they read in `tests/cases`, and the planted faults in `tests/faults` |

## CI

`.ci/run` installs the Python packages and any missing Debian tools, then runs `make check`. It expects `signoff`, ngspice, KLayout, Verilator and the PDK from the build machine's image, and stops with a message when one of them is missing.

`make check` runs every configuration in `signoff/`. The macro's configuration holds the crossings ss_bcs_cold and ff_wcs_hot among its corners, and `bayside_mux_hold` runs the hold row at tt_hot, ss_bcs_hot and ff_low_hot, where it once failed. The drawn cells sel2, drv and dac each have a configuration of their own. Every sign-off run also plants the faults that its configuration lists and checks that each is caught, which is two circuit faults in the macro's configuration and one layout fault in the DAC's. The other crossings are run by `make crossings`, outside CI.
