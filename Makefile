# dumrx
VENV := .venv
# Debian's interpreter, so that every machine resolves the same pinned packages
BASE_PYTHON := /usr/bin/python3
PYTHON := $(VENV)/bin/python
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
CONFIG := signoff/lane.toml

.PHONY: all venv test unit signoff lane bench-% plots clean

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# unit tests, then the whole sign-off
test: unit signoff

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	$(RUN) signoff validate $(CONFIG)
	$(RUN) signoff run $(CONFIG)

# lane at the typical corner, figures printed
lane: venv
	$(RUN) signoff sim $(CONFIG) lane --corner typ

# one bench at one corner: make bench-pi CORNER=slow
CORNER ?= typ
bench-%: venv
	$(RUN) signoff sim $(CONFIG) $* --corner $(CORNER)

# doc/channel.png and, given LANE_RUN=<lane run folder>, doc/eye_typ.png
LANE_RUN ?=
plots: venv
	$(RUN) $(PYTHON) -m dumrx.plots $(if $(LANE_RUN),--lane-run $(LANE_RUN))

clean:
	rm -rf build spec
