# Lobira build and test entry points

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
VENV := build/venv
PY := $(VENV)/bin/python
VVP := build/rtl/lobira_controller.vvp
CONFIG := signoff/lobira.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/*.tcl))
EXTRACTED := $(patsubst build/layout/%.mag,build/extracted/%.spice,$(LAYOUTS))

.PHONY: all rtl venv layout extracted channel pytest signoff test clean

all: rtl venv layout extracted

rtl: $(VVP)

$(VVP): rtl/lobira_controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# drawn blocks, one Magic script each, written into build/layout
layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	test -f $@

# Channel view of a drawn block: Magic's extraction with every capacitance, with the parallel units of each
# group folded into one multi-finger device, because the channel runs three times slower with one device a unit.
extracted: $(EXTRACTED)

build/extracted/%.spice: build/layout/%.mag
	mkdir -p build/extracted
	printf '%s\n' 'crashbackups stop' 'drc off' 'addpath ../layout' 'load $*' 'select top cell' 'expand' \
	  'extract no resistance' 'extract do aliases' 'extract all' 'ext2spice lvs' \
	  'ext2spice cthresh 0' 'ext2spice hierarchy off' 'ext2spice subcircuit top on' 'ext2spice -o $*.units.spice' \
	  'quit -noprompt' > build/extracted/$*.tcl
	cd build/extracted && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl < /dev/null > $*.log 2>&1
	$(PYTHON) layout/channel_view.py build/extracted/$*.units.spice $@

# main job: the whole channel with its controller at typical
channel: all
	signoff sim $(CONFIG) channel --corner tt

pytest: all
	$(PY) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
