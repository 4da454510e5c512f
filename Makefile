SHELL := bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sirta_ctrl.sv

.PHONY: all rtl rtl-reset rtl-timing design test pytest signoff clean

all: rtl
	signoff sim signoff/sirta.toml conv --corner tt | tee build/conv_tt.log
	@grep -E "\b(mu|p_mw)=" build/conv_tt.log >/dev/null || { echo "conv printed no mu or p_mw"; exit 1; }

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

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config | tee $$log; \
	  tail -n 1 $$log | grep -Eq "^SIGNOFF (PASS|OPEN)" || status=1; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

test: rtl rtl-timing pytest signoff

# design benches of the blocks, at tt
design:
	for bench in int1_step int2_step comp_check; do signoff sim benches/design.toml $$bench --corner tt; done

clean:
	rm -rf build
