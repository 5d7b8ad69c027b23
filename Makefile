#------------------------------------------------------------------------------
# Makefile  build, simulation and checks of the Logram macro
#------------------------------------------------------------------------------

PDK_ROOT        ?= /opt/pdk
STDCELL         := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON          ?= python3
KLAYOUT_PYTHON  ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG          := signoff/logram.toml
SEQUENCER_DIR   := build/sequencer
SEQUENCER_PORTS := clk rst_n mode op1 op0 pre_n sa_pre_n wl_en rwl_en we cmp sense ld_cmp ld_rd ready
FLOW_DIR        := build/flow
FLOW_RESULTS    := $(FLOW_DIR)/results/ihp-sg13g2/sequencer/base
BENCH           ?= macro
CORNER          ?= typ

.PHONY: all build sequencer flow netlists benches sizing layout pictures plots split noise test sim check results crossings clean

all: build

build: sequencer flow netlists benches sizing layout

#------------------------------------------------------------------------------
# Sequencer
#------------------------------------------------------------------------------

sequencer: $(SEQUENCER_DIR)/sequencer.sp

$(SEQUENCER_DIR)/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl signoff/logram.toml
	mkdir -p $(SEQUENCER_DIR)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_DIR)/synth.log -c scripts/synth_sequencer.tcl

$(SEQUENCER_DIR)/sequencer.sp: $(SEQUENCER_DIR)/sequencer.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< --top sequencer \
	  --library $(STDCELL)/spice/sg13g2_stdcell.spice \
	  --ports $(SEQUENCER_PORTS) -o $@

# The routed netlist of the stock OpenROAD flow, with its wire capacitance,
# feeds the low-power and standby benches. The stock flow does not notice a
# changed configuration, so every run starts from an empty folder.
flow: $(FLOW_DIR)/sequencer_routed.sp $(FLOW_DIR)/sequencer_routed.v

$(FLOW_RESULTS)/6_final.spef: rtl/sequencer.sv $(wildcard flow/*) scripts/flow.sh signoff/logram.toml
	rm -rf $(FLOW_DIR)
	bash scripts/flow.sh

# routed gates without fill, for the Icarus reset test
$(FLOW_DIR)/sequencer_routed.v: $(FLOW_RESULTS)/6_final.spef
	cp $(FLOW_RESULTS)/6_final.v $@

$(FLOW_DIR)/sequencer_routed.sp: $(FLOW_RESULTS)/6_final.spef scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $(FLOW_RESULTS)/6_final.v --top sequencer \
	  --spef $< --library $(STDCELL)/spice/sg13g2_stdcell.spice \
	  --ports $(SEQUENCER_PORTS) -o $@

#------------------------------------------------------------------------------
# Generated netlists and benches (committed; rebuilt here to catch drift)
#------------------------------------------------------------------------------

netlists:
	$(PYTHON) scripts/gen_netlists.py
	git diff --exit-code -- circuits/row_decoder.sp circuits/logram.sp

benches:
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/gen_decoder_bench.py
	git diff --exit-code -- benches/macro.sp benches/lp_current.sp benches/standby.sp benches/decoder.sp

sizing:
	$(PYTHON) sizing/tables.py
	$(PYTHON) sizing/choose.py

#------------------------------------------------------------------------------
# Drawn core: GDS of the column and timing column, then the own rule checks
#------------------------------------------------------------------------------

LAYOUT_GDS := build/gds/column.gds build/gds/timing.gds

layout:
	$(PYTHON) layout/core.py
	$(KLAYOUT_PYTHON) scripts/check_rules.py $(LAYOUT_GDS) build/gds/tile.gds

# Pictures for the datasheet, committed under doc/
pictures: layout
	$(KLAYOUT_PYTHON) layout/picture.py $(LAYOUT_GDS) --out doc

# Plots for the datasheet, redrawn from a sign-off run folder and committed
RUN  ?= build/signoff/logram
NAME ?= run in $(RUN)

# The charge plot is read from the split below.
plots:
	$(PYTHON) scripts/plots.py --run $(RUN) --name "$(NAME)" --split $(SPLIT_DIR)/charge_split.csv

# Charge of one low-power operation by part, outside CI. SPLIT_RUN is the
# lp_current bench's folder at typ in a sign-off or signoff sim run.
SPLIT_RUN ?= $(RUN)/spec/lp_current/typ
SPLIT_DIR := build/split

split:
	$(PYTHON) scripts/charge_split.py $(SPLIT_RUN) --out $(SPLIT_DIR)

# Sense amplifier noise at typ, outside CI. No KLU: it breaks .noise.
NOISE_DIR := build/noise

noise:
	mkdir -p $(NOISE_DIR)
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; \
	  echo 'setcs sourcepath = ( $$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models )'; \
	  for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done; \
	} > $(NOISE_DIR)/.spiceinit
	cd benches && SPICE_USERINIT_DIR=../$(NOISE_DIR) ngspice -b noise.sp > ../$(NOISE_DIR)/noise.txt 2>&1
	grep -E '^[a-z0-9_]+ = ' $(NOISE_DIR)/noise.txt
	grep -q '^noise_uv = [0-9]' $(NOISE_DIR)/noise.txt

#------------------------------------------------------------------------------
# Tests, one bench, and the whole sign-off
#------------------------------------------------------------------------------

test: sequencer flow
	$(PYTHON) -m pytest -q tests
	bash tests/sequencer_reset.sh | tee build/reset_rtl.txt
	bash tests/sequencer_reset.sh $(FLOW_DIR)/sequencer_routed.v | tee build/reset_gates.txt
	grep -q '^unknown_outputs = 0$$' build/reset_rtl.txt
	grep -q '^edge_failures = 0$$' build/reset_rtl.txt
	grep -q '^unknown_outputs = 0$$' build/reset_gates.txt
	grep -q '^edge_failures = 0$$' build/reset_gates.txt

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every configuration in signoff/ is run whole. The open items are printed
# whatever the verdicts, and the first failing status is kept.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: build test
	@status=0; \
	  for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    signoff run $$config; code=$$?; \
	    [ $$status -ne 0 ] || status=$$code; \
	  done; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

results:
	$(PYTHON) scripts/results_table.py

# Block benches at the range's crossings, outside CI; writes doc/crossings.rst
crossings: build
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
