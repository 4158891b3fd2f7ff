PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice

BUILD     := build/logic
RTL       := $(wildcard rtl/*.sv)
LOGIC_RTL := $(filter-out rtl/nesta_cosim.sv,$(RTL))

FLOW_HOME    ?= /opt/orfs/flow
FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/nesta_logic/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/nesta_logic/base

.PHONY: all clean test test-scripts test-logic logic-figures flow flow-figures convert crossed star sine \
	layout layout-png linearity model-check plots

LAYOUTS := build/layout/nesta_carray.gds build/layout/nesta_sampler.gds

MODEL := build/model/nesta_model.vvp

all: $(BUILD)/nesta_cosim.so $(FLOW_WORK)/nesta_logic_cells.spice $(LAYOUTS) $(MODEL)

# verilator library for d_cosim
# vlnggen names its output after a .v source, and with .sv sources alone it writes .so
$(BUILD)/nesta_cosim.so: $(RTL)
	rm -rf $(BUILD)/verilator
	mkdir -p $(BUILD)/verilator
	cd $(BUILD)/verilator && ngspice vlnggen -- --top-module nesta_cosim -Wno-fatal \
		--x-assign 0 --x-initial 0 $(abspath $(RTL)) > vlnggen.log 2>&1
	test -f $(BUILD)/verilator/.so || { cat $(BUILD)/verilator/vlnggen.log; exit 1; }
	mv $(BUILD)/verilator/.so $@

# blackboxes in the pin order of the kit's spice, supplies left out
$(BUILD)/stdcell_pins.v: $(CELLS)
	mkdir -p $(BUILD)
	awk '/^\.subckt/ { \
		list = ""; decl = ""; \
		for (i = 3; i <= NF; i++) { \
			if ($$i == "VDD" || $$i == "VSS") continue; \
			list = list (list == "" ? "" : ", ") $$i; \
			decl = decl "  inout " $$i ";\n"; \
		} \
		printf "(* blackbox *)\nmodule %s(%s);\n%sendmodule\n", $$2, list, decl; \
	}' $< > $@

# the stock OpenROAD flow, run from its own work folder so that nothing is written into FLOW_HOME
flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: $(LOGIC_RTL) $(filter-out flow/timing.tcl,$(wildcard flow/*))
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	start=$$(date +%s); \
	$(MAKE) -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
		WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=2 PDK_ROOT=$(PDK_ROOT) finish \
		> $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }; \
	echo "flow: $$(( $$(date +%s) - start )) s, logs in $(FLOW_WORK)"

# final timing of the routed logic, one session for each corner with only its own Liberty loaded
define flow_timing
	cd $(FLOW_WORK)/timing && NESTA_CORNER=$(1) NESTA_LIBERTY=$(STDCELL)/lib/$(2) \
		NESTA_ODB=$(abspath $(FLOW_RESULTS))/6_final.odb NESTA_SDC=$(abspath flow/constraint.sdc) \
		NESTA_RULES=$(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules \
		NESTA_DRC=$(abspath $(FLOW_REPORTS))/5_route_drc.rpt NESTA_OUT=$(1).txt \
		openroad -exit -no_init -threads 1 $(abspath flow/timing.tcl) > $(1).log 2>&1 \
		|| { tail -n 20 $(1).log >&2; exit 1; }
endef

# figures of the flow for the sign-off; without a routed result it fails
flow-figures:
	test -f $(FLOW_RESULTS)/6_final.odb || { echo "no routed logic in $(FLOW_RESULTS): make flow" >&2; exit 1; }
	rm -rf $(FLOW_WORK)/timing
	mkdir -p $(FLOW_WORK)/timing
	$(call flow_timing,slow,sg13g2_stdcell_slow_1p08V_125C.lib)
	$(call flow_timing,fast,sg13g2_stdcell_fast_1p32V_m40C.lib)
	tclsh scripts/flow_figures.tcl $(FLOW_WORK)/timing

# The routed netlist as a subcircuit for the power bench, with the kit's cells taking VDD VSS last
# and the ports named and ordered as in the cosim subcircuit. The flow's 6_final.v leaves out the
# filler cells (sg13g2_fill_*), which have no transistors.
$(FLOW_WORK)/nesta_logic_cells.spice: $(FLOW_RESULTS)/6_final.odb $(BUILD)/stdcell_pins.v Makefile
	XDG_STATE_HOME=$(abspath $(FLOW_WORK)) yosys -q -p "read_verilog -lib $(BUILD)/stdcell_pins.v; \
		read_verilog $(FLOW_RESULTS)/6_final.v; \
		hierarchy -top nesta_logic; \
		rename -hide w:* i:* o:* %d %d; \
		rename -hide c:*; \
		write_spice -big_endian -pos VDD -neg VSS $(FLOW_WORK)/nesta_logic_raw.spice"
	awk 'BEGIN { \
		print ".subckt nesta_logic CK RST_N EN4 EN3 EN2 EN1 EN0 CMP4 CMP3 CMP2 CMP1 CMP0"; \
		printf "+ PHASE"; \
		split("ENL TRK TOP PRE CONV", group, " "); \
		for (g = 1; g <= 5; g++) for (i = 4; i >= 0; i--) printf " %s%d", group[g], i; \
		print ""; \
		split("DNP DNN", group, " "); \
		for (g = 1; g <= 2; g++) { \
			printf "+"; \
			for (c = 4; c >= 0; c--) for (b = 3; b >= 0; b--) printf " %s%d_%d", group[g], c, b; \
			print ""; \
		} \
		print "+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD VSS"; \
	} \
	/^X/ { \
		line = $$1; \
		for (i = 2; i < NF; i++) { \
			net = $$i; \
			if (net ~ /^[A-Z_]+\.[0-9]+$$/) { \
				split(net, part, "."); \
				if (part[1] == "DNP" || part[1] == "DNN") \
					net = part[1] int(part[2] / 4) "_" (part[2] % 4); \
				else \
					net = part[1] part[2]; \
			} else { \
				gsub(/\./, "_", net); \
				if (net ~ /^[_0-9]/) net = "n" net; \
			} \
			line = line " " net; \
		} \
		print line " VDD VSS " $$NF; \
	} \
	END { print ".ends" }' $(FLOW_WORK)/nesta_logic_raw.spice > $@

# the bench runs under Icarus and under Verilator, which the co-simulation uses
test-logic:
	mkdir -p $(BUILD)/tests
	iverilog -g2012 -o $(BUILD)/tests/reset.vvp $(LOGIC_RTL) tests/logic/nesta_reset_tb.sv
	vvp -n $(BUILD)/tests/reset.vvp > $(BUILD)/tests/reset.log; status=$$?; \
		cat $(BUILD)/tests/reset.log; exit $$status
	iverilog -g2012 -o $(BUILD)/tests/bench.vvp $(LOGIC_RTL) tests/logic/nesta_logic_tb.sv
	vvp -n $(BUILD)/tests/bench.vvp > $(BUILD)/tests/bench.log; status=$$?; \
		cat $(BUILD)/tests/bench.log; exit $$status
	rm -rf $(BUILD)/tests/verilator
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --x-assign 0 --x-initial 0 \
		--top-module nesta_logic_tb -Mdir $(BUILD)/tests/verilator -j 2 \
		$(LOGIC_RTL) tests/logic/nesta_logic_tb.sv > $(BUILD)/tests/verilator.log 2>&1 \
		|| { cat $(BUILD)/tests/verilator.log; exit 1; }
	$(BUILD)/tests/verilator/Vnesta_logic_tb > $(BUILD)/tests/bench_verilator.log; status=$$?; \
		grep -v '^- ' $(BUILD)/tests/bench_verilator.log; exit $$status
	grep -q '^unknown_outputs = 0$$' $(BUILD)/tests/reset.log
	grep -q '^failures = 0$$' $(BUILD)/tests/bench.log
	grep -q '^failures = 0$$' $(BUILD)/tests/bench_verilator.log

# figures of the two logic benches for the sign-off; a bench that does not run prints nothing
logic-figures:
	mkdir -p $(BUILD)/figures
	iverilog -g2012 -o $(BUILD)/figures/reset.vvp $(LOGIC_RTL) tests/logic/nesta_reset_tb.sv
	iverilog -g2012 -o $(BUILD)/figures/bench.vvp $(LOGIC_RTL) tests/logic/nesta_logic_tb.sv
	vvp -n $(BUILD)/figures/reset.vvp > $(BUILD)/figures/reset.log
	vvp -n $(BUILD)/figures/bench.vvp > $(BUILD)/figures/bench.log
	grep '^unknown_outputs = [0-9]*$$' $(BUILD)/figures/reset.log
	grep '^failures = [0-9]*$$' $(BUILD)/figures/bench.log
	grep '^checks = [0-9]*$$' $(BUILD)/figures/bench.log

# drawn cells, each from its own Magic script
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(LAYOUTS)

# magic exits with 0 after an error in its script, so only a fresh GDS counts
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	test -f $@ || { cat build/layout/$*.log; exit 1; }

# pictures of the drawn cells for the datasheet
layout-png: doc/nesta_carray.png doc/nesta_sampler.png

doc/%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# the real-number model, which scripts/model.tcl runs with vvp
$(MODEL): model/nesta_model.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $<

test-scripts:
	tclsh tests/run.tcl

test: test-scripts test-logic

# the main job: a 128-word ramp through the whole converter at the typical corner, and its words
convert: all
	signoff sim signoff/nesta.toml ramp --corner tt --at spare=0 --out build/convert
	tclsh scripts/words.tcl build/convert/spec/ramp/tt_spare_*/ramp.txt

# each block's short benches at the crossings of process, supply, temperature and passives that the
# locked corners leave out; results go to build/crossed/spec/table.md
CROSSINGS := ss_cold_high,ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs,sf_cold,fs_cold

crossed: all
	signoff sim tests/cases/crossed.toml settle rampdrv offset cmpstress skew rating --corner $(CROSSINGS) \
		--samples 2 -j $$(nproc) --out build/crossed

# the star's share of the sampled charge at the three corners, against the plan's budget
star: all
	signoff sim tests/cases/star.toml star --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/star

# the whole converter on a -0.5 dBFS sine at 61/128 of the sample rate, two mismatch samples at ff_hot
sine: all
	signoff sim tests/cases/sine.toml sine --corner ff_hot --samples 2 -j 2 --out build/sine

# code-density linearity of the model on the parameters that the model bench extracts at each
# corner (two mismatch samples, the fewest that signoff draws); tables and figures in build/linearity.
# FROM=build/signoff/nesta takes the parameters of samples 1 and 2 of a sign-off run's model bench,
# the same runs, instead of simulating them again.
linearity: $(BUILD)/nesta_cosim.so $(LAYOUTS) $(MODEL)
	rm -rf build/linearity
ifeq ($(FROM),)
	signoff sim signoff/nesta.toml model --corner tt,ss_cold,ff_hot --samples 2 -j 6 --out build/linearity
else
	for run in $(FROM)/spec/model/*_sample_[12]; do \
		mkdir -p build/linearity/spec/model/$$(basename $$run) && \
		cp $$run/model.params build/linearity/spec/model/$$(basename $$run)/ || exit 1; \
	done
endif
	test -n "$$(ls build/linearity/spec/model)"
	for run in build/linearity/spec/model/*/; do \
		tclsh scripts/linearity.tcl $$run/model.params $$run/linearity.txt > $$run/linearity.log || exit 1; \
		echo "$$run"; cat $$run/linearity.log; \
	done

# the model bench once at tt without mismatch, with one search round after the ramps' brackets and
# without the fixed-level conversions, its thresholds against the comparator's symmetry
model-check: $(BUILD)/nesta_cosim.so $(LAYOUTS) $(MODEL)
	rm -rf build/model-check
	signoff sim signoff/nesta.toml model --corner tt --samples 0 --at rounds=1 --at fixed=0 --out build/model-check \
		> build/model-check.log 2>&1
	tclsh scripts/model_check.tcl build/model-check/spec/model/tt_*/command.log

# the datasheet's plots in doc/ from a sign-off output folder: build/signoff/nesta after signoff run,
# or the --out folder of signoff sim; LINEARITY names the tables of the linearity record
plots:
	@test -n "$(DIR)" || { echo "usage: make plots DIR=folder [ONLY=plot] [LINEARITY=tables]" >&2; exit 1; }
	tclsh scripts/plots.tcl $(DIR) -out doc $(if $(ONLY),-only $(ONLY)) $(foreach table,$(LINEARITY),-linearity $(table))

clean:
	rm -rf $(BUILD) $(FLOW_WORK) build/model
