# imsep build: `make` builds the CI sample, `make test` is what CI runs.
SHELL := /bin/bash

PYTHON_SYSTEM ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
IMSEP := $(PYTHON) -m imsep.cli
JOBS ?=
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS),)
FLAVOURS ?= R L SL
GROUPS ?= INVBUF AO
CORNERS := --corner tt_25c --corner tt_125c
timed = .ci/parttime '$(1)' -- bash -c '$(subst ','\'',$(2))'

.PHONY: all install unit corners population sample signoff test release reports clean

all: install sample

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@$(call timed,install,$(PYTHON_SYSTEM) -m venv $(VENV) && $(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]' && touch $@)

unit: install
	@$(call timed,unit tests,$(PYTHON) -m pytest -q -n $$(nproc) --durations=8 tests)

# stage 1 afresh for R, held to the committed R corner cards in models/ by [[rebuilt]]
corners: install
	@$(call timed,stage 1 R,$(IMSEP) corners --flavour R --out build/models $(JOBS_FLAG))

# stage 2 for R: the matching benches, their sensitivities and both populations, into build/stats
population: install
	@$(call timed,stage 2 R,$(IMSEP) population --flavour R --stats build/stats $(JOBS_FLAG))

# the CI sample: the AO group in R at tt_25c, held to lib/ by [[rebuilt]]
sample: install
	@$(call timed,AO group R tt_25c,$(IMSEP) cells --group AO --flavour R --corner tt_25c --out build/lib $(JOBS_FLAG))

signoff: install
	@$(call timed,signoff,signoff run signoff/imsep.toml | tee build/signoff.txt; test "$${PIPESTATUS[0]}" = 0 && ! tail -n 1 build/signoff.txt | grep -qE 'SIGNOFF (FAIL|ERROR)')

test: corners population unit sample signoff

release: install
	$(IMSEP) corners --out models --report reports/corners.md $(JOBS_FLAG)
	@for flavour in $(FLAVOURS); do \
	  $(IMSEP) population --flavour $$flavour --stats build/stats $(JOBS_FLAG) || exit 1; \
	done
	$(IMSEP) separation $(foreach flavour,$(FLAVOURS),--flavour $(flavour)) --stats build/stats --write \
	  --report reports/separation.md
	@for flavour in $(FLAVOURS); do \
	  for group in $(GROUPS); do \
	    $(IMSEP) cells --group $$group --flavour $$flavour $(CORNERS) --out lib $(JOBS_FLAG) || exit 1; \
	    $(IMSEP) energy-window --group $$group --flavour $$flavour $(CORNERS) --csv reports/energy_window.csv \
	      $(JOBS_FLAG) || exit 1; \
	  done; \
	done

# the kit median and arcs figures come from a fresh signoff run on the committed libraries
reports: signoff
	$(PYTHON) -m imsep.cells.report --lib lib --out reports/nldm.md $(if $(PREVIOUS),--previous $(PREVIOUS),)

clean:
	rm -rf build/runs build/lib build/signoff
