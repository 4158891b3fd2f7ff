PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice

BUILD     := build/logic
RTL       := $(wildcard rtl/*.sv)
LOGIC_RTL := $(filter-out rtl/nesta_cosim.sv,$(RTL))

.PHONY: all clean test test-scripts test-logic logic-figures convert crossed star sine layout layout-png \
	linearity model-check plots

LAYOUTS := build/layout/nesta_carray.gds build/layout/nesta_sampler.gds

MODEL := build/model/nesta_model.vvp

all: $(BUILD)/nesta_cosim.so $(BUILD)/nesta_logic_cells.spice $(LAYOUTS) $(MODEL)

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

# synthesis against the typical liberty
# abc's scratch files and yosys's history go to build, which is all the build may write
$(BUILD)/nesta_logic_net.v: $(LOGIC_RTL)
	mkdir -p $(BUILD)/tmp
	TMPDIR=$(abspath $(BUILD)/tmp) XDG_STATE_HOME=$(abspath $(BUILD)/tmp) yosys -q -l $(BUILD)/synth.log -p " \
		read_liberty -lib $(LIBERTY); \
		read_slang -D NESTA_CELLS --top nesta_logic $(LOGIC_RTL); \
		synth -top nesta_logic -flatten; \
		dfflibmap -liberty $(LIBERTY); \
		opt; \
		abc -liberty $(LIBERTY); \
		opt_clean -purge; \
		rename -hide w:* i:* o:* %d %d; \
		rename -hide c:*; \
		opt_clean -purge; \
		tee -o $(BUILD)/synth_stat.txt stat -liberty $(LIBERTY); \
		write_verilog -noattr $@"

# the kit's cells take VDD VSS last, and ports are named as in the cosim subckt
$(BUILD)/nesta_logic_cells.spice: $(BUILD)/nesta_logic_net.v $(BUILD)/stdcell_pins.v Makefile
	XDG_STATE_HOME=$(abspath $(BUILD)/tmp) yosys -q -p "read_verilog -lib $(BUILD)/stdcell_pins.v; read_verilog $<; \
		hierarchy -top nesta_logic; \
		write_spice -big_endian -pos VDD -neg VSS $(BUILD)/nesta_logic_raw.spice"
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
				if (net ~ /^_/) net = "n" net; \
			} \
			line = line " " net; \
		} \
		print line " VDD VSS " $$NF; \
	} \
	END { print ".ends" }' $(BUILD)/nesta_logic_raw.spice > $@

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
	signoff sim tests/cases/crossed.toml settle rampdrv offset cmpstress skew --corner $(CROSSINGS) \
		--samples 2 -j $$(nproc) --out build/crossed

# the star's share of the sampled charge at the three corners, against the plan's budget
star: all
	signoff sim tests/cases/star.toml star --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/star

# the whole converter on a -0.5 dBFS sine at 61/128 of the sample rate, two mismatch samples at ff_hot
sine: all
	signoff sim tests/cases/sine.toml sine --corner ff_hot --samples 2 -j 2 --out build/sine

# code-density linearity of the model on the parameters that the model bench extracts at each
# corner (two mismatch samples, the fewest that signoff draws); tables and figures in build/linearity
linearity: all
	rm -rf build/linearity
	signoff sim signoff/nesta.toml model --corner tt,ss_cold,ff_hot --samples 2 -j 6 --out build/linearity
	for run in build/linearity/spec/model/*/; do \
		tclsh scripts/linearity.tcl $$run/model.params $$run/linearity.txt > $$run/linearity.log || exit 1; \
		echo "$$run"; cat $$run/linearity.log; \
	done

# the model bench once at tt without mismatch, its thresholds against the comparator's symmetry
model-check: all
	rm -rf build/model-check
	signoff sim signoff/nesta.toml model --corner tt --samples 0 --out build/model-check > build/model-check.log 2>&1
	tclsh scripts/model_check.tcl build/model-check/spec/model/tt/command.log

# the datasheet's plots in doc/ from a sign-off output folder: build/signoff/nesta after signoff run,
# or the --out folder of signoff sim; LINEARITY names the tables of the linearity record
plots:
	@test -n "$(DIR)" || { echo "usage: make plots DIR=folder [ONLY=plot] [LINEARITY=tables]" >&2; exit 1; }
	tclsh scripts/plots.tcl $(DIR) -out doc $(if $(ONLY),-only $(ONLY)) $(foreach table,$(LINEARITY),-linearity $(table))

clean:
	rm -rf $(BUILD) build/model
