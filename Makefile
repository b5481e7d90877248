# Makefile: build, run and sign off the column readout

SHELL := /bin/bash
BENCH ?= column
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= /usr/bin/python3

.PHONY: all rtl layout rules layout-png column sim test unit signoff citime pending clean crossings offset100 modelrun ptc fpn fpn-bank linearity plots datasheet pydeps noiserun bank bankdesign

all: rtl layout

include rtl/rtl.mk

rtl: build/col_ctrl.vvp build/col_ctrl_settled.vvp build/col_bank4.vvp build/col_bank4_short.vvp

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/layout/cds_ota.gds build/layout/cds_caps.gds

layout: $(GDS)

$(GDS) &: layout/core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -t -r layout/core.py -rd out=build/layout

# check the drawn core's own rules
rules: layout
	$(PYTHON) layout/rules.py $(GDS)

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot.py

column: all
	signoff sim signoff/colreadout.toml column --corner tt

sim: all
	signoff sim signoff/colreadout.toml $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# time each bench of the last signoff run
citime:
	@echo "== CI time: seconds per bench of this signoff run"; $(PYTHON) tools/ci_time.py build/signoff

pending:
	@echo "== signoff/pending (every unmet row and every part not built yet)"; cat signoff/pending

test: all unit rules signoff citime pending

clean:
	rm -rf build

# run the long jobs outside CI
XCORNERS := ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs
XBENCHES := pixel startup startup_ramp ota loop settle noise lvl_shift latch_kick latch
WORST ?= ff_hot_lv
JOBS ?= 4

crossings: all
	-signoff sim crossings/crossings.toml $(XBENCHES) --corner $(XCORNERS) --samples 0 -j $(JOBS) --out build/crossings/blocks
	-signoff sim crossings/crossings.toml column --corner $(XCORNERS) -j $(JOBS) --out build/crossings/column
	-signoff sim crossings/crossings.toml column --corner $(WORST) --at t_ramp=1m --out build/crossings/column_ramp
	cat build/crossings/blocks/spec/table.md build/crossings/column/spec/table.md build/crossings/column_ramp/spec/table.md

# run the bank at every corner, and 12 mismatch samples at ff_hot, side by side (a missed row is
# recorded; BANK_JOBS: the samples' runs at once, beside the five corners)
BANKCORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
BANK_JOBS ?= 6
bank: all
	@mkdir -p build
	@( $(call sim_keep,signoff/colreadout.toml bank --corner $(BANKCORNERS) --samples 0 -j 5 --out build/bank/corners,build/bank-corners.log) ) & c=$$!; \
	( $(call sim_keep,signoff/colreadout.toml bank --corner ff_hot --samples 12 -j $(BANK_JOBS) --out build/bank/ff_hot12,build/bank-ff_hot12.log) ) & s=$$!; \
	wait $$c; rc1=$$?; wait $$s; rc2=$$?; test $$rc1 -eq 0 -a $$rc2 -eq 0
	$(PYTHON) tools/bank_table.py build/bank/corners build/bank/ff_hot12

# the bank bias's design benches at every corner (outside CI; doc/blocks/bias-bank.md)
bankdesign: all
	@mkdir -p build
	$(call sim_keep,sweeps/bank_design.toml bank_bias bank_kick --corner $(BANKCORNERS) --samples 0 -j $(JOBS) --out build/bankdesign,build/bankdesign.log)

offset100: all
	signoff sim signoff/colreadout.toml offset --corner ff_cold --samples 100 -j $(JOBS) --out build/offset100
	$(PYTHON) benches/offset_stats.py build/offset100 --corner ff_cold --limit 2

# build the model's harnesses
.PHONY: model
all: model
model: build/model/ramp.vvp build/model/noise.vvp build/model/frame.vvp build/model/bank.vvp

build/model/ramp.vvp: model/col_model.sv model/ramp_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s ramp_tb -o $@ $^

build/model/noise.vvp: model/col_model.sv model/noise_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s noise_tb -o $@ $^

build/model/frame.vvp: rtl/col_seq.sv rtl/col_sar.sv rtl/col_ctrl.sv model/col_model.sv model/col_channel.sv model/frame_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s frame_tb -o $@ $^

