PYTHON ?= .venv/bin/python
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp
CORNERS = tt ss_hot ff_cold

.PHONY: all venv rtl mta-table channel test lane lane-corners blocks signoff plots clean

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

test: venv
	$(PYTHON) -m pytest -q tests

lane: venv
	signoff sim signoff/lovpod.toml lane --corner tt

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

# CROSSED CORNERS
# Each block's shortest testbench at ss cold, ff hot at low supply and the passives against the
# transistors, from a scratch configuration in build/crossed. Not run by CI.
.PHONY: crossed
crossed: venv
	$(PYTHON) benches/crossed.py $(CROSSED)
