PYTHON ?= python3
LEAVES := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists channel test lane clean

all: build/.packages netlists channel

build/.packages: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

netlists: $(NETLISTS)

channel: build/spice/chan_6mm.sp build/spice/chan_1p5mm.sp

build/spice/chan_6mm.sp build/spice/chan_1p5mm.sp &: scripts/channel.py
	$(PYTHON) scripts/channel.py build/spice

build/xschem/%.spice: cells/%.sch scripts/leaf_netlist.py xschemrc $(wildcard sym/*.sym)
	$(PYTHON) scripts/leaf_netlist.py $< build/xschem

# lane6 at tt, with the bench's stage lines shown from its log while it runs and signoff's summary after
LANE_LOG := build/signoff/slice.sim.lane6/spec/lane6/tt/command.log

lane: all
	$(PYTHON) scripts/follow_stages.py $(LANE_LOG) -- signoff sim signoff/slice.toml lane6 --corner tt

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# logic: Verilator lint of every module, then the top read into Yosys
RTL := $(sort $(wildcard rtl/*.sv))
RTL_MODULES := $(basename $(notdir $(filter-out %_pkg.sv,$(RTL))))

.PHONY: rtl rtl-lint rtl-elaborate

rtl: rtl-lint rtl-elaborate

rtl-lint:
	@for module in $(RTL_MODULES); do \
		echo "verilator --lint-only -Wall $$module"; \
		verilator --lint-only -Wall --top-module $$module $(RTL) || exit 1; \
	done

rtl-elaborate:
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL) --top slice_top; hierarchy -check -top slice_top; proc; check -assert; tee -q -o build/rtl/stat.txt stat"

# every code of the delay line at each corner, two corners at a time, or codes 0 to SWEEP_TOP; results in build/sweep/
SWEEP_CORNERS := tt ss ff
SWEEP_TOP ?= 1023

.PHONY: sweep $(addprefix sweep-,$(SWEEP_CORNERS))

sweep: all
	$(MAKE) -j2 $(addprefix sweep-,$(SWEEP_CORNERS))

$(addprefix sweep-,$(SWEEP_CORNERS)): sweep-%:
	mkdir -p build/sweep
	$(PYTHON) benches/delay_line.py --all $* --top $(SWEEP_TOP) > build/sweep/delay_line_$*.log 2>&1 || (tail -5 build/sweep/delay_line_$*.log; exit 1)
	tail -20 build/sweep/delay_line_$*.log

# the logic bench's line tables, codes 0 to 191 at each corner, two corners at a time, into tests/cases/.
# The first segment pair reads apart from the rest on the falling edge, so the table is extended from the
# pair above it.
LINE_TABLE_TOP := 191

.PHONY: line-tables $(addprefix line-table-,$(SWEEP_CORNERS))

line-tables: all
	$(MAKE) -j2 $(addprefix line-table-,$(SWEEP_CORNERS))

$(addprefix line-table-,$(SWEEP_CORNERS)): line-table-%:
	$(MAKE) sweep-$* SWEEP_TOP=$(LINE_TABLE_TOP)
	$(PYTHON) tb/measured_table.py build/sweep/delay_line_$*.json tests/cases/delay_line_$*_table.json

# every coarse boundary in use at 16 load phases and every half boundary at 8, each corner, two corners at a time;
# results in build/code_change/
CODE_CHANGE_CORNERS := ff tt ss

.PHONY: code-change-all $(addprefix code-change-,$(CODE_CHANGE_CORNERS))

code-change-all: all
	$(MAKE) -j2 $(addprefix code-change-,$(CODE_CHANGE_CORNERS))

$(addprefix code-change-,$(CODE_CHANGE_CORNERS)): code-change-%:
	mkdir -p build/code_change
	$(PYTHON) benches/code_change.py --all $* > build/code_change/code_change_$*.log 2>&1 || (tail -5 build/code_change/code_change_$*.log; exit 1)
	tail -30 build/code_change/code_change_$*.log

# each block's shortest bench at the crossings of the specification's ranges that the locked corners leave
# out: slow models cold, fast models hot at the low supply, and passives swung against the transistors
CROSSED_BENCHES := tx_reset lane15 delay_line model pd_window code_change
CROSSING_slow_cold := --corner ss --at temp=-40
CROSSING_fast_hot_low := --corner ff --at temp=125 --at vdd=0.665
CROSSING_slow_passives_low := --corner ss --at res_scale=0.8 --at cap_scale=0.8
CROSSING_fast_passives_high := --corner ff --at res_scale=1.2 --at cap_scale=1.2
CROSSINGS := slow_cold fast_hot_low slow_passives_low fast_passives_high

.PHONY: crossed $(addprefix crossed-,$(CROSSINGS))

crossed: $(addprefix crossed-,$(CROSSINGS))

$(addprefix crossed-,$(CROSSINGS)): crossed-%: all
	mkdir -p build/crossed
	signoff sim signoff/slice.toml $(CROSSED_BENCHES) -j 1 $(CROSSING_$*) --out build/crossed/$* \
		> build/crossed/$*.log 2>&1 || (tail -20 build/crossed/$*.log; exit 1)
	grep -E "^(row|[a-z_0-9]+ (ss|ff) )" build/crossed/$*.log

# pd_window and dll_master: mismatch seeds of the detector, and the master's reading around its lock code
PD_SEEDS ?= 6

.PHONY: pd-mismatch dll-master-check

pd-mismatch: all
	$(PYTHON) benches/pd_window.py --mismatch ff $(PD_SEEDS)

dll-master-check: all
	$(PYTHON) benches/dll_master.py tt

# layout stand-in on transistors: the lane and the slave with every leaf net's wire load doubled
WIRE2_BENCHES := lane6 slave

.PHONY: wire2

wire2: all
	mkdir -p build
	signoff sim signoff/slice.toml $(WIRE2_BENCHES) -j 2 --at wire_scale=2 --out build/wire2 \
		> build/wire2.log 2>&1 || (tail -20 build/wire2.log; exit 1)
	grep -E "^(row|[a-z_0-9]+ (tt|ss|ff) )" build/wire2.log

# slave: the DLL from reset at each corner, the replica 6 ps longer and shorter, 100 seeds from the lock
# code; results in build/slave_full/
SLAVE_CORNERS := tt ss ff
SLAVE_PARTS := sequence r4 seeds

.PHONY: slave-full slave-seeds $(foreach part,$(SLAVE_PARTS),$(addprefix slave-$(part)-,$(SLAVE_CORNERS)))

slave-full: all
	$(MAKE) -k $(foreach part,$(SLAVE_PARTS),$(addprefix slave-$(part)-,$(SLAVE_CORNERS)))

# the 100 seeds at ss alone, the corner where one seed of the first cut missed; the summary ends with the
# spread of the slave delay over the seeds
slave-seeds: all
	mkdir -p build/slave_full
	$(PYTHON) benches/slave.py --full ss --part seeds > build/slave_full/seeds-ss.log 2>&1 \
		|| (tail -20 build/slave_full/seeds-ss.log; exit 1)
	grep -E '^[a-z_0-9]+ = ' build/slave_full/seeds-ss.log

# where the slave's spread under mismatch comes from at ss: every device of the slave, master and replica
# shifted alone, and pd_window under seeds; results in build/slave_spread/
.PHONY: slave-spread

slave-spread: all
	$(PYTHON) scripts/slave_spread.py ss

$(foreach part,$(SLAVE_PARTS),$(addprefix slave-$(part)-,$(SLAVE_CORNERS))): slave-%:
	mkdir -p build/slave_full
	$(PYTHON) benches/slave.py --full $(lastword $(subst -, ,$*)) --part $(firstword $(subst -, ,$*)) \
		> build/slave_full/$*.log 2>&1 || (tail -20 build/slave_full/$*.log; exit 1)
	tail -20 build/slave_full/$*.log

# datasheet plots: lane6 at ss for its eye and the model's margin scan, lane6 at tt for its eye, and the
# model bench at tt for the scenario whose training is traced; runs in build/plots/
PLOTS_DIR := build/plots

.PHONY: plots plots-ss plots-tt plots-eye-tt

plots: plots-ss plots-tt plots-eye-tt

plots-eye-tt: all
	rm -rf $(PLOTS_DIR)/lane6_tt
	mkdir -p $(PLOTS_DIR)
	signoff sim signoff/slice.toml lane6 --corner tt --out $(PLOTS_DIR)/lane6_tt \
		> $(PLOTS_DIR)/lane6_tt.log 2>&1 || (tail -20 $(PLOTS_DIR)/lane6_tt.log; exit 1)
	$(PYTHON) scripts/plot_eye.py $$(dirname $$(find $(PLOTS_DIR)/lane6_tt -name eye.json)) doc/plots/eye_6mm_tt.png

plots-ss: all
	rm -rf $(PLOTS_DIR)/lane6_ss
	mkdir -p $(PLOTS_DIR)
	signoff sim signoff/slice.toml lane6 --corner ss --out $(PLOTS_DIR)/lane6_ss \
		> $(PLOTS_DIR)/lane6_ss.log 2>&1 || (tail -20 $(PLOTS_DIR)/lane6_ss.log; exit 1)
	$(PYTHON) scripts/plot_eye.py $$(dirname $$(find $(PLOTS_DIR)/lane6_ss -name eye.json)) doc/plots/eye_6mm_ss.png
	$(PYTHON) scripts/plot_margin_scan.py $(PLOTS_DIR)/lane6_ss doc/plots/margin_scan_6mm_ss.png

plots-tt: all
	rm -rf $(PLOTS_DIR)/model_tt $(PLOTS_DIR)/training_tt
	mkdir -p $(PLOTS_DIR)/training_tt
	signoff sim signoff/slice.toml model --corner tt --at wire_scale=1.0 --out $(PLOTS_DIR)/model_tt \
		> $(PLOTS_DIR)/model_tt.log 2>&1 || (tail -20 $(PLOTS_DIR)/model_tt.log; exit 1)
	training=$$(dirname $$(find $(PLOTS_DIR)/model_tt -path '*/training/scenario.json')) && \
	$(PYTHON) tb/run_scenario.py $$training/scenario.json $(PLOTS_DIR)/training_tt/result.json \
		--build $(PLOTS_DIR)/training_tt/build --trace $(PLOTS_DIR)/training_tt/trace.csv && \
	cmp $$training/result.json $(PLOTS_DIR)/training_tt/result.json && \
	$(PYTHON) scripts/plot_training.py $$training/scenario.json $(PLOTS_DIR)/training_tt/trace.csv \
		doc/plots/training_tt.png

# logic through the kit's stock OpenROAD flow on 4 threads (FLOW_THREADS), the lane as a block and then the
# top with 18 lanes, then their figures; results in build/flow/ (about 120 core-minutes, 90 of them in the
# top's detailed routing)
.PHONY: flow flow-pins

flow:
	$(PYTHON) benches/flow.py --run build/flow

# picture of the logic's layout from the run in build/flow/ (LAYOUT_STAGE: 5_1_grt, or 6_final once routed)
LAYOUT_STAGE ?= 6_final

.PHONY: plots-layout

plots-layout:
	$(PYTHON) scripts/plot_layout.py build/flow $(LAYOUT_STAGE) doc/plots/layout_logic.png

# the flow's pin placement alone on slice_top's ports and floorplan, checked against the pin plan
flow-pins:
	mkdir -p build/flow_pins
	yosys -q -p "read_slang $(RTL) --top slice_top; hierarchy -top slice_top; blackbox slice_top; \
		write_verilog -noattr -blackboxes build/flow_pins/ports.v"
	rm -f build/flow_pins/pins.def
	PIN_CHECK_PORTS=$(abspath build/flow_pins/ports.v) PIN_CHECK_DEF=$(abspath build/flow_pins/pins.def) \
		flow/run_flow.sh build/flow_pins run RUN_SCRIPT=$(abspath flow/pin_check.tcl) > build/flow_pins/run.log 2>&1 \
		|| (tail -20 build/flow_pins/run.log; exit 1)
	$(PYTHON) -m measure.pin_plan build/flow_pins/pins.def
