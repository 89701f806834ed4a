# rekeep: build every cell from source, harden the block and its slice, then print the results table.
#   make          cells (mag, gds, lef), extract, lib, verilog, the block and the slice (block/flow.mk),
#                 the block's timing, results table
#   make extract  signoff extract's netlists of the drawn cells (build/extracted/)
#   make lib      characterise them at both corners: build/lib/ (rekeep/charz/)
#   make block    the block cfgbank routed by the project's OpenROAD steps, its GDS and own check
#   make slice    the same for the 4-bit slice, ending with slice-merge
#   make test     the project's own tests (pytest, in a venv that it makes)
#   make views    copy built LEF, Liberty and Verilog over the committed views (after a change)
#   make kit-compare  the kit's dfxtp_1 on the same benches (outside CI; doc/charz_compare.md)
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

# Cells drawn so far; the rest stand in signoff/pending.
CELLS := sky130_rk_sc_hd__aotap_1 sky130_rk_sc_hd__hdrsw_1 sky130_rk_sc_hd__rdfxtp_1

MAG := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
VLOG := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
# The corners of the Liberty and of the block's timing (architecture 2)
CORNERS := tt_025C_1v80 ss_100C_1v60
LIBS := $(CORNERS:%=build/lib/sky130_rk_sc_hd__%.lib)
# what the characterisation runs on (the Verilog specify, the Liberty reader and the comparison are not)
CHARZ := $(filter-out rekeep/charz/specify.py rekeep/charz/libread.py rekeep/charz/compare.py,\
  $(wildcard rekeep/charz/*.py rekeep/charz/templates/*.sp))

.PHONY: all cells extract lib verilog report test views clean devices kit-compare
.SECONDARY: $(MAG)
all: cells extract lib verilog block slice timing report

cells: $(GDS) $(LEF)

build/mag/%.mag: cells/%/layout.py rekeep/layout/*.py
	@mkdir -p build/mag
	$(PYTHON) cells/$*/layout.py build/mag

build/gds/%.gds build/lef/%.lef: build/mag/%.mag
	$(PYTHON) -m rekeep.layout.magic $< --gds build/gds --lef build/lef

# signoff extract's netlists: the characteriser simulates these, and no other extraction.
extract: $(EXTRACTED)
build/extracted/%.spice: build/gds/%.gds signoff/rekeep.toml
	signoff extract signoff/rekeep.toml $*

# Liberty at both corners from one run of the characteriser (nproc ngspice processes).
lib: $(LIBS)
$(LIBS) &: $(EXTRACTED) $(LEF) $(CHARZ)
	$(PYTHON) -m rekeep.charz lib

verilog: $(VLOG)

# The Liberty the characteriser writes (tt corner); each model's specify values are its table entries.
LIB_TT := build/lib/sky130_rk_sc_hd__tt_025C_1v80.lib

.SECONDEXPANSION:
$(VLOG): build/verilog/%.v: cells/$$*/$$*.v $(LIB_TT) rekeep/charz/specify.py rekeep/charz/libread.py
	@mkdir -p build/verilog
	$(PYTHON) -m rekeep.charz.specify --lib $(LIB_TT) --cell $* $< $@

# The kit's dfxtp_1 through the same delay and constraint decks, for the comparison beside
# rdfxtp_1 (architecture 4.3); outside CI (about 5 CPU-minutes), its report committed
# (doc/charz_compare.md), naming the run that made it.
kit-compare: $(LIBS)
	signoff extract signoff/rekeep.toml sky130_fd_sc_hd__dfxtp_1
	$(PYTHON) -m rekeep.charz kit sky130_fd_sc_hd__dfxtp_1
	$(PYTHON) -m rekeep.charz.compare --out doc/charz_compare.md \
	    --run "$$(date -u +%Y-%m-%d), tree of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with uncommitted changes')"

report: cells verilog
	$(PYTHON) -m rekeep.report $(CELLS)

# pfet_01v8_hvt per um at tt and ss (the figures the x1 switch width was chosen from)
devices:
	@mkdir -p build/study
	cd build/study && ngspice -b ../../benches/pfet_hvt_device.sp > pfet_hvt_device_tt.log 2>&1
	sed -e 's/^\.lib \(.*\) tt$$/.lib \1 ss/' -e 's/^\.temp 25$$/.temp 100/' \
	    -e 's/^\.param vdd=1\.8$$/.param vdd=1.6/' benches/pfet_hvt_device.sp > build/study/pfet_hvt_device_ss.sp
	cd build/study && ngspice -b pfet_hvt_device_ss.sp > pfet_hvt_device_ss.log 2>&1
	@for c in tt ss; do echo "$$c:"; grep -E '^(ion_ua_per_um|ron_x_w_ohm_um|ioff_pa_per_um) = ' build/study/pfet_hvt_device_$$c.log \
	   || { echo "error: no figures in build/study/pfet_hvt_device_$$c.log"; exit 1; }; done

# The tests run in a venv made from pyproject.toml (pytest), inside build/.
VENV := build/venv
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q

views: cells lib verilog
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VLOG) verilog/

include block/flow.mk

clean:
	rm -rf build/mag build/gds build/lef build/verilog build/block build/slice build/flow build/extracted build/charz build/lib
