# Haulo

CONFIG   := signoff/haulo.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
TYPICAL  := tt_027C_1v80
BENCHES  := tuning startup gm_margin phase_noise power model varactor_cv var_bias_levels band_unit_cq out_buf_drive
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
JOBS     ?= 4

.PHONY: all test pytest signoff $(SIGNOFF_RUNS) pending layout crossings modes hold record record-files plots model-params clean

# every bench at typical, side by side, then the table of results
# one single-thread run a core
# The table and the open items are printed even when a row is missed, and make
# still ends with the simulation's status.
all: layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(TYPICAL) --samples 0 -j $$(nproc) --out build/typical; \
	    status=$$?; cat build/typical/spec/table.md; echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

# script tests and sign-off of each configuration, whole, side by side
# The rows of signoff/haulo.toml keep every core busy for most of the run, so the
# script tests and the smaller configurations cost little beside them. Each job's
# output is printed whole once it ends.
test: pending layout
	$(MAKE) --no-print-directory --output-sync=target -j $(words pytest $(SIGNOFF_RUNS)) pytest $(SIGNOFF_RUNS)

pytest:
	$(PYTHON) -m pytest -v tests

signoff: pending layout
	$(MAKE) --no-print-directory --output-sync=target -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: layout
	@echo "== signoff run signoff/$*.toml"
	signoff run signoff/$*.toml

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# the drawn core and buffer, their extractions and the netlists with merged fingers that the benches simulate
# Each configuration names its merged netlist through [vars], so an empty value gives Magic's own.
layout: build/extracted/vco_core.merged.spice build/extracted/out_buf.merged.spice

build/layout/vco_core.gds: layout/vco_core.py layout/primitives.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make: set PYTHON_EXE or KLAYOUT_PYTHON to a Python with klayout" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/vco_core.py --out $@

