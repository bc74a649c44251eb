SIGNOFF ?= signoff
# a whole-macro ngspice run holds about 4 GB of kit models, so five runs at once fit in 24 GB
SIGNOFF_JOBS ?= 5
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/work_%,$(wildcard signoff/*.toml))
GENERATED := benches/function.sp benches/read_access.sp benches/average_current.sp benches/standby.sp \
             benches/retention.sp benches/hold_ratio.sp

.PHONY: all netlists benches function trim-rows test unit signoff clean

all: function

include mk/trim.mk

netlists: build/haisram6_trim.spice

benches: $(GENERATED) trim-deck

$(GENERATED) &: benches/gen_benches.py
	$(PYTHON) benches/gen_benches.py

function: netlists benches
	$(SIGNOFF) sim signoff/haisram6.toml function --corner tt

# every row of the column slice, which the sign-off run limits to rows 0 and 15 for time
trim-rows: netlists benches
	TRIM_ROWS="$(shell seq 0 15)" $(SIGNOFF) sim signoff/haisram6.toml trim --corner tt --samples 0

test: netlists benches unit trim-logic signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists benches
	@for config in $(CONFIGS); do $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; done

clean:
	rm -rf build
