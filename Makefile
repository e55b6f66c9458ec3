# Haulo

CONFIG   := signoff/haulo.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL  := tt_027C_1v80
BENCHES  := tuning startup gm_margin phase_noise power varactor_cv var_bias_levels band_unit_cq out_buf_drive
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all test pytest signoff pending layout crossings modes clean

# every bench at typical, then the table of results
all: layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(TYPICAL) --samples 0 --out build/typical
	cat build/typical/spec/table.md

# script tests, then sign-off of each configuration, whole
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: pending layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== goals on bench figures, judged from the same run (the goals check cannot see them)"
	$(PYTHON) scripts/goal_figures.py $(CONFIG) build/signoff/haulo/spec

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# the drawn core, its extraction and the netlist with merged fingers that the benches simulate
layout: build/extracted/vco_core.merged.spice

build/layout/vco_core.gds: layout/vco_core.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make: set PYTHON_EXE or KLAYOUT_PYTHON to a Python with klayout" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/vco_core.py --out $@

build/extracted/vco_core.spice: build/layout/vco_core.gds $(wildcard cells/*.spice)
	signoff extract layout/extract.toml vco_core

build/extracted/vco_core.merged.spice: build/extracted/vco_core.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

# a small picture of the core for the documents
doc/vco_core.png: build/layout/vco_core.gds layout/snapshot.py
	$(KLAYOUT_PYTHON) layout/snapshot.py $< $@ --width 700

# each block's shortest bench once at the crossings of the ranges, outside CI
CROSSINGS := x_ss_lowrc_n40C_1v62,x_ff_highrc_085C_1v62,x_ff_lowrc_085C_1v62,x_tt_027C_1v62,x_tt_027C_1v98
CROSSING_BENCHES := varactor_cv var_bias_levels band_unit_cq out_buf_drive gm_margin startup tuning
crossings: layout
	mkdir -p build
	signoff sim runs/records.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings > build/crossings.log 2>&1; echo "exit status $$?" >> build/crossings.log
	{ echo "# Crossings of the ranges"; echo; \
	  echo "Written by \`make crossings\` from the run below; every line of its output is kept, failures too."; echo; \
	  echo '```'; echo "signoff sim runs/records.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0"; echo '```'; echo; \
	  cat build/crossings/spec/table.md; echo; echo '```'; cat build/crossings.log; echo '```'; } > runs/crossings.md

# start-up on a 1 us supply ramp at both slow corners, outside CI
MODE_CORNERS := ss_n40C_1v62,ss_085C_1v62
modes: layout
	mkdir -p build
	signoff sim runs/records.toml supply_ramp --corner $(MODE_CORNERS) --samples 0 \
	    --out build/modes > build/modes.log 2>&1; echo "exit status $$?" >> build/modes.log
	{ echo "# Supply ramp"; echo; \
	  echo "Written by \`make modes\` from the run below, failures too. vdd, the divider's supply and en ramp from 0 to the corner's supply in 1 us, band 11, vtune 0.2 V."; echo; \
	  echo '```'; echo "signoff sim runs/records.toml supply_ramp --corner $(MODE_CORNERS) --samples 0"; echo '```'; echo; \
	  echo '```'; cat build/modes.log; echo '```'; } > runs/modes.md

clean:
	rm -rf build
