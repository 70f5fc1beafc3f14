# duidac: an 8-bit current-steering sink DAC (4 uA / 16 uA full scale) on IHP SG13G2.
#
#   make sim     the whole DAC with its logic at typical (top bench), printing its table
#   make check   builds everything, then the measurement code's tests beside the sign-off on every configuration
#   make test    the measurement code's tests alone
#   make logic   the logic's self-checking bench and reset test in Icarus (build/logic)
#   make flow    the logic through the kit's stock OpenROAD flow (build/flow, about a minute)
#   make cosim   the logic's co-simulation builds (build/cosim/*.vvp)
#   make layout  the drawn unit-cell array (build/layout/dac_array.gds, from layout/dac_array.py)
#   make supply-full   the supply bench over all 256 codes at typical (about 73 CPU-minutes; outside CI)
#   make crossings     the block benches at the six corner crossings (outside CI), into doc/crossings.md
#   make psrr          supply rejection at the three corners (outside CI: no row of the specification)
#   make noise         output current noise at the three corners (outside CI: no row of the specification)
#   make ratio-mismatch  the range ratio and full scales over 30 mismatch samples at tt and fast_hot (outside CI)
#   make model-records   INL and DNL of all 256 codes in both ranges over 30 mismatch samples, by the model (outside CI)
#   make plots RUN=DIR   the datasheet's plots (doc/plots/) from a sign-off run and its model records
#   make datasheet-tables RUN=DIR RUN_NAME=TEXT   the datasheet's tables from the same
#   make noise-plots NOISE_RUN=TEXT PSRR_RUN=TEXT    noise.png and psrr.png from build/noise and build/psrr
#   make noise-tables NOISE_RUN=TEXT PSRR_RUN=TEXT   the datasheet's noise and supply-rejection tables from the same
#
# signoff is the project's sign-off command (installed on the machine); only its verdict SIGNOFF PASS is signed off.

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

include mk/cosim.mk

# Drawn array: the kit's PCells in batch KLayout, one script
KLAYOUT     ?= klayout
PDK_ROOT    ?= /opt/pdk
LAYOUT_GDS  := build/layout/dac_array.gds

.PHONY: all sim check test logic flow signoff layout supply-full crossings psrr noise ratio-mismatch model-records plots datasheet-tables noise-plots noise-tables clean
all: cosim layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/dac_array.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -t -rd gds=$@ -r layout/dac_array.py

# The logic from SystemVerilog to a routed design (the flow bench, benches/flow.sh, also times it)
flow:
	tclsh flow/flow.tcl

# The layout picture in doc/layout.md, units coloured by weight (KLayout draws it from the GDS)
.PHONY: layout-png
layout-png: $(LAYOUT_GDS)
	@mkdir -p doc/plots
	PDK_ROOT=$(PDK_ROOT) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -t \
	  -rd gds=$(LAYOUT_GDS) -rd png=doc/plots/dac_array_layout.png -r layout/plot_layout.py

# The halves' logs show each code entry as it reaches the logic; the table follows at the end
SIM_DIR := build/sim
sim: cosim
	@rm -rf $(SIM_DIR) $(SIM_DIR).txt; mkdir -p $(dir $(SIM_DIR))
	@echo "sim: top bench at tt, two halves side by side (36 and 38 code entries); progress from $(SIM_DIR)"
	@$(SIGNOFF) sim signoff/duidac.toml top --corner tt --samples 0 --out $(SIM_DIR) > $(SIM_DIR).txt 2>&1 & \
	  pid=$$!; $(PYTHON) tools/progress.py '$(SIM_DIR)/spec/top/tt/top_*.log' $$pid; \
	  wait $$pid; status=$$?; cat $(SIM_DIR).txt; exit $$status

test:
	bash tests/resolution.sh
	$(PYTHON) tools/run_tests.py

logic:
	sh benches/logic.sh

