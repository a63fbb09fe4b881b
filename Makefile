SHELL := /bin/bash
PYTHON ?= python3
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := signoff/rovelle.limits.toml

.PHONY: all benches deps gmid rtl synth test signoff check channel clean

all: gmid rtl synth benches

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# GM/ID TABLES
gmid: build/gmid/.done

build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py sweep --jobs 2
	touch $@

# CLOCK LOGIC
rtl: build/clkgen/rovelle_clkgen.vvp

build/clkgen/rovelle_clkgen.vvp: rtl/rovelle_clkgen.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

synth: build/clkgen/rovelle_clkgen_cells.sp

build/clkgen/rovelle_clkgen.json: rtl/rovelle_clkgen.sv
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l build/clkgen/synth.log \
	  -p 'read_verilog -sv $<' \
	  -p 'synth -top rovelle_clkgen -flatten' \
	  -p 'dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*' \
	  -p 'abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *probe*' \
	  -p 'opt_clean -purge' \
	  -p 'hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO' \
	  -p 'stat -liberty $(LIBERTY)' \
	  -p 'write_json $@'

build/clkgen/rovelle_clkgen_cells.sp: build/clkgen/rovelle_clkgen.json tools/cells2spice.py
	$(PYTHON) tools/cells2spice.py $< --top rovelle_clkgen --kit-spice $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
	  --ports clk,rst_n,band,ph1,ph2,ph1e,ph2e --out $@

# BENCH VIEWS
benches: build/benches/rovelle_bias_broken_core_gate.sp

build/benches/rovelle_bias_broken_core_gate.sp: design/rovelle_bias.sp tools/break_loop.py
	$(PYTHON) tools/break_loop.py $< rovelle_bias core_gate --drivers xamp_a,xload1,xload2,xload3,xload4 --out $@

# CHECKS
# pytest exits 5 when it collects nothing, which must not pass
test: deps all
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -eo pipefail; for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	done

check: test signoff

channel: deps rtl
	signoff sim signoff/rovelle.toml channel --corner tt

# DATASHEET PLOTS
.PHONY: plots
plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
