# div2 build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
ifneq ($(wildcard .venv/bin/python),)
export PATH := $(CURDIR)/.venv/bin:$(PATH)
endif

.PHONY: all tables sim test pytest pending cputime clean

all: test

# gm/ID and inverter delay tables on the kit
tables:
	$(PYTHON) sizing/tables.py --out build/tables --png doc/tables.png

# the divider at typical: figures and the enable-to-lock waveform
sim:
	$(SIGNOFF) sim signoff/div2.toml divide --corner tt
	$(PYTHON) benches/plot_divide.py build/signoff/div2.sim.divide/spec/divide/tt build/divide_tt.png

# what CI runs
test: pytest
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# CPU seconds of each bench at each corner, one signoff sim each, three at a time
BENCHES := divide band lock kick sleep noise
CORNERS := tt slow fast
cputime:
	@mkdir -p build/cputime; rm -f build/cputime/times.txt
	@for bench in $(BENCHES); do for corner in $(CORNERS); do echo "$$bench $$corner"; done; done | \
	    xargs -P 3 -n 2 sh -c '/usr/bin/time -q -a -o build/cputime/times.txt -f "$$0 $$1 %U %S %e" \
	        $(SIGNOFF) sim signoff/div2.toml $$0 --corner $$1 --out build/cputime/$$0.$$1 \
	        > build/cputime/$$0.$$1.log 2>&1; echo "$$0 $$1 done"'
	@$(PYTHON) benches/cputime.py build/cputime/times.txt

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
