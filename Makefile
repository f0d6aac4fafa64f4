# imsep build: `make` builds the CI sample, `make test` is what CI runs.
SHELL := /bin/bash

PYTHON_SYSTEM ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
IMSEP := $(PYTHON) -m imsep.cli
JOBS ?=
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS),)
FLAVOURS ?= R L SL
CORNERS := --corner tt_25c --corner tt_125c
timed = start=$$(date +%s); $(2); status=$$?; echo "part $(1): $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$status

.PHONY: all install unit corners sample signoff test release reports clean

all: install sample

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@$(call timed,install,$(PYTHON_SYSTEM) -m venv $(VENV) && $(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]' && touch $@)

unit: install
	@$(call timed,unit tests,$(PYTHON) -m pytest -q tests)

# stage 1 afresh, held to the committed corner cards in models/ by [[rebuilt]]
corners: install
	@$(call timed,stage 1 corner fit and replay,$(IMSEP) corners --out build/models $(JOBS_FLAG))

# the CI sample: the AO group in R at both corners, held to lib/ by [[rebuilt]]
sample: install
	@$(call timed,AO group R both corners,$(IMSEP) cells --group AO --flavour R $(CORNERS) --out build/lib $(JOBS_FLAG))

signoff: install
	@$(call timed,signoff,signoff run signoff/imsep.toml | tee build/signoff.txt; test "$${PIPESTATUS[0]}" = 0 && ! tail -n 1 build/signoff.txt | grep -qE 'SIGNOFF (FAIL|ERROR)')

test: corners unit sample signoff

release: install
	$(IMSEP) corners --out models --report reports/corners.md $(JOBS_FLAG)
	@for flavour in $(FLAVOURS); do \
	  $(IMSEP) cells --group INVBUF --flavour $$flavour $(CORNERS) --out lib $(JOBS_FLAG) || exit 1; \
	  $(IMSEP) cells --group AO --flavour $$flavour $(CORNERS) --out lib $(JOBS_FLAG) || exit 1; \
	done

# the kit median and arcs figures come from a fresh signoff run on the committed libraries
reports: signoff
	$(PYTHON) -m imsep.report --lib lib --out reports/nldm.md $(if $(PREVIOUS),--previous $(PREVIOUS),)

clean:
	rm -rf build/runs build/lib build/signoff
