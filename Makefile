# Haulo

CONFIG   := signoff/haulo.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL  := tt_027C_1v80
BENCHES  := tuning startup gm_margin phase_noise power varactor_cv var_bias_levels band_unit_cq out_buf_drive
PYTHON   ?= python3

.PHONY: all test pytest signoff pending clean

# every bench at typical, then the table of results
all:
	signoff sim $(CONFIG) $(BENCHES) --corner $(TYPICAL) --samples 0 --out build/typical
	cat build/typical/spec/table.md

# script tests, then sign-off of each configuration, whole
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: pending
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
