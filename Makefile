# appifm: build, run and check.
#   make run     the main bench at typical, both speeds and both reset modes side by side: prints SER and power
#   make test    unit tests, then signoff on every configuration, then the open items
#   make curve   the ideal clocked IF's SER against spikes a period (docs/)
#   make crossings  the blocks' shortest benches at the range's crossings (docs/, outside CI)
#   make sim BENCH=ota_dc CORNER=ss_cold FAST=1   one bench at one corner (SUB=0 or 1 for main, overrange, runt, powerup)
#   make lint    the encoder through Verilator (-Wall) and Yosys (read_slang)
#   make datasheet  docs/datasheet.md and its curves from the last `make signoff`
#   make sweep   the model's SER against amplitude and frequency at tt (docs/, outside CI)
#   make multitone  three tones on transistors (both reset modes side by side) and in the model, tt, slow (docs/multitone.md, outside CI)
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
BENCH ?= main
CORNER ?= tt
FAST ?= 0
SUB ?=
# one run folder a run: benches at other corners or by other workers never share it
OUT ?= build/sim/$(BENCH)-$(CORNER)-fast$(FAST)$(if $(SUB),-sub$(SUB))

.PHONY: venv run test unit signoff pending curve sim crossings clean layout layout-png lint datasheet sweep

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.done

# Without --at: each row is judged on the run of its own speed. With --at
# fast=0, signoff also judges the fast-speed rows on the slow run and exits 1.
run: venv layout
	signoff sim signoff/appifm.toml main --corner tt --samples 0 -j 4

sim: venv layout
	signoff sim signoff/appifm.toml $(BENCH) --corner $(CORNER) --at fast=$(FAST) $(if $(SUB),--at sub=$(SUB)) --samples 0 --out $(OUT)

unit: venv lint
	$(VENV)/bin/python -m pytest -q tests

# the encoder's RTL: no Verilator warning, and Yosys reads and synthesises it
lint:
	verilator --lint-only -Wall rtl/ifm_encoder.sv
	yosys -q -p "read_slang rtl/ifm_encoder.sv; synth -top ifm_encoder; check -assert"

# outside CI: the model at tt over input amplitude and frequency (docs/model-sweep.md)
sweep: venv layout
	$(VENV)/bin/python scripts/model_sweep.py

# outside CI: three tones on transistors, both reset modes (docs/multitone.md)
multitone: venv layout
	$(VENV)/bin/python scripts/multitone.py

# docs/datasheet.md and its PNGs from build/signoff/appifm (the last signoff run)
datasheet: venv
	$(VENV)/bin/python scripts/datasheet.py --run build/signoff/appifm

# every configuration at once (the drawn OTA's is short): each run's output is
# kept in build/ and printed whole when it ends; any failure fails the target
NPROC := $(shell nproc)
signoff: venv layout
	@mkdir -p build/logs; rc=0; pids=(); cfgs=(); \
	for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$cfg .toml); cfgs+=($$name); \
	  signoff run $$cfg -j $(NPROC) >build/logs/signoff-$$name.log 2>&1 & pids+=($$!); \
	done; \
	for i in $${!pids[@]}; do \
	  wait $${pids[$$i]} || rc=1; \
	  echo "== signoff run signoff/$${cfgs[$$i]}.toml"; cat build/logs/signoff-$${cfgs[$$i]}.log; \
	done; exit $$rc

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: unit signoff pending

curve: venv
	$(VENV)/bin/python scripts/ideal_clocked_ser.py

# outside CI: ota_dc, comp, delay and runt at the four crossing corners
crossings: venv layout
	$(VENV)/bin/python scripts/crossings.py

clean:
	rm -rf build $(VENV)

# the drawn OTA: build/layout/ifm_ota.mag and .gds from layout/ifm_ota.tcl
# (Magic on the kit's device generators); fails on any Magic error. DRC and
# LVS are signoff's: signoff/ifm_ota.toml
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/layout
	@rm -f build/layout/ifm_ota.mag build/layout/ifm_ota.gds
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/ifm_ota.tcl </dev/null \
	  >build/layout/ifm_ota.log 2>&1 || { tail -20 build/layout/ifm_ota.log; exit 1; }
	@if grep -iE 'error|must be at least' build/layout/ifm_ota.log; then exit 1; fi
	@grep -q '^ifm_ota: written' build/layout/ifm_ota.log || { tail -20 build/layout/ifm_ota.log; exit 1; }
	@test -s build/layout/ifm_ota.gds && test -s build/layout/ifm_ota.mag
	@grep '^ifm_ota: ' build/layout/ifm_ota.log

# docs/ifm_ota-layout.png from the built GDS (needs the klayout module)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-png: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/ifm_ota.gds docs/ifm_ota-layout.png
