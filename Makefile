# wessar build and check targets

RTL_SOURCES := rtl/phase_gen.sv rtl/sar_reg.sv rtl/out_reg.sv rtl/wessar_logic.sv
COSIM_TOP   := rtl/wessar_cosim.v
LOGIC_DIR   := build/logic
LOGIC_LIB   := $(LOGIC_DIR)/wessar_cosim.so
PYTHON      ?= python3

.PHONY: test typical overlap signoff logic-lib logic-smoke logic-check logic-lint test-measure

SIGNOFF_CONFIG := signoff/wessar.toml

# Build everything, test it, and sign it off
test: logic-lib logic-smoke logic-check logic-lint test-measure signoff

# Sign off every configuration, then list what is still open
signoff: logic-lib
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Convert the sine at the typical corner and plot it
typical: logic-lib
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt
	$(PYTHON) benches/plot_typical.py build/signoff/wessar.sim.convert/spec/convert/tt/run.log doc/typical.png

# Convert DC levels either side of the overlapped thresholds at both extremes
overlap: logic-lib
	signoff sim $(SIGNOFF_CONFIG) overlap_thresholds --corner ss_cold --out build/signoff/overlap_ss_cold
	signoff sim $(SIGNOFF_CONFIG) overlap_thresholds --corner ff_hot --out build/signoff/overlap_ff_hot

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

# Test the measurement code
test-measure:
	$(PYTHON) -m pytest -q tests/test_measure.py tests/test_staircase.py tests/test_overlap_thresholds.py tests/test_overlap_fallback.py
