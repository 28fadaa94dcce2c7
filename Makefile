# Itarix: build what needs building, run the main job, and the tests.
#   make         the PRBS includes, then the eye at typical: its figures and doc/eye.png
#   make plots   also the transimpedance curves at typical, doc/zt.png
#   make test    pytest, then `signoff run` on each configuration in signoff/
#   make sim BENCH=ac CORNER=tt    one bench at one corner, while working
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INCLUDES := benches/prbs7_20u.inc benches/prbs7_1m.inc benches/prbs7_1m_30.inc
BENCH ?= eye
CORNER ?= tt

.PHONY: all includes eye plots test pytest signoff sim clean

all: eye

includes: $(INCLUDES)

$(INCLUDES) &: itarix/prbs.py
	$(PYTHON) -m itarix.prbs

eye: includes
	signoff sim signoff/itarix.toml eye --corner tt
	$(PYTHON) benches/post.py eye build/signoff/itarix.sim.eye/spec/eye/tt --plot doc/eye.png

plots: eye
	signoff sim signoff/itarix.toml ac --corner tt
	$(PYTHON) benches/post.py ac build/signoff/itarix.sim.ac/spec/ac/tt --plot doc/zt.png

test: pytest signoff

pytest: includes
	$(PYTHON) -m pytest -q tests

signoff: includes
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

sim: includes
	signoff sim signoff/itarix.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
