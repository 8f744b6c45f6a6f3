# appifm: build, run and check.
#   make run     the main bench at typical, slow mode: prints SER and power
#   make test    unit tests, then signoff on every configuration, then the open items
#   make curve   the ideal clocked IF's SER against spikes a period (docs/)
#   make sim BENCH=ota_dc CORNER=ss_cold FAST=1   one bench at one corner
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
BENCH ?= main
CORNER ?= tt
FAST ?= 0
# one run folder a run: benches at other corners or by other workers never share it
OUT ?= build/sim/$(BENCH)-$(CORNER)-fast$(FAST)

.PHONY: venv run test unit signoff pending curve sim clean

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.done

run: venv
	signoff sim signoff/appifm.toml main --corner tt --at fast=0 --samples 0

sim: venv
	signoff sim signoff/appifm.toml $(BENCH) --corner $(CORNER) --at fast=$(FAST) --samples 0 --out $(OUT)

unit: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv
	@rc=0; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$cfg"; \
	  signoff run $$cfg || rc=1; \
	done; exit $$rc

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: unit signoff pending

curve: venv
	$(VENV)/bin/python scripts/ideal_clocked_ser.py

clean:
	rm -rf build $(VENV)
