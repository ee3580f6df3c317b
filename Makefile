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

lane: all
	signoff sim signoff/slice.toml lane6 --corner tt

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# logic: Verilator lint of every module, then the top read into Yosys
RTL := $(sort $(wildcard rtl/*.sv))
RTL_MODULES := $(basename $(notdir $(RTL)))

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

# every code of the delay line at each corner, two corners at a time; results in build/sweep/
SWEEP_CORNERS := tt ss ff

.PHONY: sweep $(addprefix sweep-,$(SWEEP_CORNERS))

sweep: all
	$(MAKE) -j2 $(addprefix sweep-,$(SWEEP_CORNERS))

$(addprefix sweep-,$(SWEEP_CORNERS)): sweep-%:
	mkdir -p build/sweep
	$(PYTHON) benches/delay_line.py --all $* > build/sweep/delay_line_$*.log 2>&1 || (tail -5 build/sweep/delay_line_$*.log; exit 1)
	tail -20 build/sweep/delay_line_$*.log

# pd_window and dll_master: mismatch seeds of the detector, and the master's reading around its lock code
PD_SEEDS ?= 6

.PHONY: pd-mismatch dll-master-check

pd-mismatch: all
	$(PYTHON) benches/pd_window.py --mismatch ff $(PD_SEEDS)

dll-master-check: all
	$(PYTHON) benches/dll_master.py tt

# slave: the DLL from reset at each corner, the replica 6 ps longer and shorter, 100 seeds from the lock
# code, and the bench's own locks at doubled wire loads; results in build/slave_full/
SLAVE_CORNERS := tt ss ff
SLAVE_PARTS := sequence r4 seeds

.PHONY: slave-full slave-wire2 $(foreach part,$(SLAVE_PARTS),$(addprefix slave-$(part)-,$(SLAVE_CORNERS)))

slave-full: all
	$(MAKE) -k $(foreach part,$(SLAVE_PARTS),$(addprefix slave-$(part)-,$(SLAVE_CORNERS)))

$(foreach part,$(SLAVE_PARTS),$(addprefix slave-$(part)-,$(SLAVE_CORNERS))): slave-%:
	mkdir -p build/slave_full
	$(PYTHON) benches/slave.py --full $(lastword $(subst -, ,$*)) --part $(firstword $(subst -, ,$*)) \
		> build/slave_full/$*.log 2>&1 || (tail -20 build/slave_full/$*.log; exit 1)
	tail -20 build/slave_full/$*.log

slave-wire2: all
	mkdir -p build/slave_full
	for corner in $(SLAVE_CORNERS); do \
		$(PYTHON) benches/slave.py --full $$corner --part bench --wire-scale 2 \
			> build/slave_full/wire2-$$corner.log 2>&1 || status=1; \
		tail -20 build/slave_full/wire2-$$corner.log; \
	done; exit $${status:-0}
