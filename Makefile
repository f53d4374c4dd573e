# wessar build and check targets

RTL_SOURCES := rtl/phase_gen.sv rtl/sar_reg.sv rtl/out_reg.sv rtl/wessar_logic.sv
COSIM_TOP   := rtl/wessar_cosim.v
LOGIC_DIR   := build/logic
LOGIC_LIB   := $(LOGIC_DIR)/wessar_cosim.so
PYTHON      ?= python3

MODEL_SOURCES := model/model_pkg.sv $(RTL_SOURCES) model/sampler.sv model/cdac.sv model/comparator.sv \
                 model/ovmux.sv model/wessar_model.sv
MODEL_DIR     := build/model
MODEL_BIN     := $(MODEL_DIR)/Vtb_model
MODEL_LOGIC   := $(MODEL_DIR)/Vtb_logic_model
VERILATE      := verilator --binary --timing --no-sched-zero-delay -fno-localize --timescale 1ns/1ps -j 2

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CDAC_GDS     := build/layout/cdac.gds

.PHONY: cost test typical corners mismatch crossed overlap signoff logic-lib logic-smoke logic-check logic-lint model-lib model-logic-lib model-logic test-measure layout extract flow model logic datasheet

SIGNOFF_CONFIG := signoff/wessar.toml

# Build everything, test it, and sign it off
test: logic-lib logic-smoke logic-check logic-lint test-measure signoff

# Sign off every configuration, then list what is still open
signoff: logic-lib layout model-lib model-logic-lib
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Convert the sine at the typical corner and plot it
typical: logic-lib layout
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt
	$(PYTHON) benches/plot_typical.py build/signoff/wessar.sim.convert/spec/convert/tt/run.log doc/typical.png

# Draw the cdac and take its picture
layout: $(CDAC_GDS) doc/cdac_layout.png

$(CDAC_GDS): layout/cdac.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/cdac.py

doc/cdac_layout.png: $(CDAC_GDS) layout/picture.py
	klayout -zz -rd gds=$(CDAC_GDS) -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -rd png=$@ -r layout/picture.py

# Convert the DC staircase at the typical corner on the extracted cdac
extract: logic-lib layout
	signoff sim $(SIGNOFF_CONFIG) staircase --corner tt

# Run the transistor rows at every corner, without mismatch
corners: logic-lib layout
	signoff sim $(SIGNOFF_CONFIG) convert staircase startup settle comp_delay comp_hysteresis overlap_settle overlap_fallback \
	    --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/corners

# Run the offset rows with their mismatch samples
mismatch:
	signoff sim $(SIGNOFF_CONFIG) comp_offset --corner tt,ss_cold,ff_hot --out build/signoff/mismatch

