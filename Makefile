# rekeep: build every cell from source, then print the results table.
#   make          cells (mag, gds, lef), verilog, results table
#   make test     the project's own tests (pytest)
#   make views    copy built LEF and Verilog over the committed views (after a change)
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

# Cells drawn so far; the rest stand in signoff/pending.
CELLS := sky130_rk_sc_hd__aotap_1 sky130_rk_sc_hd__hdrsw_1

MAG := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
VLOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all cells verilog report test views clean devices
.SECONDARY: $(MAG)
all: cells verilog report

cells: $(GDS) $(LEF)

build/mag/%.mag: cells/%/layout.py rekeep/layout/*.py
	@mkdir -p build/mag
	$(PYTHON) cells/$*/layout.py build/mag

build/gds/%.gds build/lef/%.lef: build/mag/%.mag
	$(PYTHON) -m rekeep.layout.magic $< --gds build/gds --lef build/lef

verilog: $(VLOG)

.SECONDEXPANSION:
build/verilog/%.v: cells/$$*/$$*.v
	@mkdir -p build/verilog
	cp $< $@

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

test:
	$(PYTHON) -m pytest -q

views: cells verilog
	cp $(LEF) lef/
	cp $(VLOG) verilog/

clean:
	rm -rf build/mag build/gds build/lef build/verilog
