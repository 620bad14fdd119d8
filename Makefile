# Lobira build and test entry points

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
VENV := build/venv
PY := $(VENV)/bin/python
VVP := build/rtl/lobira_controller.vvp
OSDI := build/model/lobira_channel.osdi
CONFIG := signoff/lobira.toml
# every configuration in signoff/, the drawn blocks first and the whole channel last
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) $(CONFIG)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/*.tcl))
EXTRACTED := $(patsubst build/layout/%.mag,build/extracted/%.spice,$(LAYOUTS))
# opening lines of a Magic batch script that reads a drawn block from build/layout
MAGIC_LOAD = 'crashbackups stop' 'drc off' 'addpath ../layout' 'load $*'

.PHONY: all rtl model venv layout extracted channel crossings records wake-low drift-samples electrode wave noise plots
.PHONY: pictures flow recip-transfer plot-recip selfcal-drift plot-selfcal pair-mismatch
.PHONY: model-records model-trim model-transfer model-trim-table model-drift pytest signoff test clean

all: rtl model venv layout extracted

rtl: $(VVP)

$(VVP): rtl/lobira_controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# channel model, compiled for ngspice's OSDI interface
model: $(OSDI)

$(OSDI): model/lobira_channel.va
	mkdir -p build/model
	openvaf $< -o $@

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# drawn blocks, one Magic script each, written into build/layout
layout: $(LAYOUTS)

# the assembled channel places the drawn blocks, so it is drawn after them, and Magic writes its LEF beside it
build/layout/lobira_channel.mag: $(filter-out build/layout/lobira_channel.mag,$(LAYOUTS))

build/layout/%.mag: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	test -f $@

# Channel view of a drawn block: Magic's extraction with every capacitance, with the parallel units of each
# group folded into one multi-finger device, because the channel runs three times slower with one device a unit.
# The block is flattened first, because extracting it by subcells put junction areas on the wrong devices.
extracted: $(EXTRACTED)

build/extracted/%.spice: build/layout/%.mag layout/channel_view.py
	mkdir -p build/extracted
	printf '%s\n' $(MAGIC_LOAD) 'select top cell' 'expand' 'flatten $*_flat' 'load $*_flat' \
	  'extract no resistance' 'extract do aliases' 'extract all' 'ext2spice lvs' \
	  'ext2spice cthresh 0' 'ext2spice hierarchy off' 'ext2spice subcircuit top on' 'ext2spice -o $*.units.spice' \
	  'quit -noprompt' > build/extracted/$*.tcl
	cd build/extracted && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl < /dev/null > $*.log 2>&1
	$(PYTHON) layout/channel_view.py build/extracted/$*.units.spice $@

# layout pictures for the datasheet, committed as doc/plots/NAME_layout.png
PYTHON_EXE ?= /opt/eda/bin/python3
PICTURES := $(patsubst layout/%.tcl,doc/plots/%_layout.png,$(wildcard layout/*.tcl))

pictures: $(PICTURES)

build/pictures/%.gds: build/layout/%.mag
	mkdir -p build/pictures
	printf '%s\n' $(MAGIC_LOAD) 'gds write $*.gds' 'quit -noprompt' \
	  > build/pictures/$*.tcl
	cd build/pictures && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl < /dev/null > $*.log 2>&1
	test -s $@

PICTURE_WIDTH := 900

# the enable gate is a small cell, taller than it is wide
doc/plots/lobira_enable_layout.png: PICTURE_WIDTH := 450

doc/plots/%_layout.png: build/pictures/%.gds doc/plots/layout_picture.py
	$(PYTHON_EXE) doc/plots/layout_picture.py $< $@ --cell $* --width $(PICTURE_WIDTH)

# main job: the whole channel with its controller at typical
channel: all
	signoff sim $(CONFIG) channel --corner tt

# block benches at the locked corners and the crossings, one table in build/crossings/spec
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES ?= startup loop mirror untrimmed channel powerdown linearity power converter
CROSSING_SAMPLES ?= 0
CROSSING_JOBS ?= 2

crossings: all
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j $(CROSSING_JOBS) --samples $(CROSSING_SAMPLES) --out build/crossings
	cat build/crossings/spec/table.md

# records outside CI: wake-up at VIN 0.1 V at the three corners, drift over the trim samples
RECORDS := benches/records.toml
DRIFT_SAMPLES ?= 12
DRIFT_CORNERS ?= tt,slow,fast

records: wake-low drift-samples

wake-low: all
	signoff sim $(RECORDS) wake -j 2 --samples 0 --out build/records/wake
	cat build/records/wake/spec/table.md

drift-samples: all
	signoff sim $(RECORDS) drift -j 2 --corner $(DRIFT_CORNERS) --samples $(DRIFT_SAMPLES) --out build/records/drift
	cat build/records/drift/spec/table.md

# channel figures in the electrode's terms at the three corners: VIN pin current and settling, drift referred to VIN
ELECTRODE_CORNERS ?= tt,slow,fast

electrode: all
	signoff sim $(RECORDS) electrode_input -j 3 --corner $(ELECTRODE_CORNERS) --samples 0 --out build/records/electrode_input
	cat build/records/electrode_input/spec/table.md
	signoff sim $(RECORDS) electrode_drift -j 3 --corner $(ELECTRODE_CORNERS) --samples 0 --out build/records/electrode_drift
	cat build/records/electrode_drift/spec/table.md

# reciprocal COUNT against VIN at the three corners, on the transistor channel with its controller
recip-transfer: all
	signoff sim $(RECORDS) recip_transfer -j 6 --samples 0 --out build/records/recip_transfer
	cat build/records/recip_transfer/spec/table.md

# self-calibrated drift: VREF_LO, VIN and VREF_HI at nine temperature and supply points of each corner
SELFCAL_CORNERS ?= tt,slow,fast

selfcal-drift: all
	signoff sim $(RECORDS) selfcal_drift -j 3 --corner $(SELFCAL_CORNERS) --samples 0 --out build/records/selfcal_drift
	cat build/records/selfcal_drift/spec/table.md

# offset difference of the converter's two input pairs over 30 mismatch samples, -40 to 105 C
pair-mismatch: all
	signoff sim $(RECORDS) pair_mismatch -j 2 --corner tt --samples 30 --out build/records/pair_mismatch
	cat build/records/pair_mismatch/spec/table.md

wave: all
	signoff sim $(RECORDS) wave --corner tt --samples 0 --out build/records/wave

noise: all
	signoff sim $(RECORDS) noise -j 2 --samples 0 --out build/records/noise
	cat build/records/noise/spec/table.md

# datasheet curves, from the sign-off run in SIGNOFF_RUN and the records above
PLOTS_VENV := build/plots-venv
SIGNOFF_RUN ?= build/signoff/lobira
MODEL_RECORDS ?= build/records/model

$(PLOTS_VENV)/.done: requirements-plots.txt
	$(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	touch $@

plots: $(PLOTS_VENV)/.done
	$(PLOTS_VENV)/bin/python doc/plots/datasheet_plots.py --signoff $(SIGNOFF_RUN) \
	  --wave build/records/wave/spec/wave/tt/wakeup_wave.dat \
	  --model-records $(MODEL_RECORDS) --recip build/records/recip_transfer

# the reciprocal COUNT plot alone, from make recip-transfer
plot-recip: $(PLOTS_VENV)/.done
	$(PLOTS_VENV)/bin/python doc/plots/datasheet_plots.py --recip build/records/recip_transfer

# the self-calibration plot alone, from make selfcal-drift
plot-selfcal: $(PLOTS_VENV)/.done
	$(PLOTS_VENV)/bin/python doc/plots/datasheet_plots.py --selfcal build/records/selfcal_drift

# controller through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run_flow.py build/flow

# records on the channel model at the three corners, each from its own block runs
MODEL_CORNERS ?= tt,slow,fast

model-records: model-trim model-transfer model-trim-table model-drift

model-trim: all
	signoff sim $(RECORDS) model_trim -j 2 --corner $(MODEL_CORNERS) --samples 0 --out $(MODEL_RECORDS)/trim
	cat $(MODEL_RECORDS)/trim/spec/table.md

model-transfer: all
	signoff sim $(RECORDS) model_transfer -j 2 --corner $(MODEL_CORNERS) --samples 0 --out $(MODEL_RECORDS)/transfer
	cat $(MODEL_RECORDS)/transfer/spec/table.md

model-trim-table: all
	signoff sim $(RECORDS) model_trim_table -j 2 --corner $(MODEL_CORNERS) --samples 0 --out $(MODEL_RECORDS)/trim_table
	cat $(MODEL_RECORDS)/trim_table/spec/table.md

model-drift: all
	signoff sim $(RECORDS) model_drift -j 2 --corner $(MODEL_CORNERS) --samples 0 --out $(MODEL_RECORDS)/drift
	cat $(MODEL_RECORDS)/drift/spec/table.md

pytest: all
	$(PY) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