# Run each block's shortest bench once at the crossed corners, each at its own temperature
CROSSED := ss_cold_hv:-40 ff_hot_lv:85 ss_passive_bcs:-40 ff_passive_wcs:85
crossed: layout
	@for pair in $(CROSSED); do \
	    corner=$${pair%%:*}; temp=$${pair##*:}; \
	    echo "crossed corner $$corner at $$temp C"; \
	    signoff sim tests/cases/crossed.toml settle comp_delay comp_hysteresis overlap_settle \
	        --corner $$corner --at temp=$$temp --out build/signoff/crossed_$$corner || exit 1; \
	done

# Convert DC levels either side of the overlapped thresholds at both extremes
overlap: logic-lib layout
	signoff sim $(SIGNOFF_CONFIG) overlap_thresholds --corner ss_cold --out build/signoff/overlap_ss_cold
	signoff sim $(SIGNOFF_CONFIG) overlap_thresholds --corner ff_hot --out build/signoff/overlap_ff_hot

# Run the model at every corner with its mismatch samples
model: logic-lib layout model-lib
	signoff sim $(SIGNOFF_CONFIG) model --corner tt,ss_cold,ff_hot --out build/signoff/model

# Run the logic testbench around the model and the reset test
logic: model-logic-lib
	signoff sim $(SIGNOFF_CONFIG) logic --corner tt --out build/signoff/logic

# Run the tests with a record of every simulation's CPU time, and tabulate it
# The record is taken from /proc while the tests run, so it needs no change to them.
cost:
	@mkdir -p build
	$(PYTHON) benches/cpu_time.py watch build/cpu_time.csv --under $$$$ & watcher=$$!; \
	start=$$(date +%s); $(MAKE) test; status=$$?; \
	echo "make test took $$(( $$(date +%s) - start )) s of wall time"; \
	kill -TERM $$watcher; wait $$watcher; \
	$(PYTHON) benches/cpu_time.py rst build/cpu_time.csv doc/verification_cost.rst \
	    --run "make test of $$(git rev-parse --short HEAD) on $$(date -u +%Y-%m-%d), $$(nproc) cores"; \
	exit $$status

# Write the datasheet's tables and plots from the last sign-off run
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff

# Build the d_cosim library
# vlnggen names the library after its first .v argument and leaves its objects
# in the working directory, so it runs inside build/logic. It also returns zero
# on a failed build, so the library is removed first and checked afterwards.
logic-lib: $(LOGIC_LIB)

$(LOGIC_LIB): $(COSIM_TOP) $(RTL_SOURCES)
	@echo "building $@"
	rm -rf $(LOGIC_DIR)
	mkdir -p $(LOGIC_DIR)
	cd $(LOGIC_DIR) && ngspice vlnggen $(addprefix ../../,$(COSIM_TOP) $(RTL_SOURCES)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(LOGIC_DIR)/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }
	@# Check the port order that the A-device brackets rely on
	@test "$$(grep -o "VL_DATA([0-9]*,[a-z_]*,[0-9]*,[0-9]*)" $(LOGIC_DIR)/wessar_cosim_obj_dir/inputs.h | tr "\n" " ")" \
	    = "VL_DATA(16,din,13,0) " || { rm -f $@; echo "unexpected input ports"; exit 1; }
	@test "$$(grep -o "VL_DATA([0-9]*,[a-z_]*,[0-9]*,[0-9]*)" $(LOGIC_DIR)/wessar_cosim_obj_dir/outputs.h | tr "\n" " ")" \
	    = "VL_DATA(,dout_high,17,0) VL_DATA(,dout_low,17,0) " || { rm -f $@; echo "unexpected output ports"; exit 1; }
	@echo "built $@"

# Load the library in ngspice and run a few conversions
logic-smoke: $(LOGIC_LIB)
	@echo "running tests/cases/cosim_smoke.sp"
	ngspice -b tests/cases/cosim_smoke.sp > $(LOGIC_DIR)/cosim_smoke.log 2>&1 \
	    || { cat $(LOGIC_DIR)/cosim_smoke.log; exit 1; }
	@grep -E "^(cut sample|frame |dvalid rises|arm3 rises|sel0 falls|cen held|[0-9]+ of 13)" $(LOGIC_DIR)/cosim_smoke.log || true
	@grep -q "^cosim smoke passed" $(LOGIC_DIR)/cosim_smoke.log || { echo "cosim smoke failed"; exit 1; }
	@echo "cosim smoke passed"

# Run the self-checking logic testbench in Icarus
logic-check: $(RTL_SOURCES) rtl/tb_logic.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/tb_logic.vvp -s tb_logic rtl/tb_logic.sv $(RTL_SOURCES)
	vvp -n $(LOGIC_DIR)/tb_logic.vvp

# Lint and synthesise the logic
logic-lint: $(COSIM_TOP) $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module wessar_cosim $(COSIM_TOP) $(RTL_SOURCES)
	mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/synth.log -p "read_slang $(RTL_SOURCES); synth -top wessar_logic; check -assert; stat"
	@echo "logic lint and synthesis passed"

# Run the logic through the stock flow and time it
flow:
	$(PYTHON) flow/run.py

# Build the channel model
# Verilator 5.046 moves the noise generators' state into the process that
# draws from it and so restarts the stream at every draw, which -fno-localize
# prevents. The binary is copied out only after a clean build.
model-lib: $(MODEL_BIN)

model-logic-lib: $(MODEL_LOGIC)

$(MODEL_DIR)/V%: model/%.sv $(MODEL_SOURCES) Makefile
	@echo "building $@"
	rm -rf $(MODEL_DIR)/$*.obj $@
	mkdir -p $(MODEL_DIR)
	$(VERILATE) --top-module $* -Mdir $(MODEL_DIR)/$*.obj $(MODEL_SOURCES) $< > $(MODEL_DIR)/$*.log 2>&1 \
	    || { cat $(MODEL_DIR)/$*.log; exit 1; }
	cp $(MODEL_DIR)/$*.obj/V$* $@
	@echo "built $@"

# Run the logic testbench around the model
model-logic: $(MODEL_LOGIC)
	$(PYTHON) model/logic_bench.py > $(MODEL_DIR)/logic_bench.log 2>&1 || { cat $(MODEL_DIR)/logic_bench.log; exit 1; }
	@grep -E "^(phase|reset|over|D[0-9]|checks|unresolved|failures)" $(MODEL_DIR)/logic_bench.log
	@grep -q "^failures = 0$$" $(MODEL_DIR)/logic_bench.log || { echo "logic testbench around the model failed"; exit 1; }

# Test the measurement code
test-measure: model-lib
	$(PYTHON) -m pytest -q tests/test_measure.py tests/test_staircase.py tests/test_cdac_dnl.py tests/test_overlap_post.py \
	    tests/test_overlap_thresholds.py tests/test_overlap_fallback.py tests/test_flow.py tests/test_model.py \
	    tests/test_block_params.py tests/test_logic.py tests/test_datasheet.py tests/test_cpu_time.py \
	    tests/test_startup.py tests/test_residues.py
