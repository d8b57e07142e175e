# atrpga build, demonstration and checks

PYTHON ?= python3
SIGNOFF ?= signoff
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib
export TMPDIR ?= /tmp

CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
TABLES := $(foreach corner,$(CORNERS),$(foreach device,$(DEVICES),build/gmid/$(device)_$(corner).csv))
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all tables ctrl layout demo test pytest signoff pending clean

all: tables ctrl layout demo

# gm/ID tables from ngspice sweeps
tables: $(TABLES)

define table_rule
build/gmid/%_$(1).csv: atrpga/gmid.py
	$$(PYTHON) -m atrpga.gmid build --device $$* --corner $(1) --out build/gmid
endef
$(foreach corner,$(CORNERS),$(eval $(call table_rule,$(corner))))

# control logic: yosys gate netlist to transistor-level SPICE
ctrl: spice/atrpga_ctrl.spice

build/ctrl/atrpga_ctrl.json: rtl/atrpga_ctrl.sv rtl/atrpga_ctrl.ys
	mkdir -p build/ctrl
	yosys -q -s rtl/atrpga_ctrl.ys -l build/ctrl/yosys.log

spice/atrpga_ctrl.spice: build/ctrl/atrpga_ctrl.json atrpga/ctrl_spice.py
	$(PYTHON) -m atrpga.ctrl_spice $< $@

# drawn coarse core: kit device cells from Magic, placed and wired by gdstk
layout: build/layout/atrpga_bank_c.gds

build/layout/atrpga_bank_c.gds: layout/atrpga_core_c.py spice/atrpga_bank_c.spice
	$(PYTHON) layout/atrpga_core_c.py --out build/layout

# typical-corner demonstration: gain and bandwidth at every code
demo: ctrl
	$(SIGNOFF) sim signoff/atrpga.toml bw --corner tt
	$(PYTHON) -m atrpga.demo build/signoff/atrpga.sim.bw/spec/bw/tt build/demo/gain_bw_tt.png

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration whole; OPEN passes, FAIL stops
signoff: ctrl
	@set -e; for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
