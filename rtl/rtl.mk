IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
CELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: ctrl-netlist ctrl-cosim ctrl-tb ctrl-gates ctrl-logic logic

# ctrl on the kit's cells, as XSPICE gates for the whole-circuit decks and as Verilog
# netlist/ctrl.spice is committed; signoff compares it with the copy built here
ctrl-netlist: build/ctrl.spice
build/ctrl.spice build/ctrl_gates.v build/ctrl_cosim.spice &: rtl/ctrl.sv rtl/ctrl_gates.py
	mkdir -p build
	python3 rtl/ctrl_gates.py --out build/ctrl.spice --verilog build/ctrl_gates.v --cosim build/ctrl_cosim.spice

# the same netlist as a d_cosim library for the scan deck
# Verilator drops the specify blocks of the kit's Verilog cells, and with them the only drivers
# of the flops' delayed clock and data, so Yosys gives each cell its Liberty function instead.
# The clock gates have no function there and are skipped; hierarchy fails on any cell left
# undefined.
ctrl-cosim: build/ctrl_cosim/ctrl_cosim.so build/ctrl_cosim.spice
build/ctrl_cosim/ctrl_flat.v: build/ctrl_gates.v
	mkdir -p $(@D)
	yosys -q -p "read_liberty -ignore_miss_func $(CELL_LIBERTY); read_verilog $<; \
	  hierarchy -check -top ctrl; flatten; opt_clean -purge; write_verilog -noattr $@"

# vlnggen exits 0 even when Verilator fails, so the library itself is the proof
build/ctrl_cosim/ctrl_cosim.so: build/ctrl_cosim/ctrl_flat.v rtl/ctrl_cosim.v
	rm -rf $@ $(@D)/ctrl_cosim_obj_dir
	cd $(@D) && $(NGSPICE) $(VLNGGEN) -- --top-module ctrl_cosim -Wno-fatal \
	  $(CURDIR)/rtl/ctrl_cosim.v ctrl_flat.v > vlnggen.log 2>&1
	test -f $@

# runs a compiled bench into the log $(1), which must report no failure and no unknown output
define run-bench
	$(VVP) -n $< > $(1)
	cat $(1)
	grep -qx 'failures = 0' $(1)
	grep -qx 'unknown_outputs = 0' $(1)
endef

# self-checking bench on the source
ctrl-tb: build/ctrl_tb.vvp
	$(call run-bench,build/ctrl_tb.log)
build/ctrl_tb.vvp: rtl/ctrl.sv rtl/ctrl_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s ctrl_tb -o $@ $^

# the same bench on the synthesised netlist; Icarus cannot read the cells' specify blocks
ctrl-gates: build/ctrl_gates_tb.vvp
	$(call run-bench,build/ctrl_gates_tb.log)
build/ctrl_gates_tb.vvp: build/ctrl_gates.v rtl/ctrl_tb.sv
	$(IVERILOG) -g2012 -gno-specify -s ctrl_tb -o $@ $^ $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v

# the XSPICE gates with the level shifters, run by hand
ctrl-logic: build/spice/.spiceinit
	mkdir -p build/blocks
	(cd bench && $(NGSPICE) -b ctrl_logic.sp) > build/blocks/ctrl_logic.log 2>&1
	! grep -E 'failed|Error|Unable to open' build/blocks/ctrl_logic.log
	grep -E '_(ns|v) += ' build/blocks/ctrl_logic.log


# reset test in Icarus and the bench in Verilator around the Verilog-A model, into build/logic
logic:
	python3 rtl/logic_bench.py --out build/logic
