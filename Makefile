# ==========================================================================
# Makefile  Itarix builds, main job, tests and long runs
# ==========================================================================
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INCLUDES := benches/prbs7_20u.inc benches/prbs7_1m.inc benches/prbs7_1m_30.inc benches/prbs7_1m_acq.inc
BENCH ?= eye
CORNER ?= tt

CROSSED := ss_hot_hv,ss_cold_hv,ff_hot_lv,ff_cold_lv,ff_hot_rcw,ff_cold_rcw,ss_hot_rcb,ss_cold_rcb

.PHONY: all includes model eye plots datasheet test pytest signoff layout sim corners mismatch records clean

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

test: pytest signoff

pytest: includes
	$(PYTHON) -m pytest -q tests

signoff: includes layout model
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

layout: build/core_extracted.spice build/core_lvs.sp

# The metal finger capacitors (Cm_*) are wiring to the extraction, not devices, so the layout is
# compared with the schematic less those lines.
build/core_lvs.sp: spice/core.sp spice/tia.sp spice/dummy.sp spice/sym.sp
	@mkdir -p build
	grep -hv '^Cm_' $^ > $@

build/core.gds doc/core_layout.png &: layout/core.py spice/tia.sp spice/dummy.sp spice/sym.sp
	@mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/core.gds -rd png=doc/core_layout.png -r layout/core.py

build/core_extracted.spice: build/core.gds layout/extract.py spice/core.sp spice/tia.sp spice/dummy.sp spice/sym.sp
	$(PYTHON) layout/extract.py build/core.gds build/core_extracted.spice

sim: includes model
	signoff sim signoff/itarix.toml $(BENCH) --corner $(CORNER)

# the table is printed even when a bench fails at a corner; make still fails then
corners: includes model
	@status=0; signoff sim signoff/extra/corners.toml ac power stab headroom startup --corner $(CROSSED) \
	    -j 2 --out build/signoff/corners || status=$$?; \
	$(PYTHON) doc/crossed_corners.py build/signoff/corners "make corners"; exit $$status

mismatch: includes model
	signoff sim signoff/itarix.toml offset --corner ss_hot,ff_cold --samples 30 -j 2 --out build/signoff/mismatch
	cat build/signoff/mismatch/spec/table.md

# Records too long for CI, on the model fitted at tt; doc/model_records.md records failures too.
records: model layout
	$(PYTHON) benches/records.py

clean:
	rm -rf build
