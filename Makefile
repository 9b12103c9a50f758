# gyrstrip

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/wiring.py layout/plot.py,$(wildcard layout/*.py)))
BENCH ?= channel
CORNER ?= tt
PYTHON_EXE ?= python3

.PHONY: sim bench test pytest signoff pending lock rail-check crossings crossing-runs pulse-grid pulse-grid-runs clean gds plot model datasheet-plots records

# the whole channel at tt, with its figures
sim: gds model
	signoff sim signoff/gyrstrip.toml channel --corner tt

# one bench at one corner while designing
bench: gds model
	signoff sim signoff/gyrstrip.toml $(BENCH) --corner $(CORNER)

# what CI runs
test: pytest signoff pending

pytest:
	python3 -m pytest -q tests

# drawn cells, from the KLayout scripts in layout/
gds: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/wiring.py
	$(PYTHON_EXE) $<

# picture of the drawn cells for the documents
plot: gds
	$(PYTHON_EXE) layout/plot.py

# behavioural model, compiled for ngspice
model: build/model/gyrstrip.osdi

build/model/gyrstrip.osdi: model/gyrstrip.va
	@mkdir -p build/model
	openvaf $< -o $@

signoff: gds model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# datasheet curves in doc/ from a finished signoff run, named in each figure
RUN ?= build/signoff/gyrstrip
RUN_NAME ?= local run of commit $(shell git rev-parse --short HEAD)

datasheet-plots:
	python3 doc/plots.py $(RUN) "$(RUN_NAME)"

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# copied channels against explicit ones on the supply bench
rail-check:
	python3 benches/checks/rail_check.py build/rail_check

# every block's shortest bench at the crossings of the corner ranges, three
# runs at a time, then the tables of doc/crossings.rst
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings/crossings.toml)
CROSSING_BENCHES := loop fast_loop pulse shaper_loop power
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

crossings: gds model
	rm -rf build/crossings
	$(MAKE) -j3 crossing-runs
	python3 benches/crossings/tables.py build/crossings doc/crossings.rst

crossing-runs: $(CROSSING_LOGS)

# A run that misses a row or fails still leaves its log, and the tables
# show it, so make carries on.
build/crossings/%.log:
	@mkdir -p build/crossings
	-signoff sim -j 1 --out build/crossings/$(subst .,/,$*) benches/crossings/crossings.toml \
	  $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) > $@ 2>&1

# gain and peaking time at the locked corners, the crossings and every
# crossing of 1.08 and 1.32 V with -20 and 70 C for tt, ss and ff
# transistors with their own passives and for ss and ff with the passives
# set against them, a lone hit beside a hit on every channel, three runs at
# a time, then the grid table of doc/crossings.rst
GRID_CORNERS := $(shell python3 benches/crossings/tables.py --grid-corners)
GRID_LOGS := $(foreach corner,$(GRID_CORNERS),build/pulse_grid/pulse.$(corner).log)

pulse-grid: gds model
	rm -rf build/pulse_grid
	$(MAKE) -j3 pulse-grid-runs
	python3 benches/crossings/tables.py --grid build/pulse_grid doc/crossings.rst

pulse-grid-runs: $(GRID_LOGS)

build/pulse_grid/%.log:
	@mkdir -p build/pulse_grid
	-signoff sim -j 1 --out build/pulse_grid/$(subst .,/,$*) benches/crossings/pulse_grid.toml \
	  $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) > $@ 2>&1

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# Records too long for CI, on the model fitted at tt (and at ss_cold and
# ff_hot for the ENC record), into doc/records.rst. A fit that fails leaves
# its log, and the records name it and fail at the end.
RECORDS ?= build/records
RECORD_CORNERS := tt ss_cold ff_hot

records: model gds
	@mkdir -p $(RECORDS)
	$(MAKE) -j2 $(addprefix record-fit-,$(RECORD_CORNERS))
	python3 model/records.py $(RECORDS)

record-fit-%:
	-signoff sim -j 1 --out $(RECORDS)/fit_$* signoff/gyrstrip.toml model --corner $* > $(RECORDS)/fit_$*.log 2>&1
