# ---------------------------------------------------------------------------
# Makefile   Imari-lowpass tables, benches, sign-off and tests
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lpf.toml
CORNER  ?= tt
REVIEW  := review/review.toml

include gmid/gmid.mk

.PHONY: all filter model bench test signoff capacitors layout merged picture ctrl datasheet

all: gmid layout merged ctrl

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------
filter:
	$(SIGNOFF) sim $(CONFIG) fullscale --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# Block runs and the real-number model at one corner, e.g. make model CORNER=ff_hot
model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=loop CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Tables and curves of doc/datasheet.rst, from the last sign-off run and
# make fullscale-corners
datasheet:
	$(PYTHON) lpf/datasheet.py build/signoff doc build/signoff/fullscale-corners
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/lpf/spec doc

# ---------------------------------------------------------------------------
# Generated netlists
# ---------------------------------------------------------------------------
capacitors:
	PYTHONPATH=. $(PYTHON) -m lpf.capacitors

# ---------------------------------------------------------------------------
# Layout of the integrators
# ---------------------------------------------------------------------------
# KLayout's Python module comes with the EDA tools' interpreter.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
INTEGRATORS   := lpf_int1 lpf_int2 lpf_int3 lpf_int4 lpf_int5

layout: $(INTEGRATORS:%=build/gds/%.gds) $(INTEGRATORS:%=build/lef/%.lef)

# One run draws an integrator and writes its LEF
build/gds/lpf_int%.gds build/lef/lpf_int%.lef: layout/lpf_int.py cells/lpf_int%.spice cells/lpf_caps%.spice
	$(LAYOUT_PYTHON) layout/lpf_int.py lpf_int$* build/gds/lpf_int$*.gds build/lef/lpf_int$*.lef

# Netlists of the filter runs, Magic's extraction with parallel fingers merged
merged: $(INTEGRATORS:%=build/merged/%.spice)

build/merged/lpf_int%.spice: build/gds/lpf_int%.gds lpf/extraction.py
	$(SIGNOFF) extract signoff/lpf_int$*.toml lpf_int$*
	PYTHONPATH=. $(PYTHON) lpf/extraction.py build/extracted/lpf_int$*.spice $@

# The committed pictures doc/integrators.png and doc/lpf_int5.png are made here
picture: $(INTEGRATORS:%=build/gds/%.gds)
	$(LAYOUT_PYTHON) layout/picture.py $^ doc/integrators.png --width 1600 --height 520
	$(LAYOUT_PYTHON) layout/picture.py build/gds/lpf_int5.gds doc/lpf_int5.png

# ---------------------------------------------------------------------------
# lpf_ctrl for the filter runs
# ---------------------------------------------------------------------------
# The flow's own synthesis step makes the netlist, which Icarus compiles with
# the kit's cell models into the image that d_cosim loads.
CTRL_WORK  := build/ctrl/synth
CTRL_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

ctrl: build/ctrl/lpf_ctrl.vvp

# Yosys's abc hangs with a long TMPDIR
build/ctrl/lpf_ctrl.v: rtl/lpf_ctrl.sv flow/config.mk flow/lpf_ctrl.sdc
	rm -rf $(CTRL_WORK)
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(CTRL_WORK)) synth
	cp $(CTRL_WORK)/results/sky130hd/lpf_ctrl/base/1_2_yosys.v $@

# d_cosim's Icarus passes nothing to the outputs without a timescale
build/ctrl/lpf_ctrl.vvp: build/ctrl/lpf_ctrl.v
	printf '`timescale 1ns / 1ps\n' > build/ctrl/timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s lpf_ctrl -o $@ \
	    build/ctrl/timescale.v $(CTRL_CELLS)/primitives.v $(CTRL_CELLS)/sky130_fd_sc_hd.v $<

# ---------------------------------------------------------------------------
# Design-review runs, recorded in doc/design_review.rst
# ---------------------------------------------------------------------------
.PHONY: review-r1 review-r2 review-r4 review-r5 review-r6 review-r8 review-tolerance review-range
.PHONY: review-rate-extraction fullscale-corners crossings offset-mc

review-r1:
	$(SIGNOFF) sim $(REVIEW) fullscale_90 --corner tt

review-r2:
	$(SIGNOFF) sim $(REVIEW) load_shift --corner tt

review-r4:
	$(SIGNOFF) sim $(CONFIG) ota_dc --corner ss_cold
	$(SIGNOFF) sim $(CONFIG) fullscale --corner ss_cold

# Both rate runs side by side, one thread each
review-r5:
	$(SIGNOFF) sim $(REVIEW) rate_clkgen rate_ideal --corner tt -j 2

# Five extractions against the schematic, side by side
review-rate-extraction:
	$(SIGNOFF) sim $(REVIEW) rate_clkgen --corner tt --out build/signoff/rate_extracted & \
	$(SIGNOFF) sim $(REVIEW) rate_clkgen --corner tt --schematic --out build/signoff/rate_schematic; \
	status=$$?; wait $$! && exit $$status

review-tolerance:
	$(SIGNOFF) sim $(REVIEW) tolerance --corner tt

# Input common mode and clock duty at both ends of their ranges, side by side
review-range:
	$(SIGNOFF) sim $(REVIEW) twotone_high --corner ss_cold --out build/signoff/range_high & \
	$(SIGNOFF) sim $(REVIEW) twotone_low --corner ff_hot --out build/signoff/range_low; \
	status=$$?; wait $$! && exit $$status

review-r6:
	$(SIGNOFF) sim $(REVIEW) settling --corner ss_cold

# The model's passband against the ideal Chebyshev prototype
review-r8:
	$(SIGNOFF) sim $(REVIEW) passband --corner tt

# ---------------------------------------------------------------------------
# Crossings of the ranges and the long mismatch run
# ---------------------------------------------------------------------------
CROSSINGS        := ss_low_cold,ff_low_hot,ss_passives_low,ff_passives_high
CROSSING_BENCHES := tg_ron ota_dc loop startup clock noise reset

crossings:
	$(SIGNOFF) sim review/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 4 --out build/signoff/crossings

# Full-scale power, distortion and output timing at the extreme corners
# Exits 1, since the tt row power reads 0.80 mW at ff_hot against 0.65
fullscale-corners:
	$(SIGNOFF) sim $(CONFIG) fullscale --corner ss_cold,ff_hot -j 2 --out build/signoff/fullscale-corners

offset-mc:
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 30 -j $(shell nproc) --out build/signoff/offset-mc
	$(PYTHON) review/offset_stats.py build/signoff/offset-mc