# The configurations run side by side (the drawn array's checks would otherwise hold up the whole DAC's
# benches); each one's output is printed whole once all are done.
signoff: cosim layout
	@echo "signoff/pending (what is not met or not built yet):"; grep -vE '^\s*(#|$$)' signoff/pending || true
	@mkdir -p build
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "signoff: $$c started"; rm -f build/signoff-$$n.rc; \
	  ( $(SIGNOFF) run $$c > build/signoff-$$n.log 2>&1; echo $$? > build/signoff-$$n.rc ) & done; wait; \
	status=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); cat build/signoff-$$n.log; \
	  [ "$$(cat build/signoff-$$n.rc 2>/dev/null)" = 0 ] || status=1; done; exit $$status

# The tests (one of them a linearity run) go beside the sign-off run rather than before it: their log is
# printed after the verdict, and either failing fails check.
check: cosim layout
	@mkdir -p build
	@$(MAKE) --no-print-directory test > build/test.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; tested=$$?; \
	echo "measurement tests (build/test.log):"; cat build/test.log; \
	[ $$status -eq 0 ] && [ $$tested -eq 0 ]

supply-full: cosim
	$(SIGNOFF) sim signoff/duidac.toml supply_full --corner tt --samples 0

# The block benches once at each corner crossing (crossings/duidac.toml, outside CI), four runs at a time;
# the table goes into doc/crossings.md.
CROSS_BENCHES := compliance linearity loop settle startup top
CROSS_CORNERS := ss_hv_cold ff_lv_hot ff_lv_cold ss_lv_hot ss_lv_cold_bcs ff_hv_hot_wcs
crossings: cosim
	@mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do echo "$$b $$c"; done; done | \
	xargs -P 4 -L 1 sh -c 'echo "crossings: $$0 at $$1"; $(SIGNOFF) sim crossings/duidac.toml $$0 --corner $$1 --samples 0 \
	  --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1 || echo "crossings: $$0 at $$1 failed"'
	$(PYTHON) tools/crossings_table.py build/crossings doc/crossings.md

# Supply rejection (design review R5), one run a corner; the figures are printed by tools/psrr.py.
PSRR_CORNERS := tt slow_cold fast_hot
psrr:
	@mkdir -p build/psrr
	@for c in $(PSRR_CORNERS); do $(SIGNOFF) sim signoff/duidac.toml psrr --corner $$c --samples 0 \
	  --out build/psrr/$$c > build/psrr/$$c.log 2>&1 & done; wait
	@for c in $(PSRR_CORNERS); do echo "psrr at $$c:"; $(PYTHON) tools/psrr.py build/psrr/$$c/spec/psrr/$$c || exit 1; done

# Output current noise at code 255, one run a corner, two runs at a time; the figures are printed by tools/noise.py.
NOISE_CORNERS := tt slow_cold fast_hot
noise: layout
	@mkdir -p build/noise
	@for c in $(NOISE_CORNERS); do echo $$c; done | \
	xargs -P 2 -I {} sh -c 'echo "noise: {} started"; $(SIGNOFF) sim signoff/duidac.toml noise --corner {} --samples 0 \
	  --out build/noise/{} > build/noise/{}.log 2>&1 || echo "noise: {} failed"'
	@for c in $(NOISE_CORNERS); do echo "noise at $$c:"; $(PYTHON) tools/noise.py build/noise/$$c/spec/noise/$$c || exit 1; done

# The range ratio over mismatch (design review R3): the compliance bench over 30 fixed-seed samples at tt and
# at fast_hot, one corner a run, side by side, then the spread of its figures (the full scale is 255 LSB).
RATIO_CORNERS := tt fast_hot
ratio-mismatch:
	@mkdir -p build/ratio
	@for c in $(RATIO_CORNERS); do echo "ratio-mismatch: compliance bench, 30 samples at $$c"; \
	  ( $(SIGNOFF) sim signoff/duidac.toml compliance --corner $$c --samples 30 --out build/ratio/$$c \
	    > build/ratio/$$c.log 2>&1 || echo "ratio-mismatch: the run at $$c failed (build/ratio/$$c.log)" ) & done; wait
	@for c in $(RATIO_CORNERS); do echo "ratio-mismatch at $$c:"; \
	  $(PYTHON) tools/sample_stats.py build/ratio/$$c/spec compliance fs_ratio lsb_high_na lsb_low_na || exit 1; done

