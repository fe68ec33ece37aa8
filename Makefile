PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
BOOT_PYTHON ?= python3
VENV ?= build/venv
PYTHON ?= $(VENV)/bin/python
MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice
JOBS ?= 8

export PDK_ROOT PYTHON_EXE
export SPICE_USERINIT_DIR := $(CURDIR)/build/spice

.PHONY: all scan test venv spiceinit model
all: scan

# whole-circuit channel scan at typical, through the control logic; the drawn core is
# simulated from its layout and the configuration loads the compiled model
scan: venv spiceinit ctrl-cosim layout model
	signoff sim signoff/akamux.toml scan --corner typ

test: venv spiceinit ctrl-netlist ctrl-cosim layout model
	$(PYTHON) -m pytest -q tests
	$(MAKE) size-check
	$(MAKE) rules
	signoff run signoff/akamux.toml
	signoff run signoff/core.toml

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(BOOT_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ngspice expands no environment variable in sourcepath, so the paths are written out
spiceinit: build/spice/.spiceinit
build/spice/.spiceinit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -d $(MODELS)/osdi || { echo "no ngspice models under $(MODELS)" >&2; exit 1; }
	mkdir -p $(dir $@)
	printf '%s\n' \
	  'set num_threads=1' \
	  'set ng_nomodcheck' \
	  'set numdgt=10' \
	  'osdi $(MODELS)/osdi/psp103.osdi' \
	  'osdi $(MODELS)/osdi/psp103_nqs.osdi' \
	  'osdi $(MODELS)/osdi/r3_cmc.osdi' \
	  'osdi $(MODELS)/osdi/mosvar.osdi' \
	  'setcs sourcepath = ( $$sourcepath $(MODELS)/models $(CELLS) )' > $@

# Verilog-A model of mux and buffer
model: build/model/akamux.osdi
build/model/akamux.osdi: model/akamux.va
	mkdir -p $(@D)
	openvaf $< -o $@

# records on the model, outside CI: each runs the model bench at typical for its parameters,
# then writes its table into doc/model.rst
MODEL_RUN = build/model/typ
.PHONY: model-settling model-psrr model-trim-scan
model-settling model-psrr model-trim-scan: model venv spiceinit
	signoff sim signoff/akamux.toml model --corner typ --out $(MODEL_RUN) -j 1
	$(PYTHON) model/records.py $@ --run $(MODEL_RUN)

# production trim on the model, outside CI: the model bench at each corner gives the
# parameters, and trim/production.py trims the untrimmed offsets of trim/untrimmed_27c.csv on
# them into doc/production_trim.rst
TRIM_RUNS = build/model/trim
.PHONY: model-trim
model-trim: model venv spiceinit
	for corner in typ slow fast; do \
	  signoff sim signoff/akamux.toml model --corner $$corner --out $(TRIM_RUNS)/$$corner -j 1 || exit 1; \
	done
	$(PYTHON) trim/production.py --runs "signoff sim signoff/akamux.toml model --corner C --out $(TRIM_RUNS)/C -j 1, at commit $$(git rev-parse --short HEAD)" \
	  --parameters $(foreach c,typ slow fast,$(c)=$(TRIM_RUNS)/$(c))

include gmid/gmid.mk
include rtl/rtl.mk
include flow/flow.mk

.PHONY: trim-sweep
trim-sweep: venv spiceinit
	$(PYTHON) trim/sweep.py --jobs $(JOBS)

# charge injection of a channel switch at typical and 27 C, outside CI
.PHONY: charge
charge: venv spiceinit
	signoff sim bench/charge.toml charge --corner typ --at temp=27 -j 1 --out build/charge

# block decks with their own corner lines, run by hand from bench/
BLOCK_DECKS = mux_ron esd_leak lshift_cross coredet
.PHONY: blocks
blocks: build/spice/.spiceinit
	mkdir -p build/blocks
	for deck in $(BLOCK_DECKS); do \
	  (cd bench && ngspice -b $$deck.sp) > build/blocks/$$deck.log 2>&1 || exit 1; \
	  grep -E '^[a-z_0-9]+ *= *[-+0-9.]' build/blocks/$$deck.log; \
	done

# each block's shortest bench at the crossings of the ranges, outside CI
.PHONY: crossings
crossings: venv spiceinit
	signoff sim bench/crossings.toml headroom loop core_step iso startup --out build/crossings

# drawn core: the kit's PCells through KLayout's Python, placed and wired by gdstk
LAYOUT_SOURCES = layout/core.py layout/pcell.py netlist/core.spice netlist/ota.spice \
  netlist/outstage.spice netlist/trimdac.spice
.PHONY: layout rules layout-plot
layout: build/layout/core_pex.spice
build/layout/core.gds: $(VENV)/.done $(LAYOUT_SOURCES)
	$(PYTHON) layout/core.py --out $@

# The kit's Magic rules leave n-well junctions out, so the wells on signal nets get an
# estimate from their drawn size; the configurations simulate this netlist as the extraction.
build/layout/core_pex.spice: build/layout/core.gds layout/wells.py
	signoff extract -D core_pex= signoff/core.toml core --out build/layout/extract --to build/layout/magic
	$(PYTHON) layout/wells.py build/layout/magic/core.spice build/layout/core_wells.csv --out $@

# the project's own measure of LU.b and the wide-line spacing rules
rules: build/layout/core.gds
	$(PYTHON) layout/rules.py build/layout/core.gds

layout-plot: build/layout/core.gds
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png

# datasheet curves, output noise and figures, outside CI
# VALUES is the values.csv of a whole signoff run of signoff/akamux.toml.
DATASHEET = build/datasheet
VALUES ?= build/signoff/akamux/spec/values.csv
# the supply-rejection curves are written by the psrr_mux bench of that run
PSRR_RUN ?= $(dir $(VALUES))psrr_mux
.PHONY: datasheet-plots datasheet-figures
datasheet-plots: venv spiceinit layout
	signoff sim bench/datasheet.toml loop --out $(DATASHEET)/loop -j 2
	signoff sim bench/datasheet.toml settle --corner typ --out $(DATASHEET)/settle -j 2
	signoff sim bench/datasheet.toml noise --corner typ --out $(DATASHEET)/noise -j 2
	$(PYTHON) trim/sweep.py --samples 3 --jobs 2 --work $(DATASHEET)/trim --out $(DATASHEET)/trim/trim_sweep.rst
	$(PYTHON) datasheet/plot_psrr.py $(PSRR_RUN) doc/psrr.png
	$(PYTHON) datasheet/plot_loop.py $(DATASHEET)/loop/spec/loop/typ doc/loop_gain.png
	$(PYTHON) datasheet/plot_settle.py $(DATASHEET)/settle/spec/settle/typ doc/settling.png
	$(PYTHON) datasheet/plot_offset.py $(VALUES) doc/offset_histogram.png
	$(PYTHON) datasheet/plot_noise.py $(DATASHEET)/noise/spec/noise/typ doc/output_noise.png
	$(PYTHON) datasheet/plot_trim.py $(DATASHEET)/trim doc/trim_transfer.png

datasheet-figures: venv
	$(PYTHON) datasheet/figures.py $(VALUES)
