SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

schematics := $(wildcard xschem/*.sch)
netlists := $(patsubst xschem/%.sch,build/spice/%.spice,$(schematics))

.PHONY: all netlists logic logic-bench test run clean

all: netlists logic

-include rtl/logic.mk

netlists: $(netlists)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/spice --netlist_filename $*.spice $<
	@test -s $@

test: all
	$(PYTHON) -m pytest -q tests

# whole modulator at typical: tone record and half-scale dc
run: all
	signoff sim signoff/hpdsm.toml tone agree --corner tt --samples 0 --out build/signoff/run

clean:
	rm -rf build