# Records too long for CI, by the model: each mismatch sample's cells from the linearity bench at
# RECORDS_CORNER (30 fixed-seed samples in both ranges, or the folders of an earlier run given as RECORDS_RUN,
# which must hold both ranges: CI's samples hold the low range alone), then all 256 codes in both ranges
# through the model in Icarus, and the spread of INL and DNL.
RECORDS_CORNER ?= slow_cold
RECORDS_DIR    := build/records
RECORDS_RUN    ?= $(RECORDS_DIR)/linearity/spec/linearity
model-records:
	@mkdir -p $(RECORDS_DIR)
	@if [ "$(RECORDS_RUN)" = "$(RECORDS_DIR)/linearity/spec/linearity" ]; then \
	  echo "model-records: linearity bench, 30 samples at $(RECORDS_CORNER)"; \
	  LIN_RANGES=2 $(SIGNOFF) sim signoff/duidac.toml linearity --corner $(RECORDS_CORNER) --samples 30 \
	    --out $(RECORDS_DIR)/linearity > $(RECORDS_DIR)/linearity.log 2>&1 || exit 1; fi
	$(IVERILOG) -g2012 -Wall -Itb -o $(RECORDS_DIR)/codes.vvp tb/duidac_model_tb.sv rtl/duidac_model.sv rtl/duidac_logic.sv
	@set -e; for n in $$(seq 1 30); do run=$(RECORDS_RUN)/$(RECORDS_CORNER)_sample_$$n; \
	  $(PYTHON) tools/model_params.py high=$$run/lin_high.dat low=$$run/lin_low.dat > $(RECORDS_DIR)/params_$$n.txt; \
	  $(VVP) -n $(RECORDS_DIR)/codes.vvp +codes +duidac_params=$(RECORDS_DIR)/params_$$n.txt > $(RECORDS_DIR)/sweep_$$n.log; \
	done; echo "model-records: 30 samples swept by the model"
	$(PYTHON) tools/model_records.py csv=$(RECORDS_DIR)/records.csv $$(seq -f '$(RECORDS_DIR)/sweep_%g.log' 1 30) \
	  > $(RECORDS_DIR)/summary.txt; status=$$?; cat $(RECORDS_DIR)/summary.txt; exit $$status

# The datasheet's plots and tables from the sign-off run in RUN (a clone where make check or .ci/run ran) and
# the model records of that run (make model-records RECORDS_RUN=RUN/build/signoff/duidac/spec/linearity).
RUN      ?= .
RUN_NAME ?=
plots:
	$(PYTHON) tools/plot_datasheet.py $(RUN) records=$(RECORDS_DIR) $(if $(RUN_NAME),"run=$(RUN_NAME)")

datasheet-tables:
	@[ -n "$(RUN_NAME)" ] || { echo 'datasheet-tables: name the run, e.g. RUN_NAME="CI run of 4204227"'; exit 2; }
	$(PYTHON) tools/datasheet_tables.py $(RUN) doc/datasheet.md records=$(RECORDS_DIR) "run=$(RUN_NAME)"

# The noise and supply-rejection plots and tables from make noise and make psrr. Name each run, for example
# NOISE_RUN="make noise on commit abc1234"; a run left unnamed is left out.
NOISE_RUN ?=
PSRR_RUN  ?=
NOISE_OPTIONS = $(if $(NOISE_RUN),noise=build/noise "noise_run=$(NOISE_RUN)") \
                $(if $(PSRR_RUN),psrr=build/psrr "psrr_run=$(PSRR_RUN)")
noise-plots:
	@[ -n "$(NOISE_RUN)$(PSRR_RUN)" ] || { echo 'noise-plots: name a run, e.g. NOISE_RUN="make noise on commit abc1234"'; exit 2; }
	$(PYTHON) tools/plot_datasheet.py $(NOISE_OPTIONS)

noise-tables:
	@[ -n "$(NOISE_RUN)$(PSRR_RUN)" ] || { echo 'noise-tables: name a run, e.g. PSRR_RUN="make psrr on commit abc1234"'; exit 2; }
	$(PYTHON) tools/datasheet_tables.py doc/datasheet.md $(NOISE_OPTIONS)

clean:
	rm -rf build
