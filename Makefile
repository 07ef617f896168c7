PYTHON ?= .venv/bin/python
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp
CORNERS = tt ss_hot ff_cold

.PHONY: all venv rtl mta-table channel test lane lane-corners blocks signoff plots clean flow layout layout-plot

all: rtl channel

venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# generated table must match its generator
mta-table: venv
	mkdir -p build/rtl
	$(PYTHON) -m model.mta --output build/rtl/mta_table.svh
	diff -u rtl/mta_table.svh build/rtl/mta_table.svh

rtl: mta-table
	iverilog -g2012 -o build/rtl/lane_tx.vvp -I rtl -s lane_tx rtl/prbs.sv rtl/mta_enc.sv rtl/tx_gear.sv benches/lane_tx.sv
	iverilog -g2012 -o build/rtl/lane_rx.vvp -I rtl -s lane_rx rtl/prbs.sv rtl/mta_dec.sv benches/lane_rx.sv

channel: venv
	$(PYTHON) -m model.channel --out build/channel

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/rx_slicer_bank.tcl </dev/null

# klayout is in the EDA Python, not in .venv
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py

test: venv
	$(PYTHON) -m pytest -q tests

lane: venv
	signoff sim signoff/lovpod.toml lane --corner tt

# LANE AT SS, 1.71 V, -40 C
# The ramp reaches ss at -40 C, which no locked corner does. The run's figures go to a committed
# record, failures too. Not run by CI.
.PHONY: lane-ss-cold
LANE_SS_COLD = signoff sim signoff/lovpod.toml lane --corner ss_hot --at temp=-40
lane-ss-cold: venv
	mkdir -p build/signoff
	$(LANE_SS_COLD) --out build/signoff/lane_ss_cold > build/signoff/lane_ss_cold.out 2>&1; \
	status=$$?; \
	$(PYTHON) benches/lane.py --record build/signoff/lane_ss_cold runs/lane_ss_cold.csv \
	    "make lane-ss-cold ($(LANE_SS_COLD))" $$status; \
	exit $$status

lane-corners: venv
	for corner in $(CORNERS); do signoff sim signoff/lovpod.toml lane --corner $$corner || exit 1; done

blocks:
	for bench in tx_mux8_tb pad_esd_tb tx_driver_dc tx_driver_tb rx_slicer_tb rx_slicer_bank_tb \
	    rx_vref_dac_dc rx_vref_dac_tb rx_strobe_tb rx_demux_tb; do \
	  signoff sim signoff/lovpod.toml $$bench --corner tt || exit 1; done

signoff: venv
	signoff run signoff/lovpod.toml

plots: venv
	$(PYTHON) -m model.channel --out build/channel --plot doc/plots/channel_loss.png
	$(PYTHON) benches/plot_eye.py build/signoff/lovpod.sim.lane/spec/lane/tt --out doc/plots/read_eye_tt.png \
	    --title "read eye at the slicer input, tt, schematic, 256 symbols"

clean:
	rm -rf build

# MODEL
.PHONY: model model-corners model-plot ramp ramp-plot

model: venv
	signoff sim signoff/lovpod.toml model --corner tt

model-corners: venv
	for corner in $(CORNERS); do \
	  signoff sim signoff/lovpod.toml model --corner $$corner --out build/signoff/model_$$corner || exit 1; done

# MODEL_RUN names the runs in the plot's title
MODEL_RUN ?= make model-corners at commit $(shell git rev-parse --short HEAD), schematic
model-plot: venv
	$(PYTHON) benches/plot_margin.py $(foreach corner,$(CORNERS),build/signoff/model_$(corner)/spec/model/$(corner)/command.log) \
	    --out doc/plots/margin_scan.png --run "$(MODEL_RUN)"

# The model bench with its -40 to 105 C ramp, which the whole CI run leaves out. The run's figures
# go to a committed record, failures too.
RAMP_CORNER ?= tt
RAMP = signoff sim signoff/lovpod.toml model --corner $(RAMP_CORNER) -D ramp=yes
ramp: venv
	mkdir -p build/signoff
	$(RAMP) --out build/signoff/ramp_$(RAMP_CORNER) > build/signoff/ramp_$(RAMP_CORNER).out 2>&1; \
	status=$$?; \
	$(PYTHON) benches/lane.py --record build/signoff/ramp_$(RAMP_CORNER) runs/ramp_$(RAMP_CORNER).csv \
	    "make ramp ($(RAMP))" $$status; \
	exit $$status

