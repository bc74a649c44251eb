SIGNOFF ?= signoff
# a whole-macro ngspice run holds about 4.5 GB of kit models, so benches/macro_run.py lets three of them run
# at once (MACRO_SLOTS) and the other jobs take the slice and cell runs of about 1 GB or less
SIGNOFF_JOBS ?= 8
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/work_%,$(wildcard signoff/*.toml))
GENERATED := benches/function.sp benches/read_access.sp benches/average_current.sp benches/standby.sp \
             benches/retention.sp benches/hold_ratio.sp

.PHONY: all netlists benches idle-state function test unit binned signoff clean

all: function

include mk/trim.mk
include mk/layout.mk

netlists: build/haisram6_trim.spice build/sky130_fd_sc_hd_junctions.spice layout

# the kit's cell netlists with junction areas, included ahead of the kit's own by signoff/haisram6.toml
build/sky130_fd_sc_hd_junctions.spice: scripts/kit_junctions.py
	$(PYTHON) scripts/kit_junctions.py -o $@

benches: $(GENERATED) trim-deck

$(GENERATED) &: benches/gen_benches.py benches/idle_state.txt cells/haisram6.spice cells/haisram6_timing.spice \
                 cells/haisram6_decoder.spice
	$(PYTHON) benches/gen_benches.py

# the idle levels that start the whole-macro benches; run it again after a change of the netlists
idle-state: netlists
	$(PYTHON) benches/gen_idle_state.py
	$(PYTHON) benches/gen_benches.py

function: netlists benches
	$(SIGNOFF) sim signoff/haisram6.toml function --corner tt

test: netlists benches unit binned trim-logic signoff

unit:
	$(PYTHON) -m pytest -q tests

# every cell and the extracted column loaded with the kit's binned models, as a chip testbench includes them
binned: netlists
	$(SIGNOFF) extract signoff/haisram6_column.toml haisram6_column
	$(PYTHON) scripts/binned_models.py cells/*.spice build/haisram6_trim.spice build/extracted/haisram6_column.spice \
	    --kit-cells build/sky130_fd_sc_hd_junctions.spice --work build/binned

signoff: netlists benches
# every configuration prints its verdict, and the target fails after the last if any failed
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	exit $$status

clean:
	rm -rf build
