SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/sesfla.toml

.PHONY: all deps test ramp signoff check clean

all: encoder layout

include rtl/encoder.mk
include layout/layout.mk

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# SHORT TESTS
test: deps all
	$(PYTHON) -m pytest -q tests

# MAIN JOB
ramp: all
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt --out build/ramp
	@for log in build/ramp/spec/ramp/*/post.log; do echo "$$log"; grep '^codes:' "$$log"; done

# SIGN-OFF
signoff: all
	$(SIGNOFF) run $(CONFIG)

check: test signoff signoff-slice

clean:
	rm -rf build