build/extracted/vco_core.spice: build/layout/vco_core.gds $(wildcard cells/*.spice)
	signoff extract signoff/vco_core.toml vco_core -D extraction= --out build/signoff/vco_core_extract

build/extracted/vco_core.merged.spice: build/extracted/vco_core.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

build/layout/out_buf.gds: layout/out_buf.py layout/primitives.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make: set PYTHON_EXE or KLAYOUT_PYTHON to a Python with klayout" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/out_buf.py --out $@

build/extracted/out_buf.spice: build/layout/out_buf.gds cells/out_buf.spice
	signoff extract signoff/out_buf.toml out_buf -D extraction= --out build/signoff/out_buf_extract

build/extracted/out_buf.merged.spice: build/extracted/out_buf.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

# a small picture of the core for the documents
doc/vco_core.png: build/layout/vco_core.gds layout/snapshot.py
	$(KLAYOUT_PYTHON) layout/snapshot.py $< $@ --width 700

doc/out_buf.png: build/layout/out_buf.gds layout/snapshot.py
	$(KLAYOUT_PYTHON) layout/snapshot.py $< $@ --width 500

# the macro: both leaves drawn by one script, its LEF, and its extraction with merged fingers
layout: build/extracted/haulo_macro.merged.spice build/layout/haulo_macro.lef

build/layout/haulo_macro.gds build/layout/haulo_macro.lef &: layout/haulo_macro.py layout/vco_core.py layout/out_buf.py layout/primitives.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make: set PYTHON_EXE or KLAYOUT_PYTHON to a Python with klayout" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/haulo_macro.py --out build/layout/haulo_macro.gds --lef build/layout/haulo_macro.lef

build/extracted/haulo_macro.spice: build/layout/haulo_macro.gds $(wildcard cells/*.spice)
	signoff extract signoff/haulo_macro.toml haulo_macro -D extraction= --out build/signoff/haulo_macro_extract

build/extracted/haulo_macro.merged.spice: build/extracted/haulo_macro.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

doc/haulo_macro.png: build/layout/haulo_macro.gds layout/snapshot.py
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

# band selection with vtune held 80 to 110 mV off its midpoint, around the model, outside CI
HOLD_OFFSETS := -110,-100,-90,-80,80,90,100,110
hold:
	mkdir -p build
	$(PYTHON) scripts/band_select_bench.py --offsets=$(HOLD_OFFSETS) --jobs 2 --out build/hold \
	    > build/hold.log 2>&1; echo "exit status $$?" >> build/hold.log
	{ echo "# Band selection's hold tolerance"; echo; \
	  echo "Written by \`make hold\` from the run below: the band_select bench around the model with each corner's parameters, vtune held at each offset from its midpoint. Its summary lines are kept, failures too; every target's line is in its log."; echo; \
	  echo '```'; echo "$(PYTHON) scripts/band_select_bench.py --offsets=$(HOLD_OFFSETS) --jobs 2 --out build/hold"; echo '```'; echo; \
	  echo '```'; grep -E '^(vtune|least|longest|checks|failures|margin_counts|exit)' build/hold.log; echo '```'; } > runs/band_hold.md

# 200 mismatch samples of start-up at 1.62 V and the tuning curves at every corner, outside CI
RECORD_SAMPLES := 200
RECORD_TUNING  := tt_027C_1v80,ss_n40C_1v62,ss_085C_1v62,ff_n40C_1v98,ff_085C_1v98,x_tt_027C_1v62,x_tt_027C_1v98
RECORD_STARTUP := signoff sim runs/records.toml startup --corner $(MODE_CORNERS) --samples $(RECORD_SAMPLES) --out build/record/startup
RECORD_SWEEP   := signoff sim runs/records.toml tuning --corner $(RECORD_TUNING) --samples 0 --out build/record/tuning
record: layout
	mkdir -p build/record
	start=$$(date +%s); $(RECORD_SWEEP) > build/record/tuning.log 2>&1; echo "exit status $$?" >> build/record/tuning.log; \
	    echo "wall time $$(( $$(date +%s) - start )) s" >> build/record/tuning.log
	start=$$(date +%s); $(RECORD_STARTUP) > build/record/startup.log 2>&1; echo "exit status $$?" >> build/record/startup.log; \
	    echo "wall time $$(( $$(date +%s) - start )) s" >> build/record/startup.log
	$(MAKE) record-files

# the record's files in runs/, from the runs in build/record
record-files:
	$(PYTHON) scripts/tuning_sweep.py build/record/tuning/spec/tuning --config runs/records.toml \
	    --command "$(RECORD_SWEEP) ($$(tail -2 build/record/tuning.log | paste -sd, -))" > runs/tuning_sweep.csv
	{ echo "# Supply pushing"; echo; \
	  echo "Written by \`make record\` from runs/tuning_sweep.csv (scripts/pushing.py): tt devices at 27 C, tuning curves at 1.62, 1.8 and 1.98 V on the extracted core. Each cell is df/dvdd in MHz/V from 1.62 to 1.8 V and from 1.8 to 1.98 V, with vlogic following vdd."; echo; \
	  $(PYTHON) scripts/pushing.py runs/tuning_sweep.csv; } > runs/pushing.md
	{ echo "# Start-up, $(RECORD_SAMPLES) mismatch samples at 1.62 V"; echo; \
	  echo "Written by \`make record\` (scripts/startup_record.py) from the run below, failures too. Each sample runs the whole startup bench on the extracted core. Every sample's figures are in runs/startup_200.csv."; echo; \
	  echo '```'; echo "$(RECORD_STARTUP)"; tail -2 build/record/startup.log; echo '```'; echo; \
	  $(PYTHON) scripts/startup_record.py build/record/startup/spec/startup --csv runs/startup_200.csv; echo; \
	  echo "The sign-off tool's summary of the same run:"; echo; \
	  echo '```'; grep -v '^\s*$$' build/record/startup.log | tail -40; echo '```'; } > runs/startup_200.md

# the datasheet's plots, from the recorded runs
plots: doc/tuning.png doc/kvco.png doc/startup.png

doc/tuning.png doc/kvco.png: runs/tuning_sweep.csv scripts/plots.py
	$(PYTHON) scripts/plots.py tuning runs/tuning_sweep.csv doc/tuning.png doc/kvco.png

doc/startup.png: runs/startup_200.csv scripts/plots.py
	$(PYTHON) scripts/plots.py startup runs/startup_200.csv doc/startup.png

# the model's parameters at the five corners, kept for benches that run the model
MODEL_CORNERS := tt_027C_1v80,ss_n40C_1v62,ss_085C_1v62,ff_n40C_1v98,ff_085C_1v98
model-params: layout
	rm -rf build/model-params
	@# A missed row still leaves each corner's parameter file, which the loop below requires.
	-signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/model-params
	mkdir -p model/params
	@for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
	    source=build/model-params/spec/model/$$corner/model_params.txt; \
	    test -f $$source || { echo "make: no model parameters for $$corner in $$source" >&2; exit 1; }; \
	    { echo "# Generated by \`make model-params\` from \`signoff sim $(CONFIG) model --corner $$corner\`; do not edit."; \
	      grep -v '^#' $$source; } > model/params/$$corner.txt; \
	    echo "wrote model/params/$$corner.txt"; \
	done

clean:
	rm -rf build
