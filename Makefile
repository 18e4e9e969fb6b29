# bayside-mux
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bayside_mux.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_bcs_cold,ss_bcs_hot,ff_low_cold,ff_low_hot,ff_wcs_cold,ff_wcs_hot,tt_hot,tt_low_cold
BLOCK_BENCHES := ckbuf_step latch_step sel2_step drv_step dac_step
# the project's own benches, whose rows are judged at every crossing too
OWN_BENCHES := div2_hold phases model div2_rate
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := $(patsubst layout/%.py,%,$(filter-out layout/draw.py layout/rules.py layout/picture.py,$(wildcard layout/*.py)))
SAMPLES ?= 10

.PHONY: all sources layout extract layout-pictures sim corners crossings currents mc trim test check coil headroom timing div2-rate div2-probe prbs-12g5 clock-rsil powerup pending \
	eye-model trim-sweep swing-sweep noise datasheet

all: sources

# generated PWL data of the prbs bench
sources: benches/prbs_sources.inc benches/phase_sources.inc benches/prbs_12g5_sources.inc
benches/prbs_sources.inc: bayside/prbs.py
	$(PYTHON) -m bayside.prbs $@
benches/prbs_12g5_sources.inc: bayside/prbs.py
	$(PYTHON) -m bayside.prbs --rate 12.5e9 --bits 250 $@
benches/phase_sources.inc: bayside/prbs.py
	$(PYTHON) -m bayside.prbs --raw $@

# drawn cells: GDS from the scripts, the two measured rules, then LVS and extraction
# Magic writes one device a finger, which slows every transient several times, so the
# simulated netlist has each set of parallel fingers merged into one device.
layout: $(DRAWN:%=build/gds/%.gds)
	$(PYTHON) layout/rules.py $^

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	$(KLAYOUT) -r $<

extract: layout
	@for cell in $(DRAWN); do echo "signoff extract $$cell"; $(SIGNOFF) extract signoff/$$cell.toml $$cell -D merged= || exit 1; \
		$(PYTHON) -m bayside.merge_fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

layout-pictures: layout
	@for cell in $(DRAWN); do $(KLAYOUT) -rd gds=build/gds/$$cell.gds -rd png=doc/layout_$$cell.png -r layout/picture.py || exit 1; done

# every target that runs signoff sim on the macro simulates sel2, drv and dac as their
# extractions, so it builds them first; currents, timing, headroom, powerup and trim run
# every cell as its schematic
sim: sources extract
	$(SIGNOFF) sim $(CONFIG) prbs --corner tt

corners: sources extract
	$(SIGNOFF) sim $(CONFIG) prbs --corner tt,ss_hot,ss_cold,ff_cold
	$(SIGNOFF) sim $(CONFIG) trim --corner tt,ss_hot,ff_cold

# the prbs bench, each block's shortest bench and the project's own benches at the crossings,
# then where the retimed edges land
crossings: sources extract
	-$(SIGNOFF) sim $(CROSSINGS) prbs $(BLOCK_BENCHES) $(OWN_BENCHES) --corner $(CROSSING_CORNERS) --out build/signoff/crossings
	$(PYTHON) -m bayside.timing --corners $(CROSSING_CORNERS)

currents:
	$(PYTHON) -m bayside.currents --corner tt

mc: sources extract
	$(SIGNOFF) sim $(CONFIG) trim dcd --samples 100

trim:
	$(PYTHON) -m bayside.trim_table --samples $(SAMPLES) --out build/trim/codes.csv

test:
	$(PYTHON) -m pytest -q

coil:
	$(PYTHON) -m bayside.coil_q

headroom:
	$(PYTHON) -m bayside.headroom

timing:
	$(PYTHON) -m bayside.timing

div2-rate: extract
	$(SIGNOFF) sim $(CROSSINGS) div2_rate --corner tt,ss_hot,ss_cold,ff_cold --at rate=2e9,5e9,10e9,12.5e9 -j 4 --out build/signoff/div2_rate

# div2's held-low state and hold margin at 100 C and at the hold row's ss_hot
div2-probe: extract
	$(SIGNOFF) sim $(CROSSINGS) div2_probe --corner tt_hot,ff_wcs_hot,ff_low_hot,ss_bcs_hot,ss_hot -j 5 --out build/signoff/div2_probe

# the transistor prbs bench at 12.5 Gb/s and the model at tt and ss_hot, then the two side by side
prbs-12g5: sources extract
	-$(SIGNOFF) sim $(CROSSINGS) prbs_12g5 model --corner tt,ss_hot -j 4 --out build/signoff/prbs_12g5
	$(PYTHON) -m bayside.rate_12g5 build/signoff/prbs_12g5

# what rsil loads in the clock path would cost, from the currents of make currents
clock-rsil: currents
	$(PYTHON) -m bayside.clock_rsil

powerup:
	$(PYTHON) -m bayside.powerup

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# what CI runs: build from source, tests, then every configuration whole
check:
	$(PYTHON) -m bayside.prbs build/prbs_sources.inc
	cmp build/prbs_sources.inc benches/prbs_sources.inc
	$(PYTHON) -m bayside.prbs --raw build/phase_sources.inc
	cmp build/phase_sources.inc benches/phase_sources.inc
	$(PYTHON) -m bayside.prbs --rate 12.5e9 --bits 250 build/prbs_12g5_sources.inc
	cmp build/prbs_12g5_sources.inc benches/prbs_12g5_sources.inc
	$(PYTHON) -m pytest -q
	$(PYTHON) -m bayside.coil_q
	$(MAKE) --no-print-directory layout extract
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done
	@$(MAKE) --no-print-directory pending

# long model eyes at tt and the worst corner, from the model records of the last signoff run
eye-model:
	$(PYTHON) -m bayside.plot_model_eye build/signoff/bayside_mux/spec/model doc

# datasheet sources, each a recorded run of its own
trim-sweep: extract
	$(SIGNOFF) sim $(CROSSINGS) trim_sweep --corner tt,ss_hot,ff_cold -j 3 --out build/signoff/trim_sweep

swing-sweep: extract
	$(SIGNOFF) sim $(CROSSINGS) swing_sweep --corner tt --out build/signoff/swing_sweep

noise: extract
	$(SIGNOFF) sim $(CROSSINGS) noise --corner tt --out build/signoff/noise

datasheet:
	$(PYTHON) -m bayside.datasheet
