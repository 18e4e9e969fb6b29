Design review
=============

The plan was read against the specification before any circuit was drawn, by
reviewers who had no part in it and who worked concrete cases by hand. A second
reading of the plan added three cases (S1 to S3). The plan for closing the
corners and drawing the core was read the same way, which added D0 to D6. At
the review of the drawn core the divider's hold deck was run at crossings that
its row does not list (H1), and the revised plan for the divider at 100 C, the
model, the faults, the datasheet and CI was then read by one reviewer, by
reading and arithmetic only (E1 to E5). At the review of the signed-off macro
the headroom bench was run at five corners (M1), and the level plan for the
clock path was read by one reviewer, by reading and arithmetic only (F1 to F5).
Each finding below names the run that covers it. A run that belongs to later work is
marked as such.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pairs biased at about 70 mV of overdrive (10 to 28 uA/um) gave 75 to
       190 ps on the divider output and 45 to 120 ps on the predriver.
     - serious
     - Speed is budgeted first: 80 uA/um or more in single-level stages,
       25 uA/um or more in stacked top pairs where headroom allows, 30 ps
       node RC at typical.
     - Block step benches in ``benches/blocks``, and the ``rise`` and
       ``fall`` rows of ``prbs`` (34.6 ps at ss_hot). The latch output node
       still misses the 30 ps budget (about 49 ps at tt), which the stack
       rules cause.
   * - R2
     - The divider's master output drove 7.5 mA of gates from a 1.5 mA latch.
     - serious
     - M drives only the slave, its own cross pair, the selector's 80 um
       select pair and a 1 mA first latch-clock stage. div2 needed 6 + 3 mA,
       not 2 x 3 mA, to toggle at ss_hot. The latch clock buffer now takes
       the slave's outputs, and div2 runs at 6 + 5 mA.
     - ``make div2-rate`` in the whole macro: divides 2, 5, 10 and 12.5 GHz
       at tt, ss_hot, ss_cold and ff_cold (M swings 181 mV differential at
       12.5 GHz and ss_hot, the least).
   * - R3
     - rsil shifts grew 34% from ss_cold to ss_hot while VDS,sat rose 1.5
       times, so the divider's tail node fell below its need, and at ss with
       bcs passives the selector's clock pair lost its margin.
     - serious
     - Shift resistors in rppd. Headroom rules checked at ss_cold, ss_hot and
       ss with bcs passives at 0 C, body effect counted.
     - ``make headroom``, which also runs ff_cold (case S3). The div2 tails
       and clock pairs, the selector's tail and select pair, and the latch
       tails and clock pairs still miss at the slow corners, which stays
       open with the values in the open items.
   * - R4
     - The bias lines settle in 27 to 55 ns, after a 17 ns record ends.
     - serious
     - Transient benches start from the operating point at full supply. The
       prbs measurement fails the run if VBN or VBNS moves by more than 0.5%.
       VBNS is decoupled by 2.4 pF, because the output stage's tail moved it
       with the pattern.
     - ``prbs`` at every corner (bias lines move by 0.11% at most);
       ``make powerup``.
   * - R5
     - The two divider phases leave 10 to 30 ps of margin for one of them,
       and which phase a run took was chance.
     - serious
     - Every transient bench sets div2's phase by ``.nodeset`` and centres the
       data on that phase's sampling edge. The measurement fails the run on
       the other phase and compares bits at that phase's latency.
     - ``serial`` at every corner, where the phase check passes;
       ``make timing``.
   * - R6
     - Signed figures under a lone maximum pass by their sign alone.
     - serious
     - Every such figure is a magnitude, power uses -i(VDD), and the search
       takes its direction from the measured LSB. A zero LSB fails the run.
     - ``tests/test_trim.py``, ``tests/test_eye.py`` and ``tests/test_dcd.py``.
   * - R7
     - Series R = 2 pi f L / 5 reads Q of 3.4 to 4.96 once the oxide C and
       substrate R are added.
     - moderate
     - Series R is solved in the coil model so that the whole model reads
       Q = 5.00 at 5 GHz.
     - ``make coil`` (also run by ``make check``).
   * - R8
     - Faults planted in drawn cells never reach a row, and CI was
       underestimated.
     - serious
     - Circuit faults go in cells that stay schematic. The CI wall time is
       measured and recorded.
     - ``signoff run signoff/bayside_mux.toml`` reruns the whole
       configuration with each fault: a master cross-pair gate in div2 (the
       ``div2_hold`` row reads -3.86 mV at ff_cold) and a narrow bias leg
       (the model's long eye reads 105.0 mV at ss_bcs_cold), both in cells
       that stay schematic. The CI wall time is given in the README.
   * - S1
     - div2 has no reset and no divided clock leaves the macro, so a user
       cannot align the data to the phase that a power-up gives.
     - serious
     - A divided-clock output (DCKP, DCKN) is buffered from the latch clock.
       The data source times its data from that pin.
     - ``prbs`` runs with DCKP and DCKN loaded. The ``serial_phases`` row
       serializes from both divider phases with the data timed from DCKP and
       DCKN at tt, ss_hot and ff_cold.
   * - S2
     - A single data polarity in the duty-cycle bench lets clock and data-path
       errors cancel.
     - serious
     - The dcd bench runs D0 = 1, D1 = 0 and D0 = 0, D1 = 1 and reports the
       larger.
     - ``dcd`` row (0.84 ps at most over 10 samples).
   * - S3
     - A tail-less divider clock pair draws a current that follows VDD and
       collapses the stacks at ff_cold.
     - serious
     - The divider keeps a tail mirrored from VBN. ff_cold is added to the
       headroom run. The divider's clock pairs still run in triode there.
     - ``make headroom`` at ff_cold, and the ``div2_hold`` row at ff_cold.
   * - D0
     - ss devices with bcs passives at 1.14 V and 0 C gave a 236.6 mV eye,
       because rsil at 0.79 times typical shrinks every swing while the
       predriver and output pair were not switched fully.
     - serious
     - 100 ohm predriver loads and a 170 um output pair, so the output stage
       limits. The crossing is a corner of the project's configuration.
     - ``prbs`` at ss_bcs_cold in every ``signoff run`` (277.3 mV in the
       clean-clone CI run at 8db087f, with the drawn selector, driver and DAC).
   * - D1
     - A divider clock coupled through a capacitor decays when it stops, and
       the divider then free-runs and has no held state.
     - serious
     - The divider's clock stays DC-coupled from ckbuf_in. The holding
       latch's off clock device is not cut off at 100 C (it carries 0.30 to
       0.45 mA there, ``make div2-probe``), so the hold is held by the cross
       pair's margin, which the probe reads as a current.
     - The ``div2_hold`` row in every ``signoff run``: M over 100 ns with the
       clock stopped high and low and held high and low, at all six corners
       of the project's configuration (304.24 mV at least in the release run
       at 8cfe1b4) and at three more crossings at 100 C in
       ``signoff/bayside_mux_hold.toml`` (219.70 mV at least). The same deck
       read -145 mV at tt on the first divider, which free-ran.
   * - D2
     - Nets that leave a drawn cell are in no extracted netlist.
     - serious
     - The top netlist loads the selector-to-driver route, the DAC and pad
       routes and every coil feed of the drawn cells, sized from the
       floorplan ("Floorplan and the routes between cells", Routes).
     - ``rise`` and ``fall`` rows on the extracted core in every
       ``signoff run``.
   * - D3
     - The tails' nominal currents add to 52 mW, more than the 48.7 mW
       measured, because tails below VDS,sat carry less.
     - serious
     - Each block's current is read in the tt run and added up against the
       supply; power stays under 50 mW at tt.
     - ``power`` row; ``make currents`` and the current table of the README.
   * - D4
     - Peaking is strongest with bcs passives at 0 C, which ff_cold covers
       only at 1.26 V.
     - moderate
     - ff with bcs passives at 1.14 V and 0 C is one of the crossings.
     - ``make crossings`` at ff_low_cold (prbs 337.1 mV, 0 errors, with the
       selector, driver and DAC extracted; the plan checks, make crossings).
   * - D5
     - SW = 111 with T at either end puts 5.7 mA in one back-termination
       rsil at 100 C, more than the mid-code current.
     - moderate
     - The driver's output metal, tail strap and back-termination contacts
       are sized for 10.7 mA and 5.7 mA, stated in ``layout/drv.py``.
     - ``signoff run signoff/drv.toml``, whose ``drv_edge`` row runs at
       SW = 111. Each predriver load is two 6.4 um rsil halves in series,
       whose end contacts allow 5.4 mA against the tail's 5.23 mA at
       ff_wcs_hot.
   * - D6
     - A wide-metal rule without its run length flags legal stubs, and a
       patch to a layout script does nothing unless the copy draws anew.
     - moderate
     - ``layout/rules.py`` applies each spacing only over its run, and the
       layout fault rebuilds the layout.
     - ``tests/test_rules.py`` (a legal short run and a long illegal one);
       ``signoff run signoff/dac.toml --only faults``.
   * - H1
     - The static divider loses its state with the clock stopped or held low
       at 100 C at crossings that its hold row does not list: -89.7 mV at ff
       with wcs passives and 1.26 V, -30.8 mV at tt and 1.2 V; ss with bcs
       passives at 0 C reads 150.5 mV against 150.
     - serious
     - The hold holds in all four cases at every corner and crossing; the
       crossings where it failed become corners of the row.
     - The master's and slave's level shifts went from 0.25 and 0.1 V to
       0.05 V and the master's load from 65 to 75 ohm, which keeps the
       holding latch's off clock device under its threshold (the design
       note on the divider's state at 100 C, with the probe and three
       recorded attempts). The hold row runs at all six corners of
       ``signoff/bayside_mux.toml`` and, in
       ``signoff/bayside_mux_hold.toml``, at tt at 100 C and at ss and ff
       with bcs passives at 1.14 V and 100 C. In the release run at 8cfe1b4
       its least value is 304.24 mV (ss with bcs passives at 0 C, clock
       stopped high), and ``signoff run signoff/bayside_mux_hold.toml`` at
       the same revision reads 219.70 mV at least (ss with bcs passives at
       100 C, clock stopped high). ``make crossings`` runs the hold deck at
       every crossing, tt at 100 C among them.
   * - E1
     - The hold repair aimed at ss_hot, which holds, while ff with wcs
       passives at 100 C shares its clock low level and fails; the master's
       off clock device sits 57 to 125 mV above its threshold with the clock
       held low.
     - serious
     - Levers sized at the ff cases at 100 C; the static hold outranks
       12.5 GHz division at ss_hot; if three attempts fail, the clock is
       documented as stopped high.
     - ``make div2-probe`` prints the held-low state and the hold margin
       (the smallest differential current into M that flips the held
       master). Before the repair the master was 14 to 124 mV above its
       threshold and had no held state at 100 C; the levers were compared
       at ff with bcs passives at 1.14 V and 100 C, and each one's 12.5 GHz
       division at ss_hot, in the design note on the divider's state at
       100 C. The third attempt holds everywhere, so the clock need not be
       documented as stopped high; ``make div2-rate`` still divides 12.5 GHz
       at ss_hot, and power at tt is 47.89 mW in the release run at
       8cfe1b4.
   * - E2
     - A model of ideal retiming cannot see the clock, and the tt comparison
       cannot catch a model that is too good, because the tt eye is within
       6% of its ceiling.
     - serious
     - The selector's select input is M with the swing and edge that the
       block run measures at the row's own rate, the latches' delays are
       measured at that rate, and the 12.5 Gb/s eye reads 0 where the block
       run does not divide or retime. The model's PRBS7 eye is printed at
       every corner beside the transistors'.
     - The ``model`` bench in every ``signoff run``: the rows
       ``eye_model_corners`` and ``eye`` give the ratio at every corner
       (0.971 at ss_bcs_cold, 1.035 at ss_hot, in the release run at
       8cfe1b4 that the README names), and ``eye_12g5`` reads 0 at ss_hot, where the latches do not
       retime 12.5 GHz. ``make prbs-12g5`` runs the transistor prbs bench
       at 12.5 Gb/s at tt and ss_hot beside the model (at 535fa90: 359.87
       against 396.39 mV at tt, a ratio of 1.101, and 43 bit errors in 167
       against the model's 0 at ss_hot); ``tests/test_model_rate.py`` holds
       the model's 12.5 Gb/s eye to synthetic div2 block records.
   * - E3
     - A layout fault whose build step runs its own check is counted as no
       catch.
     - serious
     - A fault's build step never contains the check that it names.
     - ``signoff run signoff/dac.toml``: the layout fault is built by
       ``make layout`` and caught by ``lvs``.
   * - E4
     - The CI budget did not count the hold runs, the phase runs, the model
       at every corner and the fault reruns.
     - moderate
     - The model bench is kept short (81 to 95 s a corner in the release
       run at 33102c8), and the CI time
       with the model and faults in is measured.
     - The clean-clone CI time in the README.
   * - E5
     - Three datasheet plots had no source: the trim bench prints about 8
       codes at each corner's own supply, SW is held at mid-scale in every
       bench, power by block is not in the sign-off values, and the eye
       plots were labelled extracted while four cells are schematics.
     - moderate
     - Each plot has a recorded run of its own: a 32-code sweep at 1.2 V and
       27 C, an 8-code SW sweep and ``make currents``; figures of the macro
       are labelled "schematic, with sel2, drv and dac extracted"; ``make
       datasheet`` fails on a missing source.
     - ``make trim-sweep``, ``make swing-sweep``, ``make noise``, ``make
       currents`` and ``make datasheet``; ``tests/test_datasheet.py``, where
       a missing value, a missing source and a garbled table each fail.
   * - M1
     - The specification's statement that the selector's lower clock pair
       stays saturated at 1.14 V and 0 C was false of the circuit: the
       select device's VGD sat 132 to 143 mV above threshold at every corner
       of ``make headroom``, since div2's shifts fell to 0.05 V for its hold
       at 100 C.
     - serious
     - M reaches the selector through a 3.9 kohm resistor that carries a
       61 uA bleed, with 0.49 pF across it, so that it sits 0.24 V below the
       master's own outputs, which keep their 0.05 V shift.
     - ``make headroom``: the select pair meets its rule at every corner,
       worst 5 mV past it at ff_cold and 9 mV at ss_bcs_cold; the hold row in
       ``signoff run`` and in ``signoff/bayside_mux_hold.toml``.
   * - F1
     - No level of M served both div2 and the selector, with div2's master
       drawn as a three-level stack.
     - serious
     - Routes priced on the hold, 12.5 GHz, timing and power before sizing;
       the design changes, not the levels alone. A tail-less master and a
       shift that falls with temperature are out of reach, and a tap of the
       master's loads moves nothing, because the off side of a resistive
       load carries no current.
     - The design note on the level plan, with the arithmetic from ``make
       headroom`` and fourteen recorded attempts.
   * - F2
     - The selector's select and tail margins sum to less than two rules
       need at the slow corners.
     - serious
     - The tail moves to a line of its own (VBNL) at a quarter of VBN's
       density. The sum still misses at ss_hot and ss_cold, and the tail
       rule stays listed with it.
     - ``make headroom``; the selector's own configuration (62.47 ps at
       ss_hot against 65); the rise row at ss_hot.
   * - F3
     - An rsil replica bias would move the clock-path currents by 1.15 to
       0.72 times, and the latch's margins do not sum to two rules.
     - serious
     - No replica is built: the clock-path loads stay rppd, and the latch's
       rules stay listed with their sums.
     - ``make headroom``; the open items.
   * - F4
     - rsil's spread would use up the timing window.
     - serious
     - The clock path keeps rppd, so the landing window is as before.
     - ``python3 -m bayside.timing`` on the cells of a914036: the retimed
       edges land 23 to 59 ps into the selector's half period at the eight
       crossings and 31 to 57 ps at tt, ss_hot, ss_cold and ff_cold.
   * - F5
     - Once every cell is drawn, the circuit faults can't be built as
       planned.
     - moderate
     - Belongs to the drawing of the clock path and the bias, which is not
       done yet; both circuit faults still patch schematic cells.
     - ``signoff run --only faults`` once those cells are drawn.

