# ---------------------------------------------------------------------------
# Makefile   buttress-ldo build, simulation and tests
# ---------------------------------------------------------------------------

CONFIG  := signoff/regulator.toml
LIMITS  := signoff/regulator.limits.toml
CORNER  ?= tt_3v3_27
CORNERS := $(shell sed -n 's/^name *= *"\(.*_.*_.*\)"/\1/p' $(LIMITS) | grep -E '^(tt|ss|ff|sf|fs)_' )
PYTHON  ?= python3

GMID_DECKS := gmid_nmos gmid_pmos pass_ff85 pass_ss_m40 pass_tt27
CORE       := signoff/ea_core.toml
KLAYOUT    := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all rtl gmid layout layout-rules extract sim corners sweeps datasheet-plots datasheet-table model-check model-params test signoff

all: rtl

# ---------------------------------------------------------------------------
# Sequencer
# ---------------------------------------------------------------------------

rtl: build/wake_seq.vvp build/wake_seq_large.vvp

# -s picks the cosim wrapper, because the Icarus shim takes the first top module
build/wake_seq.vvp: rtl/wake_seq.sv rtl/wake_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -s wake_seq_cosim -o $@ $^

# large-capacitor variant (large_cap = 1), chosen by circuits/sequencer.sp;
# its release count is the RTL's RELEASE_CYCLES_LARGE
build/wake_seq_large.vvp: rtl/wake_seq.sv rtl/wake_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -s wake_seq_cosim -Pwake_seq_cosim.LARGE_CAP=1 -o $@ $^

# ---------------------------------------------------------------------------
# Sequencer checks: reset test, logic bench and OpenROAD flow
# ---------------------------------------------------------------------------

.PHONY: reset-test logic-bench flow

reset-test:
	$(PYTHON) scripts/logic_bench.py reset

logic-bench:
	$(PYTHON) scripts/logic_bench.py logic

flow:
	flow/run.sh

# ---------------------------------------------------------------------------
# gm/Id curves and the pass device rule
# ---------------------------------------------------------------------------

