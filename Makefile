# Lobira build and test entry points

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
VVP := build/rtl/lobira_controller.vvp
CONFIG := signoff/lobira.toml

.PHONY: all rtl venv channel pytest signoff test clean

all: rtl venv

rtl: $(VVP)

$(VVP): rtl/lobira_controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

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
