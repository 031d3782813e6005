SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

schematics := $(wildcard xschem/*.sch)
netlists := $(patsubst xschem/%.sch,build/spice/%.spice,$(schematics))
stimuli := $(patsubst %,build/stimulus/%.spice,whole powerdown startup outputs stage clockgen comparator powerctl)

.PHONY: all netlists stimuli logic logic-bench layout gds plots test run tone-record crossings clean

all: netlists stimuli logic layout

-include rtl/logic.mk

netlists: $(netlists)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/spice --netlist_filename $*.spice $<
	@test -s $@

# first stage drawn in Magic, extracted flat with its wiring capacitance
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
drawn := ota1 switches1 caps1
layouts := $(patsubst %,build/layout/%.gds,$(drawn))
extracted := $(patsubst %,build/pex/%.spice,$(drawn))

layout: $(extracted)

gds: $(layouts)

# committed picture of the drawn stage, written by the kit's KLayout Python
PYTHON_EXE ?= python3
plots: doc/stage1-layout.png

doc/stage1-layout.png: $(layouts) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $@ $(layouts)

$(layouts) &: $(filter-out layout/extract.tcl,$(wildcard layout/*.tcl))
	@mkdir -p build/layout
	$(MAGIC) layout/stage1.tcl > build/layout/draw.log 2>&1 || (tail -20 build/layout/draw.log; exit 1)
	@for gds in $(layouts); do test -s $$gds || { echo "no $$gds"; exit 1; }; done

build/layout/%/flat.spice: build/layout/%.gds layout/extract.tcl
	@mkdir -p build/layout/$*
	cd build/layout/$* && CELL=$* $(MAGIC) ../../../layout/extract.tcl > extract.log 2>&1 || (tail -20 extract.log; exit 1)
	mv build/layout/$*/$*.flat.spice $@

build/pex/%.spice: build/layout/%/flat.spice build/spice/%.spice layout/netlist.py
	$(PYTHON) layout/netlist.py build/spice/$*.spice $< $@

stimuli: $(stimuli)

build/stimulus/%.spice: benches/stimulus.py
	$(PYTHON) benches/stimulus.py $* $@

test: all
	$(PYTHON) -m pytest -q tests

# whole modulator at typical: half-scale dc and the first 200 cycles of the tone, side by side
run: all
	@mkdir -p build/run
	signoff sim signoff/hpdsm.toml agree --corner tt --samples 0 --out build/run/agree > build/run/agree.log 2>&1 & \
	agree_pid=$$!; \
	signoff sim signoff/hpdsm.toml tone_bits --corner tt --samples 0 --at cycles=200 --out build/run/tone; \
	tone=$$?; wait $$agree_pid; agree=$$?; cat build/run/agree.log; \
	echo "demodulated tone bits after ready:"; \
	$(PYTHON) -m hpdsm.bits build/run/tone/spec/tone_bits/tt* && [ $$agree -eq 0 ] && [ $$tone -eq 0 ]

# the full 2048-cycle tone record at typical, outside CI
tone-record: all
	signoff sim signoff/hpdsm.toml tone_record --corner tt --samples 0 --out build/tone-record

# each block's shortest bench at the crossings of process, supply, temperature and passives,
# outside CI; every run keeps its log, a failing one too (make -j5 crossings)
crossing_benches := hold hold2 gain stability stage_cm_startup ota1_open ota2_open bias_op \
  comparator_decision clockgen_phases powerctl_sequence outputs
crossing_corners := ss_cold_high ff_hot_low ff_cold ss_hot_bcs ff_hot_wcs
crossing_logs := $(foreach b,$(crossing_benches),$(foreach c,$(crossing_corners),build/crossings/$(b)/$(c).log))

crossings: $(crossing_logs)
	@grep -h "^row\|^error\|exit status" $(crossing_logs)

# a log is redone when a netlist, stimulus, deck or the corners change
build/crossings/%.log: $(netlists) $(stimuli) $(wildcard benches/*.sp) benches/crossings.toml | all
	@mkdir -p $(dir $@)
	signoff sim benches/crossings.toml $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
	  --samples 0 --out build/crossings/$* > $@ 2>&1; status=$$?; \
	  [ $$status -eq 0 ] || echo "exit status $$status: $*" >> $@

clean:
	rm -rf build
