PYTHON ?= python3
CONFIG := signoff/column.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := x_ss_cold_high_supply,x_ff_hot_low_supply,x_ss_hot_fast_passives,x_ff_cold_slow_passives
CROSSING_BENCHES := sink_sweep boost_loop buf_loop read settle startup pixel_paths buf_range

.PHONY: all setup gmid sizing rtl layout read plots crossings offset100 datasheet test clean

all: rtl layout

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

include rtl/rtl.mk

# drawn blocks, from their scripts; the GDS is never committed
layout:
	$(PYTHON) layout/core.py build/gds/core.gds
	$(PYTHON) layout/buf.py build/gds/buf.gds

gmid:
	$(PYTHON) sizing/gmid.py --corners $(CORNERS)

sizing: gmid
	$(PYTHON) sizing/sink.py
	$(PYTHON) sizing/readpath.py
	$(PYTHON) sizing/ls.py

# row read at tt, with its plot
read: setup rtl layout
	signoff sim $(CONFIG) read --corner tt
	$(PYTHON) doc/plot.py read build/signoff/column.sim.read/spec/read/tt doc/plots/read_tt.png

plots: setup rtl layout
	$${PYTHON_EXE:-python3} layout/png.py build/gds/core.gds doc/plots/core_layout.png
	$${PYTHON_EXE:-python3} layout/png.py build/gds/buf.gds doc/plots/buf_layout.png
	signoff sim $(CONFIG) read --corner tt
	$(PYTHON) doc/plot.py read build/signoff/column.sim.read/spec/read/tt doc/plots/read_tt.png
	signoff sim $(CONFIG) sink_sweep
	$(PYTHON) doc/plot.py sink build/signoff/column.sim.sink_sweep/spec/sink_sweep doc/plots/sink_sweep.png
	signoff sim $(CONFIG) psrr psrr_lf
	$(PYTHON) doc/plot.py psrr build/signoff/column.sim.psrr+psrr_lf/spec doc/plots/psrr.png
	signoff sim $(CONFIG) photo
	$(PYTHON) doc/plot.py photo build/signoff/column.sim.photo/spec/photo doc/plots/photo.png

# each block's shortest bench at the crossings beyond the five corners, outside CI
crossings: setup rtl layout
	mkdir -p build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

# the offset row over 100 mismatch samples at tt, outside CI
offset100: setup rtl layout
	mkdir -p build
	signoff sim $(CONFIG) offset --corner tt --samples 100 --out build/signoff/offset100 > build/offset100.log 2>&1; \
	  status=$$?; cat build/offset100.log; exit $$status

# from the figures of the last signoff run
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff build/offset100.log doc/datasheet.rst

test: setup rtl layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/core.toml
	signoff run signoff/buf.toml
	signoff run $(CONFIG)
	@echo "pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