# build the bank harness (64 columns)
build/model/bank.vvp: rtl/col_seq.sv rtl/col_sar.sv rtl/col_bank.sv model/col_model.sv model/bank_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s bank_tb -o $@ $^

# install the plots' Python packages
PYDEPS := numpy matplotlib
pydeps:
	@set -e; for m in $(PYDEPS); do \
	  if $(PYTHON) -c "import $$m" 2>/dev/null; then echo "== pydeps: $$m present for $(PYTHON)"; continue; fi; \
	  echo "== pydeps: $$m missing for $(PYTHON), installing it"; \
	  $(PYTHON) -m pip install -q --break-system-packages $$m \
	    || { apt-get update -qq && apt-get install -y -qq python3-$$m >/dev/null; }; \
	  $(PYTHON) -c "import $$m; print('== pydeps: $$m', $$m.__version__, 'installed')"; \
	done

# run signoff sim, keeping missed rows
# (a row missed has its figure outside its limit, and is recorded in LOG; a run whose rows are
# neither met nor missed, or that prints no row, stops the target)
define sim_keep
signoff sim $(1) | tee $(2); rc=$${PIPESTATUS[0]}; \
if [ $$rc -ne 0 ]; then \
  grep -q '^row ' $(2) || exit $$rc; \
  if grep '^row ' $(2) | grep -v '^row [^,]*, met ' | grep -v '^row [^,]*, measured ' | grep -qv '^row [^,]*, missed '; then exit $$rc; fi; \
  echo "== rows missed (figures outside their limits) recorded in $(2); the figures are read on"; \
fi
endef

# sweep the channel model
MCORNER ?= tt
MARGS = build/modelrun/spec/model/$(MCORNER)/model.args
modelrun: all
	signoff sim signoff/colreadout.toml model --corner $(MCORNER) --out build/modelrun

PIXELCHECK = signoff/colreadout.toml column --corner tt --at tclk=125n,200n --at iph=150p,300p -j $(JOBS) --out build/pixelcheck
ptc: MCORNER = tt
ptc: pydeps modelrun
	$(PYTHON) sweeps/ptc.py --args $(MARGS) --corner $(MCORNER) --run "make ptc: model bench at $(MCORNER) (build/modelrun)"
	@mkdir -p build
	$(call sim_keep,$(PIXELCHECK),build/pixelcheck.log)
	$(PYTHON) sweeps/pixel_check.py --args build/modelrun/spec/model/tt/model.args --runs build/pixelcheck/spec/column

linearity: pydeps modelrun
	$(PYTHON) sweeps/linearity.py --args $(MARGS) --corner $(MCORNER) --run "make linearity: model bench at $(MCORNER) (build/modelrun)"

# sweep fpn at the offset runs' corner
OFFSET_RUNS ?= build/offset100/spec/offset/ff_cold_sample_*/run.log
CMP_SIGMA_MV ?= 0.80
fpn: MCORNER = ff_cold
fpn: pydeps modelrun
	$(PYTHON) sweeps/fpn.py --args $(MARGS) --corner $(MCORNER) --offset-runs '$(OFFSET_RUNS)' --cmp-sigma-mv $(CMP_SIGMA_MV) --cmp-source "the latch bench's comparator_offset_sigma at tt (CI run, README)" --run "make fpn: model bench at $(MCORNER) (build/modelrun)"

# sweep a bank of 64 model columns: fixed pattern and banding
# (spreads: the untrimmed residual's sigma over the 100 offset runs at ff_cold and the
# comparator's sigma, as doc/fpn.md has them; the trim step's spread is assumed; the row noise
# is bank_noise's row_noise_uv at tt, 25.1 uV (doc/blocks/bias-bank.md, run bn_final2))
BANK_READS ?= 16
BANK_RES_SD_MV ?= 0.039
BANK_CMP_SD_MV ?= $(CMP_SIGMA_MV)
BANK_STEP_SD_PCT ?= 1
BANK_ROW_NOISE_UV ?= 25.1
fpn-bank: modelrun build/model/bank.vvp
	$(PYTHON) sweeps/bank.py --args $(MARGS) --reads $(BANK_READS) --res-sd-mv $(BANK_RES_SD_MV) --step-sd-pct $(BANK_STEP_SD_PCT) --cmp-sd-mv $(BANK_CMP_SD_MV) --row-noise-uv $(BANK_ROW_NOISE_UV)

