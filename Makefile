SHELL := bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sirta_ctrl.sv

.PHONY: all rtl rtl-reset rtl-timing ctrl-tb flow chop-afe design crossed mismatch plots test pytest signoff clean

# the whole modulator at tt on the drawn blocks: bitstream mean over 64 drive cycles and supply power
all: rtl gds
	signoff sim signoff/sirta.toml conv --corner tt | tee build/conv_tt.log
	@for figure in mu p_mw; do \
	  grep -oE "[ ,]$$figure=[^,]+" build/conv_tt.log | tr -d ' ,' | sed 's/=/ = /' | grep . || { echo "conv printed no $$figure"; exit 1; }; \
	done

rtl: build/rtl/sirta_ctrl_cosim.vvp build/rtl/sirta_ctrl_reset_tb.vvp build/rtl/sirta_ctrl_timing_tb.vvp

build/rtl/sirta_ctrl_cosim.vvp: $(RTL) rtl/sirta_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s sirta_ctrl_cosim $^

build/rtl/sirta_ctrl_reset_tb.vvp: $(RTL) rtl/sirta_ctrl_reset_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s sirta_ctrl_reset_tb $^

build/rtl/sirta_ctrl_timing_tb.vvp: $(RTL) rtl/sirta_ctrl_timing_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s sirta_ctrl_timing_tb $^

rtl-reset: build/rtl/sirta_ctrl_reset_tb.vvp
	vvp -n $<

# every reference setting against the timing table, at the pins after retiming
rtl-timing: build/rtl/sirta_ctrl_timing_tb.vvp
	vvp -n $< | tee build/rtl/timing.log
	grep -q "^failures = 0$$" build/rtl/timing.log

# the logic around the real-number model: timing at the pins, inversions, bitstream either side
CTRL_TB := $(RTL) rtl/sirta_ctrl_tb.sv model/sirta_model.sv

build/rtl/sirta_ctrl_tb.vvp: $(CTRL_TB)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s sirta_ctrl_tb $^

build/rtl/sirta_ctrl_tb_short.vvp: $(CTRL_TB)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s sirta_ctrl_tb -P sirta_ctrl_tb.CHOP_CYCLES=64 $^

ctrl-tb: build/rtl/sirta_ctrl_tb.vvp build/rtl/sirta_ctrl_tb_short.vvp
	$(PYTHON) benches/ctrl_tb.py

# the whole modulator at transistor level across drive inversions every 24 drive cycles, outside CI;
# the result is recorded in doc/notes/chop-transistor.rst
build/rtl/sirta_ctrl_cosim_chop.vvp: $(RTL) rtl/sirta_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s sirta_ctrl_cosim -P sirta_ctrl_cosim.CHOP_CYCLES=24 $^

chop-afe: gds build/rtl/sirta_ctrl_cosim_chop.vvp
	signoff sim benches/chop.toml chop_afe --corner tt --out build/chop | tee build/chop_afe.log

# the logic through the stock OpenROAD flow, under build/flow
flow:
	$(PYTHON) flow/run.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	@status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config | tee $$log; \
	  tail -n 1 $$log | grep -Eq "^SIGNOFF (PASS|OPEN)" || status=1; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

# real-number model with its control logic, in Icarus and in Verilator; loops stay rolled in the C++,
# which halves its build time and leaves the simulation as fast
MODEL := $(RTL) model/sirta_model.sv model/sirta_system.sv
.PHONY: model
model: build/model/sirta_system.vvp build/model/verilator/Vsirta_system

build/model/sirta_system.vvp: $(MODEL) model/sirta_system_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s sirta_system_tb $^

build/model/verilator/Vsirta_system: $(MODEL) model/sirta_system_main.cpp
	mkdir -p $(@D)
	verilator --cc --exe --build -j 1 -O3 --unroll-count 1 --Mdir $(@D) -o Vsirta_system --top-module sirta_system -CFLAGS -O2 $^ > build/model/verilator.log

test pytest signoff: model

# the trim's fixed polynomial, fitted to a nominal trim run at tt; model/trim_polynomial.py is committed
.PHONY: trim-fit
trim-fit: gds model
	signoff sim signoff/sirta.toml trim --corner tt --samples 0 --out build/trim_fit
	$(PYTHON) -m model.trim_fit $$(find build/trim_fit -name trim_sweep.csv)

test: rtl rtl-timing pytest signoff

# drawn blocks, and the bridge's own extraction from Magic's; GDS and netlists stay under build/
.PHONY: gds
gds:
	$(PYTHON) layout/core.py
	$(PYTHON) layout/extract.py sirta_bridge sirta_drive sirta_opamp

# design benches of the blocks, at tt
design:
	for bench in int1_step int2_step comp_check retime_check opamp_design; do signoff sim benches/design.toml $$bench --corner tt; done

# each block's shortest bench once at the crossed corners of benches/crossed.toml, outside CI;
# the figures are recorded in doc/notes/crossed-corners.rst
CROSSED_CORNERS := ss_cold_rclow ss_hot ff_hot_lowv ff_hot_rchigh ff_cold sf_cold fs_hot
CROSSED_BENCHES := bias_start opamp_loop ota_loop comp_check bridge_phase retime_check
crossed: gds
	mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim benches/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench.$$corner \
	    > build/crossed/$$bench.$$corner.log 2>&1; \
	  grep -h "^$$bench $$corner" build/crossed/$$bench.$$corner.log || echo "$$bench $$corner: no figures, see build/crossed/$$bench.$$corner.log"; \
	done; done | tee build/crossed/summary.txt

# the front-end phase over the eight mismatch samples at every corner, outside CI;
# the figures are recorded in doc/notes/frontend-mismatch.rst
mismatch: gds
	mkdir -p build
	signoff sim benches/mismatch.toml frontend --corner tt,ss_cold,ff_hot -j 3 --out build/mismatch | tee build/mismatch.log

# datasheet plots; needs matplotlib
plots: gds model
	$(PYTHON) doc/plots/bridge_phase.py
	$(PYTHON) doc/plots/trim_sweeps.py
	$(PYTHON) doc/plots/resolution.py
	$(PYTHON) doc/plots/bridge_layout.py
	$(PYTHON) doc/plots/block_layout.py drive
	$(PYTHON) doc/plots/block_layout.py opamp

clean:
	rm -rf build