# the ramp of the last make ramp
RAMP_RUN ?= make ramp at commit $(shell git rev-parse --short HEAD), $(RAMP_CORNER), schematic block runs
ramp-plot: venv
	$(PYTHON) benches/plot_ramp.py build/signoff/ramp_$(RAMP_CORNER)/spec/model/$(RAMP_CORNER)/ramp/ramp.json \
	    --out doc/plots/ramp_eye_$(RAMP_CORNER).png --run "$(RAMP_RUN)"

# LOGIC
.PHONY: logic logic-params logic-lint logic-trace
logic: venv
	signoff sim signoff/lovpod.toml logic --corner tt

logic-params: venv
	$(PYTHON) benches/logic/dev_params.py

logic-lint:
	verilator --lint-only -Wall -Wno-PINCONNECTEMPTY -Wno-UNUSEDSIGNAL -Irtl --top-module lovpod_ctrl \
	    rtl/lovpod_ctrl.sv rtl/lovpod_regs.sv rtl/sequencer.sv rtl/rx_train.sv rtl/rx_compare.sv rtl/rx_fifo.sv rtl/zq_loop.sv \
	    rtl/tx_gear.sv rtl/mta_dec.sv rtl/mta_enc.sv rtl/prbs.sv

logic-trace: venv
	$(PYTHON) benches/logic/plot_trace.py --out doc/plots/training_trace_tt.png

# FLOW
flow: venv
	signoff sim flow/lovpod_flow.toml flow --corner tt

# ZQ
.PHONY: zq zq-points zq-blocks
ZQ_TEMPS = -40 105

zq: venv
	signoff sim signoff/lovpod.toml zq --corner tt --at temp=-40

zq-points: venv
	for corner in $(CORNERS); do for temp in $(ZQ_TEMPS); do \
	  signoff sim signoff/lovpod.toml zq --corner $$corner --at temp=$$temp || exit 1; done; done

zq-blocks:
	for corner in $(CORNERS); do for bench in zq_replica_dc zq_comp_tb; do \
	  signoff sim signoff/lovpod.toml $$bench --corner $$corner || exit 1; done; done

# VREF DAC AND VREF BENCH
.PHONY: vref-dac vref
vref-dac:
	for bench in rx_vref_dac_dc rx_vref_dac_tb rx_vref_dac_kick rx_vref_dac_aggressor; do \
	  for corner in $(CORNERS); do signoff sim signoff/lovpod.toml $$bench --corner $$corner -j 1 || exit 1; done; done

vref: venv
	signoff sim signoff/lovpod.toml vref --corner tt --samples 3 -j 1

# CROSSED CORNERS
# Each block's shortest testbench at ss cold, ff hot at low supply and the passives against the
# transistors, from a scratch configuration in build/crossed. Not run by CI.
.PHONY: crossed
crossed: venv
	$(PYTHON) benches/crossed.py $(CROSSED)

# BLOCK RECORD
# Every block testbench at the locked corners, then at both temperature ends, into runs/blocks.csv
# (a committed record, failures kept). Not run by CI.
.PHONY: blocks-record
BLOCK_JOBS ?= 4
blocks-record: venv
	$(PYTHON) benches/blocks_record.py --jobs $(BLOCK_JOBS) --record runs/blocks.csv; \
	status=$$?; \
	$(PYTHON) benches/blocks_record.py --jobs $(BLOCK_JOBS) --temps -40 105 --record runs/blocks_temps.csv || status=1; \
	exit $$status

# STROBE START-UP
# rx_strobe's bias from VDD ramps and a dead start at the locked corners. Not run by CI.
.PHONY: strobe-start
strobe-start:
	for corner in $(CORNERS); do signoff sim signoff/lovpod.toml rx_strobe_start --corner $$corner -j 1 || exit 1; done
