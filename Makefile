SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/sesfla.toml

.PHONY: all deps test ramp sine model agreement plots signoff signoff-all sesfla6-converter sesfla6-corners check clean

all: encoder layout macro views sesfla6

include rtl/encoder.mk
include layout/layout.mk
include rtl/views.mk
include layout/macro.mk
include rtl/sesfla6.mk

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy scipy matplotlib

# SHORT TESTS
test: deps all
	$(PYTHON) -m pytest -q tests

# MAIN JOB
ramp: all
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt --out build/ramp
	@for log in build/ramp/spec/ramp/*/post.log; do echo "$$log"; grep '^codes:' "$$log"; done

# SINE NEAR NYQUIST
sine: all
	$(SIGNOFF) sim $(CONFIG) sine --corner tt --at lowpower=0 --at record=128 --at cycles=61 --out build/sine
	@grep -hE '^(sndr_db|sfdr_db|hd2_dbc|hd3_dbc) = ' build/sine/spec/sine/*/post.log

# MODEL
model: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at lowpower=0 --samples 2 -j 2 --out build/model

agreement: all
	$(SIGNOFF) sim $(CONFIG) agreement --corner tt --at lowpower=0 --out build/agreement

# DATASHEET FIGURES
# They read the runs that `make signoff` and `make sine` leave in build/, and fail if one is missing.
SIGNOFF_RUN ?= build/signoff/sesfla
RUNS = $(SIGNOFF_RUN)/spec
SINE_RUN ?= build/sine/spec/sine/tt_cycles_61.0_lowpower_0.0_record_128.0

plots: deps
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) bias --corner tt --at lowpower=0,1 -j 2 --out build/bias > build/bias.log
	$(PYTHON) doc/plots/datasheet_plots.py --agreement $(RUNS)/agreement/tt_lowpower_0 \
	  --model $(RUNS)/model/ss_cold_lowpower_0_sample_1 $(RUNS)/model/tt_lowpower_0_sample_1 $(RUNS)/model/ss_hot_lowpower_0_sample_1 \
	  --sine $(SINE_RUN) --signoff $(SIGNOFF_RUN) --bias-log build/bias.log --out doc/plots

# SIGN-OFF
signoff: all
	$(SIGNOFF) run $(CONFIG)

# The column's, the views', the macro's and Sesfla6's configurations start beside the converter's.
# Each runs a few long benches, which share the cores with the converter's rows and cost less
# wall time there than after the converter's faults.
signoff-all: all
	mkdir -p build
	status=0; \
	$(SIGNOFF) run signoff/column.toml > build/signoff-column.log 2>&1 & column=$$!; \
	$(SIGNOFF) run signoff/views.toml -j 2 > build/signoff-views.log 2>&1 & views=$$!; \
	$(SIGNOFF) run signoff/macro.toml -j 2 > build/signoff-macro.log 2>&1 & macro=$$!; \
	$(SIGNOFF) run signoff/sesfla6.toml -j 3 > build/signoff-sesfla6.log 2>&1 & sesfla6=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	for config in slice bias clkdrv; do $(SIGNOFF) run signoff/$$config.toml || status=1; done; \
	wait $$column || status=1; \
	wait $$views || status=1; \
	wait $$macro || status=1; \
	wait $$sesfla6 || status=1; \
	cat build/signoff-column.log build/signoff-views.log build/signoff-macro.log build/signoff-sesfla6.log; \
	exit $$status

# SESFLA6 CALIBRATED CONVERTER
# A calibrated run of the whole 6-bit converter costs about 40 CPU-minutes, more than CI holds,
# so these targets run it outside CI and their results are recorded in the README. The corner
# runs take the short sine record, since without it signoff also runs each row's own record, and
# at most four share the machine, since each holds 4.3 GB.
SESFLA6_CORNERS ?= ss_cold,ss_hot,ff_cold

sesfla6-converter: all sesfla6
	$(SIGNOFF) run signoff/sesfla6_converter.toml -j 2

sesfla6-corners: all sesfla6
	$(SIGNOFF) sim signoff/sesfla6_converter.toml converter --corner $(SESFLA6_CORNERS) --at lowpower=0,1 --at record=16 --at cycles=7 -j 4 --out build/sesfla6-corners

check: test views-check sesfla6-view-check signoff-all

clean:
	rm -rf build
