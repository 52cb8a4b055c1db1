PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/garvo.toml
DECKS := la_ac la_compression sampler_codes divider_states pi pi_step

.PHONY: setup test lane model signoff channel params plots datasheet clean $(DECKS) code_steps rtl-lint rtl-synth rtl-reset corners layout flow firmware
RTL := rtl/rx_logic.sv rtl/demux2.sv rtl/cdr_filter.sv rtl/offset_cal.sv rtl/prbs.sv rtl/regs.sv

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# LANE AND BENCHES
# Every garvo bench simulates the drawn amplifier's extraction, so the layout comes first.
lane model: setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

$(DECKS): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

# CODE STEPS
# Outside CI: every code up and down on both clock paths, about 25 CPU minutes a corner.
STEP_CORNERS ?= tt,slow,fast
STEP_OUT ?= build/code_steps

code_steps: setup layout
	signoff sim benches/code_steps.toml code_steps --corner $(STEP_CORNERS) --out $(STEP_OUT) -j 2
	cat $(STEP_OUT)/spec/table.md

# CROSSED CORNERS
# Outside CI. Each bench runs at every corner of CROSSED, a failed run is kept as failed, and
# the table exits non-zero on any failed run or missed row. Runs of the locked corners left in
# LOCKED_OUT (the same target with CROSSED=tt,slow,fast CORNER_OUT=$(LOCKED_OUT)) go beside them.
CROSSED ?= sscold,ffhotlow,ssbcs,ffwcs
CORNER_BENCHES ?= la_ac sampler_codes divider_states pi pi_step
CORNER_OUT ?= build/corners
LOCKED_OUT ?= build/corners/locked

corners:
	mkdir -p $(CORNER_OUT)
	for bench in $(CORNER_BENCHES); do \
	  signoff sim corners/crossed.toml $$bench --corner $(CROSSED) --out $(CORNER_OUT)/$$bench -j 2 \
	    > $(CORNER_OUT)/$$bench.log 2>&1; \
	  echo "$$bench: signoff sim exit $$?, log $(CORNER_OUT)/$$bench.log"; \
	done
	$(PYTHON) corners/table.py corners/crossed.toml $(CORNER_OUT) $(CROSSED) $(CORNER_BENCHES) \
	  --csv $(CORNER_OUT)/figures.csv --rst $(CORNER_OUT)/table.rst \
	  $(if $(filter-out $(CORNER_OUT),$(LOCKED_OUT)),$(if $(wildcard $(LOCKED_OUT)/*/spec),--beside $(LOCKED_OUT)))

# LOGIC
rtl-lint:
	mkdir -p build/rtl
	verilator --lint-only -Wall --top-module rx_logic $(RTL) > build/rtl/lint.log 2>&1; \
	status=$$?; cat build/rtl/lint.log; exit $$status

# Fails on any latch, as well as on a Yosys error.
rtl-synth:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log \
	  -p "read_slang $(RTL) --top rx_logic; synth -top rx_logic; tee -o build/rtl/stat.txt stat"
	@if grep -E '\$$dlatch|\$$_DLATCH|Latch inferred' build/rtl/synth.log; then \
	  echo "rtl-synth: latch inferred, see build/rtl/synth.log"; exit 1; fi
	@grep -q 'End of script' build/rtl/synth.log || { echo "rtl-synth: yosys did not finish"; exit 1; }

rtl-reset:
	$(PYTHON) tests/logic/reset_test.py build/rtl/reset

# The kit's stock OpenROAD flow in build/flow, and the routed block's picture from it.
flow:
	$(PYTHON) flow/run.py
	klayout -zz -r flow/plot.py

# FIRMWARE
FIRMWARE_SOURCES := $(wildcard firmware/*.c)
FIRMWARE_FLAGS := -std=c11 -O2 -Wall -Wextra -Werror
FIRMWARE_DIR ?= build/firmware

firmware:
	mkdir -p $(FIRMWARE_DIR)
	$(CC) $(FIRMWARE_FLAGS) -o $(FIRMWARE_DIR)/bringup $(FIRMWARE_SOURCES)

# LAYOUT
# The kit's PCell library writes a module to the temp folder under a fixed name, so two
# builds at once (signoff's fault copies) take a folder each.
layout:
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/la.py

# GENERATED FILES
channel:
	$(PYTHON) channel/make_channel.py

# The amplifier enters by its extraction, as in every garvo bench.
params: layout
	signoff extract $(CONFIG) la
	$(PYTHON) -m model.blocks --corner tt --write model/params_tt.json

plots: setup
	$(PYTHON) channel/plot_loss.py

# From the sign-off outputs of one run in BUILD_DIR, named by RUN (make datasheet RUN="...").
BUILD_DIR ?= build
datasheet:
	@test -n "$(RUN)" || { echo 'datasheet: give the run that made the outputs, RUN="..."'; exit 1; }
	$(PYTHON) doc/datasheet.py $(BUILD_DIR) --run "$(RUN)"

clean:
	rm -rf build
