# ==========================================================================
# Makefile  Itarix builds, main job, tests and long runs
# ==========================================================================
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INCLUDES := benches/prbs7_20u.inc benches/prbs7_1m.inc benches/prbs7_1m_30.inc benches/prbs7_1m_acq.inc
BENCH ?= eye
CORNER ?= tt

CROSSED := ss_hot_hv,ss_cold_hv,ff_hot_lv,ff_cold_lv,ff_hot_rcw,ff_cold_rcw,ss_hot_rcb,ss_cold_rcb

.PHONY: all includes model eye plots datasheet test pytest latchup signoff layout sim corners ramps mismatch records clean

all: eye

includes: $(INCLUDES)

$(INCLUDES) &: itarix/prbs.py
	$(PYTHON) -m itarix.prbs

# Every simulation of signoff/itarix.toml loads the compiled model, so each target that runs one
# depends on it.
model: build/itarix.osdi

build/itarix.osdi: model/itarix.va
	@mkdir -p build
	openvaf $< -o $@

eye: includes model
	signoff sim signoff/itarix.toml eye --corner tt
	$(PYTHON) benches/post.py eye build/signoff/itarix.sim.eye/spec/eye/tt --plot doc/eye.png

plots: eye
	signoff sim signoff/itarix.toml ac --corner tt
	$(PYTHON) benches/post.py ac build/signoff/itarix.sim.ac/spec/ac/tt --plot doc/zt.png

# Reads the last full sign-off run (make test, or .ci/run) and the model's records; draws nothing
# that either lacks.
datasheet:
	$(PYTHON) doc/datasheet.py --run build/signoff/itarix --records doc/model_records.csv --out doc

test: pytest latchup signoff

pytest: includes
	$(PYTHON) -m pytest -q tests

signoff: includes layout model
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# Drawn blocks: each has layout/NAME.py, its schematic files and signoff/NAME.toml. The metal
# finger capacitors (Cm_*) are wiring to the extraction, not devices, so each layout is compared
# with its schematic less those lines.
DRAWN := core cml dcloop bias
PARTS_core := spice/core.sp spice/tia.sp spice/dummy.sp spice/sym.sp
PARTS_cml := spice/cml.sp
PARTS_dcloop := spice/dcloop.sp
PARTS_bias := spice/bias.sp

layout: $(foreach b,$(DRAWN),build/$(b)_extracted.spice build/$(b)_lvs.sp) doc/floorplan.png

# Latch-up rule LU.b on each part of every drawn block's N+Activ: the kit's deck, which the
# sign-off runs, passes a shape that reaches a tie's 20 um at any point (layout/latchup.py)
latchup: layout
	$(KLAYOUT) -rd blocks="$(DRAWN)" -r layout/latchup.py

doc/floorplan.png: layout/floorplan.py $(foreach b,$(DRAWN),build/$(b).gds)
	@mkdir -p build/tmp/floorplan
	TMPDIR=$(CURDIR)/build/tmp/floorplan $(KLAYOUT) -rd png=$@ -r layout/floorplan.py

# make would delete each GDS as an intermediate file, and the sign-off reads it
.PRECIOUS: build/%.gds

.SECONDEXPANSION:

build/%_lvs.sp: $$(PARTS_$$*)
	@mkdir -p build
	grep -hv '^Cm_' $^ > $@

# The kit's PCell library writes its preprocessed modules under fixed names in TMPDIR, so two
# KLayout runs at once (the fault copies are built side by side) must not share one.
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

build/%.gds doc/%_layout.png: layout/%.py layout/draw.py $$(PARTS_$$*)
	@mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -rd out=build/$*.gds -rd png=doc/$*_layout.png -r layout/$*.py

build/%_extracted.spice: build/%.gds layout/extract.py $$(PARTS_$$*)
	@mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(PYTHON) layout/extract.py $< $@ $(PARTS_$*)

sim: includes model
	signoff sim signoff/itarix.toml $(BENCH) --corner $(CORNER)

# the table is printed even when a bench fails at a corner; make still fails then
corners: includes model
	@status=0; signoff sim signoff/extra/corners.toml ac power stab headroom startup --corner $(CROSSED) \
	    -j 2 --out build/signoff/corners || status=$$?; \
	$(PYTHON) doc/crossed_corners.py build/signoff/corners "make corners"; exit $$status

# The ramp bench at supply ramps other than the row's 1 us; the table is printed even when a run
# misses, and make still fails then
ramps: includes model
	@status=0; signoff sim signoff/itarix.toml ramp --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at ramp_s=0.5u,0.7u,10u \
	    -j 8 --out build/signoff/ramps || status=$$?; cat build/signoff/ramps/spec/table.md; exit $$status

mismatch: includes model
	signoff sim signoff/itarix.toml offset --corner ss_hot,ff_cold --samples 30 -j 2 --out build/signoff/mismatch
	cat build/signoff/mismatch/spec/table.md

# Records too long for CI, on the model fitted at tt; doc/model_records.md records failures too.
records: model layout
	$(PYTHON) benches/records.py

clean:
	rm -rf build
