# bayside-mux

bayside-mux is a CML 2:1 serializer hard macro for the last stage of an optical-link transmitter on IHP SG13G2. It takes two 5 Gb/s differential streams (D0 and D1) and a 10 GHz differential clock, and sends one 10 Gb/s stream, D0's bit first in each pair, through a back-terminated 50 ohm driver. A 5-bit current DAC trims the output offset in production. The macro uses sg13_lv MOS only and works from 1.14 to 1.26 V over 0 to 100 C. Every CML load is a poly resistor in series with an off-core coil, so every stage is shunt peaked. The selector, predriver and back-termination loads are rsil, and the clock path's and the latches' loads are rppd, which moves by about 10% over the corners.

```
 CKP/N 10 GHz -> ckbuf_in -> div2 (/2) --M 5 GHz, shifted 0.24 V below the master----------+ select
                                 |                                                         |
                                 +-> ckbuf_lat (slave S)  --CKL--+ (every latch)            v
 D0P/N 5 Gb/s -> L1 -> L2 (flip-flop) ---------------------------------- D0' -> sel2 -> drv -> OUTP/N 10 Gb/s
 D1P/N 5 Gb/s -> L3 -> L4 -> L5 (flip-flop and latch) ------------------ D1' ->          ^
                                 CKL -> ckbuf_dck -> DCKP/N 5 GHz                       dac <- T[4:0]
 IREF 100 uA -> bias <- SW[2:0]      VBN to every tail, VBNL to sel2's tail, VBNS to the output stage
```

## Results

Every figure below comes from one release run, `signoff run signoff/bayside_mux.toml --release` at 55eeaec, which printed SIGNOFF PASS, except those of the last row, which come from `signoff run signoff/bayside_mux_hold.toml` at the same revision. The release run covers the specification's four corners and the crossings ss_bcs_cold and ff_wcs_hot, whose supplies, temperatures and passives are given in the datasheet (Operating conditions). In that run sel2, drv and dac are their extracted layouts with the fingers merged, and bias, the clock buffers, div2 and the latches are schematics. Mismatch rows use 10 fixed-seed samples. The model rows come from the real-number model, whose parameters that run fitted to block runs at each corner on the same netlists. The datasheet (Sources) names the run and files behind each of its figures.

| Row of the specification | Limit | Result | Worst at | Netlists |
| --- | --- | --- | --- | --- |
| Bit errors over PRBS7 at 10 Gb/s | 0 | 0 at every corner | | schematic, with sel2, drv and dac extracted |
| Bit errors from both div2 start-up phases, data timed from DCKP and DCKN | 0 | 0 at tt, ss_hot and ff_cold | | schematic, with sel2, drv and dac extracted |
| Differential eye height at 10 Gb/s | at least 250 mV | 281.28 mV (tt 430.70) | ss_bcs_cold | schematic, with sel2, drv and dac extracted |
| 20 to 80% rise time | at most 40 ps | 35.78 ps | ss_hot | schematic, with sel2, drv and dac extracted |
| 20 to 80% fall time | at most 40 ps | 35.40 ps | ss_hot | schematic, with sel2, drv and dac extracted |
| Power at tt, 1.2 V, 10 Gb/s | at most 50 mW | 48.15 mW | tt | schematic, with sel2, drv and dac extracted |
| Offset after trim, at the trim condition | at most 1 LSB | 0.54 LSB | ss_hot sample 9 | schematic, with sel2, drv and dac extracted |
| Trim range from mid-scale | at least 20 mV each way | 24.73 mV | ff_cold sample 9 | schematic, with sel2, drv and dac extracted |
| Trim reach beyond the untrimmed offset | at least 0 mV | 25.36 mV | ff_cold sample 7 | schematic, with sel2, drv and dac extracted |
| Residual offset, 1.14 to 1.26 V, 0 to 100 C | at most 4 mV (stretch 2 mV) | 1.059 mV over 40 runs | tt, 1.26 V, 100 C, sample 9 | schematic, with sel2, drv and dac extracted |
| Duty-cycle distortion after trim, both data polarities | at most 6 ps | 2.177 ps over 10 samples | tt sample 8 | schematic, with sel2, drv and dac extracted |
| Eye over PRBS15 at 10 Gb/s, every corner | at least 250 mV | 250.21 mV (tt 399.18) | ss_bcs_cold | model |
| Eye over PRBS7 at 10 Gb/s, tt | none (stretch) | 399.22 mV | tt | model |
| Eye over PRBS7 at 12.5 Gb/s, every corner | at least 150 mV (stretch) | missed, 0 mV (div2 divides the rate there but the latches do not retime it, and the transistors fail there too). 283.29 mV at the other corners' worst, ss_bcs_cold | ss_hot | model |
| Model against transistors, PRBS7 eye at tt (goal) | at most 15% (aim 5%) | 7.31%: 399.22 mV against 430.70 mV | tt | model and schematic, with sel2, drv and dac extracted |
| div2 holds M with the clock stopped or held in either phase, 100 ns (the project's own row), at all six corners | at least 150 mV | 283.39 mV | ss_bcs_cold, clock stopped high | schematic, with sel2, drv and dac extracted |
| The same at tt at 100 C and at ss and ff with bcs passives at 1.14 V and 100 C | at least 150 mV | 209.48 mV | ss with bcs passives at 1.14 V and 100 C, clock stopped high | schematic, with sel2, drv and dac extracted |

The selector's lower clock pair, the select pair that M drives, is saturated with at least 50 mV to spare at 1.14 V and 0 C and at every other corner of `make headroom`. The rows and rules that are still open, such as the selector's tail rule at the slow corners and rsil loads in the clock path, are listed with their figures in `signoff/pending` and in the datasheet (Open items).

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

The [datasheet](doc/datasheet.md) gives the pins, operating conditions, trim transfer, output swing, power by block, output noise and drawn cells. The [user guide](doc/user-guide.md) gives the offset trim procedure, every bench and make target, the model and the layout of the repository.
