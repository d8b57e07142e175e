# atrpga build, demonstration and checks

PYTHON ?= python3
SIGNOFF ?= signoff
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib
export TMPDIR ?= /tmp

CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
TABLES := $(foreach corner,$(CORNERS),$(foreach device,$(DEVICES),build/gmid/$(device)_$(corner).csv))
CONFIGS := $(wildcard signoff/*.toml)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all tables ctrl logic flow layout extracted pictures demo plot datasheet-plots test pytest signoff pending crossings records floor clean

all: tables ctrl layout extracted

# gm/ID tables from ngspice sweeps
tables: $(TABLES)

define table_rule
build/gmid/%_$(1).csv: atrpga/gmid.py
	$$(PYTHON) -m atrpga.gmid build --device $$* --corner $(1) --out build/gmid
endef
$(foreach corner,$(CORNERS),$(eval $(call table_rule,$(corner))))

# control logic: yosys gate netlist to transistor-level SPICE
ctrl: spice/atrpga_ctrl.spice

build/ctrl/atrpga_ctrl.ys: rtl/atrpga_ctrl.ys
	@test -f "$(LIBERTY)" || { echo "no Liberty file $(LIBERTY): set PDK_ROOT"; exit 1; }
	mkdir -p build/ctrl
	sed 's|@LIBERTY@|$(LIBERTY)|g' $< > $@

build/ctrl/atrpga_ctrl.json: rtl/atrpga_ctrl_core.sv rtl/atrpga_ctrl.sv build/ctrl/atrpga_ctrl.ys
	yosys -q -s build/ctrl/atrpga_ctrl.ys -l build/ctrl/yosys.log

spice/atrpga_ctrl.spice: build/ctrl/atrpga_ctrl.json atrpga/ctrl_spice.py
	$(PYTHON) -m atrpga.ctrl_spice $< $@

# control logic benches in Icarus, as the sign-off's logic bench runs them
logic: ctrl
	$(PYTHON) benches/logic.py --dir build/logic --netlist spice/atrpga_ctrl.spice

# drawn coarse core, bank and amplifier: kit device cells from Magic, placed and wired by gdstk
layout: build/layout/atrpga_bank_c.gds build/layout/atrpga_ota_c.gds

build/layout/atrpga_bank_c.gds build/layout/atrpga_ota_c.gds &: layout/atrpga_core_c.py \
		spice/atrpga_bank_c.spice spice/atrpga_ota_c.spice
	$(PYTHON) layout/atrpga_core_c.py --out build/layout

# the committed layout pictures of doc/, outside CI
pictures: build/layout/atrpga_bank_c.gds build/layout/atrpga_ota_c.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py build/layout/atrpga_bank_c.gds doc/bank_c_layout.png
	$(PYTHON) layout/plot_layout.py build/layout/atrpga_ota_c.gds doc/ota_c_layout.png

# netlists the benches simulate for the drawn cells: Magic's extraction through signoff, with each
# transistor's parallel fingers merged into one instance of m fingers (see atrpga/merge_parallel.py)
DRAWN := atrpga_bank_c atrpga_ota_c
extracted: $(foreach cell,$(DRAWN),build/extracted/$(cell)_merged.spice)

build/extracted/%_merged.spice: build/layout/%.gds spice/%.spice atrpga/merge_parallel.py
	$(SIGNOFF) extract signoff/atrpga_core.toml $* -D merged=
	$(PYTHON) -m atrpga.merge_parallel build/extracted/$*.spice $@

# typical-corner demonstration: gain and bandwidth at every code, from a bw run of its own
demo: ctrl extracted
	$(SIGNOFF) sim signoff/atrpga.toml bw --corner tt
	$(PYTHON) -m atrpga.demo build/signoff/atrpga.sim.bw/spec/bw/tt build/demo/gain_bw_tt.png

# the datasheet's curves from the sign-off's own runs at tt, after make signoff
RUNS := build/signoff/atrpga/spec
plot:
	$(PYTHON) -m atrpga.demo $(RUNS)/bw/tt build/demo/gain_bw_tt.png
	$(PYTHON) -m atrpga.plots noise $(RUNS)/noise/tt build/demo/noise_tt.png
	$(PYTHON) -m atrpga.plots settle $(RUNS)/settle/tt_vdd_1.08 build/demo/settle_tt.png --label "tt, 1.08 V, 27 C"

# the committed curves of doc/, outside CI
datasheet-plots: plot
	cp build/demo/gain_bw_tt.png build/demo/noise_tt.png build/demo/settle_tt.png doc/

# control logic through the kit's stock OpenROAD flow, outside sign-off, in build/flow
flow: ctrl
	$(PYTHON) flow/run_flow.py --work build/flow

test: pytest signoff plot pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration whole, side by side (the drawn core's checks run while the IP's benches
# do); each one's output is printed whole once all have ended; OPEN passes, FAIL stops
SIGNOFF_LOGS := build/signoff-logs
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

signoff: ctrl layout extracted
	@mkdir -p $(SIGNOFF_LOGS); rm -f $(SIGNOFF_LOGS)/*.log $(SIGNOFF_LOGS)/*.rc; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
		  echo $$? > $(SIGNOFF_LOGS)/$$name.rc ) & \
	done; wait; \
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat $(SIGNOFF_LOGS)/$$name.log; \
		rc=$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null || echo missing); \
		if [ "$$rc" != 0 ]; then echo "signoff run $$config: exit $$rc"; status=1; fi; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# corner crossings, outside CI: the short benches at the corners of crossings/, failures kept
CROSSING_CORNERS := x_ss_cold x_ff_hot_low x_ss_rc_low x_ff_rc_high x_ff_rc_high_low
CROSSING_BENCHES := gain bw settle startup pm
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)_$(corner).log))

crossings: $(CROSSING_LOGS)
	@for log in $(CROSSING_LOGS); do echo "== $$log"; grep -E "^(row|exit)|: [a-z][a-z0-9_]*=" $$log; done \
		| tee build/crossings/summary.txt

build/crossings/%.log: ctrl extracted
	@mkdir -p build/crossings
	@bench=$$(echo $* | cut -d_ -f1); corner=$$(echo $* | cut -d_ -f2-); \
		echo "signoff sim $$bench at $$corner"; \
		$(SIGNOFF) sim crossings/atrpga_crossings.toml $$bench --corner $$corner --out build/crossings/$* \
			> $@.part 2>&1; \
		echo "exit $$?" >> $@.part; mv $@.part $@

# model records, outside CI: the model bench at every corner, one corner at a time, then HD3 against
# level, noise spectra and step-error draws from each corner's block-run parameters
records: ctrl extracted
	@mkdir -p build/records
	@status=0; for corner in $(CORNERS); do \
		echo "signoff sim model at $$corner"; \
		$(SIGNOFF) sim signoff/atrpga.toml model --corner $$corner --out build/records/$$corner \
			> build/records/model_$$corner.log 2>&1 || status=1; \
		grep -E "^row|exited" build/records/model_$$corner.log; \
	done; \
	$(PYTHON) -m atrpga.records --runs build/records --out build/records || status=1; exit $$status

# noise floor of every contributor from the model bench's runs of make records and the gm/ID
# tables, written to doc/noise_floor.rst; outside CI
floor: tables
	$(PYTHON) -m atrpga.floor --runs build/records --tables build/gmid --out doc/noise_floor.rst

clean:
	rm -rf build
