SHELL := /bin/bash
PYTHON ?= python3
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all benches deps gmid rtl synth test signoff check channel clean

all: gmid rtl synth benches layout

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

build/clkgen/rovelle_clkgen_cells.sp: build/clkgen/rovelle_clkgen.json tools/cells2spice.py tools/wire_loads.py
	$(PYTHON) tools/cells2spice.py $< --top rovelle_clkgen --kit-spice $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
	  --ports clk,rst_n,pd,band,ph1,ph2,ph1e,ph2e --out $@

# CLOCK LOGIC THROUGH THE STOCK FLOW
# Outside CI's build: the flow bench runs the same script under signoff.
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# BENCH VIEWS
benches: build/benches/rovelle_bias_broken_core_gate.sp

# The bandgap loop is cut from the bias's merged extraction, so the stability bench sees the drawn bias. Its devices
# have no names of their own there: the drivers of core_gate are the amplifier's output pair, gated by core_a
# and amp_mirror.
build/benches/rovelle_bias_broken_core_gate.sp: build/extracted/rovelle_bias.merged.spice tools/break_loop.py
	$(PYTHON) tools/break_loop.py $< rovelle_bias core_gate --gates core_a,amp_mirror --out $@

# CHECKS
# pytest exits 5 when it collects nothing, which must not pass
test: deps all
	$(PYTHON) -m pytest -q tests

# The channel's configuration starts first, on every core but one, so that its 150 Hz channel run keeps a core of
# its own; the drawn leaves' configurations run one after another on the last core beside it. Each log is
# printed whole once every run has ended, with the run's wall time at its end.
CORES := $(shell nproc)
MAIN_CORES := $(shell echo $$(( $(CORES) > 2 ? $(CORES) - 1 : 2 )))
LEAF_CONFIGS := $(filter-out signoff/rovelle.toml,$(SIGNOFF_CONFIGS))
define run_config
start=$$(date +%s); signoff run -j $(2) $(1) > build/signoff-$$(basename $(1) .toml).log 2>&1; \
echo $$? > build/signoff-$$(basename $(1) .toml).status; \
echo "$$(basename $(1) .toml) took $$(( $$(date +%s) - start )) s" >> build/signoff-$$(basename $(1) .toml).log
endef

signoff: all
	@( $(call run_config,signoff/rovelle.toml,$(MAIN_CORES)) ) & \
	( $(foreach config,$(LEAF_CONFIGS),$(call run_config,$(config),1);) ) & \
	wait; \
	failed=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff-$$name.log; \
	  [ "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed" >&2; failed=1; }; \
	done; exit $$failed

check: test signoff

# CHANNEL AT THE TYPICAL CORNER
# channel_sim is the channel deck under a bench entry that no row uses, so these runs print their figures and
# judge no row.
channel: deps rtl layout
	signoff sim sim/rovelle_sim.toml channel_sim --corner tt -j 2 --at band_hz=1000 --at range_db=40,52 \
	  --at tone_hz=500 --out build/channel

.PHONY: channel-eeg
channel-eeg: deps rtl layout
	signoff sim sim/rovelle_sim.toml channel_sim --corner tt --at band_hz=150 --at range_db=52 --at tone_hz=100 \
	  --out build/channel-eeg

# LAYOUT
# Every drawn leaf: its GDS from its gdstk script, and Magic's extraction with the parallel fingers merged.
DRAWN := ia_core ota gain_div trim_dac bias biquad_sc phase_buf
.PHONY: layout layout-image
layout: $(foreach leaf,$(DRAWN),build/gds/rovelle_$(leaf).gds build/extracted/rovelle_$(leaf).merged.spice)

build/extracted/rovelle_%.merged.spice: build/gds/rovelle_%.gds design/rovelle_%.sp tools/merge_fingers.py
	signoff extract signoff/rovelle_$*.toml rovelle_$*
	$(PYTHON) tools/merge_fingers.py build/extracted/rovelle_$*.spice --out $@

build/gds/rovelle_%.gds: layout/rovelle_%.py layout/devices.py
	$(PYTHON) layout/rovelle_$*.py --out $@

layout-image: $(foreach leaf,$(DRAWN),doc/img/$(leaf)_layout.png)

doc/img/%_layout.png: build/gds/rovelle_%.gds layout/rovelle_%.py
	$(PYTHON) layout/rovelle_$*.py --plot $< --out $@

# DATASHEET PLOTS
.PHONY: plots
plots: deps layout
	signoff sim signoff/rovelle.toml ia_ac noise biquad startup --corner tt --at temp=27 --at plot_data=1 -j 2 \
	  --out build/plots
	$(PYTHON) tools/plots.py build/plots

# MODEL PLOTS
# Channel gain against frequency and the trim transfer, from the model and channel benches at tt of a sign-off
# run (by default the last one here).
MODEL_RUN ?= build/signoff/rovelle
MODEL_LABEL ?= signoff run of signoff/rovelle.toml, drawn amplifier leaves extracted
.PHONY: model-plots
model-plots: deps rtl
	$(PYTHON) model/datasheet_plots.py $(MODEL_RUN) --label "$(MODEL_LABEL)"

# LONG RECORDS ON THE MODEL
# Seconds of ECG, noise and a slow ramp in each band and range, on the parameters that the model bench finds at
# tt. Writes doc/records.md and its plots.
.PHONY: records
records: deps rtl layout
	signoff sim signoff/rovelle.toml model --corner tt --out build/records/model
	$(PYTHON) model/records.py --params build/records/model/spec/model/tt/channel.params --out build/records \
	  --doc doc/records.md

# MONTE CARLO
# 100 fixed-seed mismatch samples at tt, each trimmed first, with every drawn leaf extracted. Outside CI: the
# record is doc/montecarlo.md and its histogram.
MC_SAMPLES ?= 100
MC_OUT ?= build/montecarlo
.PHONY: montecarlo
montecarlo: deps layout
	set -o pipefail; signoff sim sim/rovelle_sim.toml montecarlo --corner tt --samples $(MC_SAMPLES) -j $(CORES) --out $(MC_OUT) \
	  | tee $(MC_OUT).log
	$(PYTHON) tools/montecarlo.py $(MC_OUT) --doc doc/montecarlo.md --plot doc/img/montecarlo_gain.png \
	  --source "\`make montecarlo\` at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design layout benches tools sim || echo ' with uncommitted changes')"

# CROSSINGS
# Two runs at a time on two cores each. Outside CI: the record is doc/crossings.md.
CROSSINGS_OUT ?= build/crossings
.PHONY: crossings
crossings: deps rtl synth benches layout
	$(PYTHON) tools/crossings.py --config crossings/rovelle_crossings.toml --out $(CROSSINGS_OUT) \
	  --doc doc/crossings.md --parallel 2 \
	  --source "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design layout benches tools signoff crossings || echo ' with uncommitted changes')"

clean:
	rm -rf build