gmid:
	mkdir -p build/gmid doc/img
	rm -f build/gmid/*.csv build/gmid/*.txt
	cd build/gmid && for deck in $(GMID_DECKS); do \
	  SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 \
	  ngspice -b ../../benches/gmid/$$deck.sp > $$deck.log 2>&1 || { cat $$deck.log; exit 1; }; \
	done
	$(PYTHON) scripts/gmid_plot.py --data build/gmid --img doc/img
	$(PYTHON) scripts/pass_size.py --data build/gmid

# ---------------------------------------------------------------------------
# Drawn amplifier core
# ---------------------------------------------------------------------------

layout: build/gds/ea_core.gds

build/gds/ea_core.gds: layout/ea_core.py
	mkdir -p build/gds doc/img
	$(KLAYOUT) -r layout/ea_core.py

# the run's own lines and table give DRC, LVS and each corner's figures
# the kit's LU.b and wide-metal spacing, counted by the project's own script
layout-rules: layout
	$(PYTHON) scripts/layout_rules.py build/gds/ea_core.gds --top ea_core

extract: layout
	signoff extract $(CORE) ea_core
	signoff run -v $(CORE) > build/ea_core_signoff.log; status=$$?; \
	  grep -E -A1 '^(PASS|FAIL) +(drc|lvs|pex) ' build/ea_core_signoff.log; \
	  tr , '\t' < build/signoff/ea_core/spec/values.csv; \
	  tail -n 1 build/ea_core_signoff.log; exit $$status

# ---------------------------------------------------------------------------
# Whole regulator at one corner
# ---------------------------------------------------------------------------

sim: rtl layout
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || \
	  { echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2; }
	signoff sim $(CONFIG) wake --corner $(CORNER) --samples 0 -j 1 --out build/sim; status=$$?; \
	  $(PYTHON) scripts/plot_wake.py build/sim/spec/wake/$(CORNER)_iload_0.001/wake.txt \
	    build/wake_$(CORNER).png --title "wake at $(CORNER), 1 mA, transistors" || exit 1; \
	  echo "wake plot: build/wake_$(CORNER).png"; exit $$status

# ---------------------------------------------------------------------------
# Review corners, outside CI
# ---------------------------------------------------------------------------

REVIEW          := review/crossings.toml
REVIEW_BENCHES  := dc_out iq ipd wake loop psrr ea_ol ref_start powerup load_step vdd_good boost_loop
REVIEW_CORNERS  := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' $(LIMITS) $(REVIEW) | grep -E '^(tt|ss|ff|sf|fs)_' | paste -sd, -)

# The table is written even when a row misses, and the target then fails.
corners: rtl layout
	signoff sim $(REVIEW) $(REVIEW_BENCHES) --corner $(REVIEW_CORNERS) --samples 0 -j 4 --out build/corners; \
	status=$$?; \
	$(PYTHON) scripts/corner_table.py build/corners/spec/values.csv $(REVIEW) --corners $(REVIEW_CORNERS) \
	  > build/corners/table.rst || exit 1; \
	cat build/corners/table.rst; exit $$status

# ---------------------------------------------------------------------------
# Real-number model against the transistors
# ---------------------------------------------------------------------------

MODEL_CORNERS := tt_3v3_27 ss_3v0_m40 ff_3v6_85 ss_3v0_85
MODEL_CASES   := tests/cases/model

# crossings.toml holds every corner, ss_3v0_85 included
model-check: rtl layout
	mkdir -p build/model
	signoff sim $(REVIEW) model --corner $(CORNER) --out build/model/$(CORNER) -j 1 > build/model/$(CORNER).log 2>&1 || \
	  { cat build/model/$(CORNER).log; exit 1; }
	@grep -E '^(model_wake_us|spice_wake_us|wake_error_pct) ' build/model/$(CORNER)/spec/model/$(CORNER)/command.log
	@grep -q '^row model_wake, met' build/model/$(CORNER).log || { grep '^row model_wake' build/model/$(CORNER).log; exit 1; }

# the committed parameter files that the logic bench reads
model-params: rtl layout
	signoff sim $(REVIEW) model --corner $(shell echo $(MODEL_CORNERS) | tr ' ' ,) --out build/model-params -j 3
	mkdir -p $(MODEL_CASES)
	for corner in $(MODEL_CORNERS); do \
	  cp build/model-params/spec/model/$$corner/$$corner.params $(MODEL_CASES)/ || exit 1; \
	done

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: rtl
	yosys -q -p 'read_slang rtl/wake_seq.sv; synth -top wake_seq; select -assert-none t:$$dlatch t:$$_DLATCH_*'
	yosys -q -p 'read_slang -G LARGE_CAP=1 rtl/wake_seq.sv; synth -top wake_seq; select -assert-none t:$$dlatch t:$$_DLATCH_*'
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Long sweeps, outside CI
# ---------------------------------------------------------------------------
# Every table is written, misses and failed runs too, and the target then fails.

SWEEPS         := review/sweeps.toml
SWEEP_CORNERS  := $(shell echo $(CORNERS) | tr ' ' ,)

sweeps: rtl layout
	rm -rf build/sweeps
	signoff sim $(SWEEPS) line_sweep --corner $(SWEEP_CORNERS) --at iload=0.0,0.001,0.005 -j 4 --out build/sweeps/line; \
	signoff sim $(SWEEPS) load_sweep --corner $(SWEEP_CORNERS) -j 4 --out build/sweeps/load; \
	$(PYTHON) scripts/sweep_report.py build/sweeps --corners $(SWEEP_CORNERS) --out doc/sweeps --command "make sweeps"

# Characteristics table of the datasheet, from the last whole sign-off run
datasheet-table:
	test -f build/signoff/regulator/spec/values.csv || { echo "run make signoff first" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_table.py build/signoff/regulator/spec/values.csv > doc/characteristics.rst

# Curves of the datasheet from the benches at the three corners
datasheet-plots: rtl layout
	signoff sim $(CONFIG) loop psrr load_step noise --corner $(SWEEP_CORNERS) --samples 0 -j 4 --out build/datasheet
	signoff sim $(CONFIG) load_edge load_step --corner tt_3v3_27 --samples 0 -j 4 \
	  --at large_cap=0,1 --at iheld=0.001 --out build/datasheet_edges
	$(PYTHON) scripts/datasheet_plots.py build/datasheet --corners $(SWEEP_CORNERS) --out doc/img \
	  --edges build/datasheet_edges
