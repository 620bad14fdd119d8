# Lobira build and test entry points

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
VENV := build/venv
PY := $(VENV)/bin/python
VVP := build/rtl/lobira_controller.vvp
CONFIG := signoff/lobira.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/*.tcl))

.PHONY: all rtl venv layout channel pytest signoff test clean

all: rtl venv layout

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