# run the controller's logic benches
.PHONY: logic
logic:
	$(PYTHON) tests/logic/run.py all

# run col_bank (64 columns) through OpenROAD
.PHONY: flow
flow:
	@mkdir -p build
	/usr/bin/time -v -o build/flow-time.log bash flow/run.sh
	@grep -E 'User time|System time|Elapsed' build/flow-time.log

# make the datasheet's plots and table
NOISE_CI := build/signoff/colreadout/spec/noise
ifneq ($(wildcard $(NOISE_CI)/tt/run.log),)
NOISE_RUNS := $(NOISE_CI)
NOISE_TITLE := Input-referred noise terms (estimate; CI run)
else
NOISE_RUNS := build/noiserun/spec/noise
NOISE_TITLE := Input-referred noise terms (estimate; noise bench, build/noiserun)
plots: noiserun
endif
NOISERUN = signoff/colreadout.toml noise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j $(JOBS) --out build/noiserun
noiserun: all
	@mkdir -p build
	$(call sim_keep,$(NOISERUN),build/noiserun.log)

plots: MCORNER = tt
plots: pydeps modelrun
	$(PYTHON) tools/plots.py settle --data build/modelrun/spec/model/tt/stage_data.txt
	$(PYTHON) tools/plots.py noise --runs $(NOISE_RUNS) --title "$(NOISE_TITLE)"

DS_RUN ?= CI run of this revision (make test)
datasheet:
	$(PYTHON) tools/datasheet.py --run "$(DS_RUN)"

# write the bank's stand-in from the cells (benches/rig/bank_standin.spi)
.PHONY: standin standin-check standin-cost
standin:
	$(PYTHON) benches/rig/standin.py

# the stand-in of 60 against 60 columns, plain ngspice at ff_hot (outside CI; ~1 CPU-h)
# (a log without the PASS line, or without its figures, fails the target)
STANDIN_OUT ?= build/standin
KIT_NGSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
standin-check:
	@mkdir -p $(STANDIN_OUT)
	cd benches && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(KIT_NGSPICE) /usr/bin/time -f "%U %S %e" \
	  -o $(abspath $(STANDIN_OUT))/check.time ngspice -b standin_check.sp \
	  > $(abspath $(STANDIN_OUT))/check.log 2>&1 || true
	@grep -E '^(part |  |window |worst |standin_check:)' $(STANDIN_OUT)/check.log
	@read u s e < $(STANDIN_OUT)/check.time; echo "CPU-s $$u user + $$s system, $$e s wall ($(STANDIN_OUT)/check.log)"
	@grep -q '^standin_check: PASS' $(STANDIN_OUT)/check.log

# CPU of one column against stand-ins of 20 and 60 over 6.6 us (outside CI)
STANDIN_COST_N ?= 0 20 60
standin-cost:
	@mkdir -p $(STANDIN_OUT)
	@set -e; for n in $(STANDIN_COST_N); do \
	  (cd benches && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(KIT_NGSPICE) /usr/bin/time -f "%U %S %e" \
	    -o $(abspath $(STANDIN_OUT))/cost_$$n.time ngspice -b -D dut=$$n standin_cost.sp \
	    > $(abspath $(STANDIN_OUT))/cost_$$n.log 2>&1) || true; \
	  grep -q '^ia_ua' $(STANDIN_OUT)/cost_$$n.log || { echo "standin-cost: dut=$$n gave no figure ($(STANDIN_OUT)/cost_$$n.log)"; exit 1; }; \
	  read u s e < $(STANDIN_OUT)/cost_$$n.time; \
	  echo "dut=$$n (0: one column; n: standin n): $$(grep '^ia_ua' $(STANDIN_OUT)/cost_$$n.log), CPU-s $$u user + $$s system, $$e s wall, $$(grep -i 'transient timepoints\|tranpoints' $(STANDIN_OUT)/cost_$$n.log | head -1)"; \
	done
