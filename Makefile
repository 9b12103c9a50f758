# gyrstrip

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/wiring.py layout/plot.py,$(wildcard layout/*.py)))
BENCH ?= channel
CORNER ?= tt
PYTHON_EXE ?= python3

.PHONY: sim bench test pytest signoff pending lock rail-check clean gds plot

# the whole channel at tt, with its figures
sim:
	signoff sim signoff/gyrstrip.toml channel --corner tt

# one bench at one corner while designing
bench:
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

signoff: gds
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# copied channels against explicit ones on the supply bench
rail-check:
	python3 benches/checks/rail_check.py build/rail_check

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
