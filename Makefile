# waimon workflow

PDK_ROOT ?= /opt/pdk
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
BASE_PYTHON := $(shell command -v python3)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := tia_core ota_stage1 bias testgen tgate nswitch modedec fbswitch
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
BENCHES  := transfer ota_dc loop closed noise calibration supply startup settle leakage \
            log_transfer log_supply log_settle range_settle startup_log log_calibration \
            log_overload log_iref vtoi drift
BENCH    ?= transfer
JOBS     ?= 8
CORNER   ?= typical
CONFIG   := signoff/waimon.toml
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists venv layout layout-rules layout-png sim signoff test main plots records crossings tolerance-check log-calibration-seeds log-corners log-falling-step logic-bench logic-flow mlg-sweep $(BENCHES) clean

all: netlists venv

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder, and
# with 10 on an undriven input; the netlist file is the real result.
# A netlist holds its children, so it follows every schematic.
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :[pwd]/cells' \
	  -o build/netlist $< ; test -s $@

# tia_core layout: Magic draws it, then the GDS gets the layers that
# Magic's output leaves out (EXTBlock and pSD on rppd, ThickGateOx fill).
layout: build/layout/tia_core.gds

build/layout/tia_core.gds: layout/tia_core.tcl tools/finish_gds.py $(VENV)/.done
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia_core.tcl \
	  > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	grep "^layout:\|^drc:" build/layout/magic.log
	test -s $@
	$(PYTHON) tools/finish_gds.py $@

# LU.b and wide-line spacing on the drawn core, measured by the project's script
layout-rules: build/layout/tia_core.gds
	$(PYTHON) -m waimon.layout_rules $<

# Layout picture for the documents
layout-png: doc/img/tia_core.png

doc/img/tia_core.png: build/layout/tia_core.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@ 1000

# Python environment for the correction code, post scripts and tests
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Post scripts run as python3, so the environment goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Main job: the channel at the typical corner, printing its transfer
main: netlists venv layout
	signoff sim $(CONFIG) transfer --corner typical

sim: netlists venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

$(BENCHES): netlists venv layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Mode decoder: RTL and transistors against the mode table, and the
# RTL through the stock OpenROAD flow
logic-bench: netlists venv
	signoff sim $(CONFIG) logic_bench --corner typical --out build/signoff/logic

logic-flow: netlists venv
	signoff sim $(CONFIG) logic_flow --corner typical --out build/signoff/logic_flow

signoff: netlists venv layout
	signoff run $(CONFIG)

test: venv
	$(PYTHON) -m pytest -q tests

# Datasheet curves from the typical runs of three benches; the transfer
# and corrected error come from make records
plots: netlists venv layout
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	for bench in loop closed noise; do \
	  signoff sim $(CONFIG) $$bench --corner typical || exit 1; done
	$(PYTHON) tools/datasheet_plots.py

# Long model records, outside CI: the model bench at every corner, nominal
# and over 20 mismatch seeds, then the fine transfer and the corrected-error
# statistics from its models. A run that fails is listed in the record.
records: netlists venv layout
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	rm -rf build/records
	-signoff sim $(CONFIG) model --corner typical,slow_cold,fast_hot --samples 20 \
	  -j $(JOBS) --out build/records
	$(PYTHON) -m waimon.records build/records/spec/model doc/model_records.md --plots doc/img

# Shortest benches at the corner crossings, outside CI
CROSSINGS := fast_hot_3v0,ss_cold_bcs,ff_cold_bcs,ss_hot_wcs,ff_hot_wcs
CROSSING_BENCHES := transfer loop closed startup calibration settle
crossings: netlists venv layout
	-signoff sim crossings/waimon.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings
	{ echo '<!-- written by make crossings from build/crossings/spec/table.md -->'; \
	  cat build/crossings/spec/table.md; } > doc/crossings.md

# Log benches at their own and at tenfold tighter abstol and reltol, outside
# CI (each bench's tight parameter). The log transfer runs its tighter
# staircase only here, since in CI that one took 173 s of CPU at typical and
# more than 11 minutes at fast_hot. A run that fails shows as "no value".
# The leakage bench runs into two folders, since its tight run stops and
# signoff writes no values for a row with a run that gave none.
TOLERANCE := build/tolerance
tolerance-check: netlists venv layout
	rm -rf $(TOLERANCE)
	-signoff sim $(CONFIG) log_transfer --corner typical --samples 0 --at tight=0,1 --out $(TOLERANCE)/log_transfer
	-signoff sim $(CONFIG) log_supply --corner typical --samples 0 --at tight=0,1 --out $(TOLERANCE)/log_supply
	-signoff sim $(CONFIG) log_settle --corner typical --samples 0 --at tight=0,1 --out $(TOLERANCE)/log_settle
	-signoff sim $(CONFIG) log_calibration --corner typical --samples 0 --at tight=0,1 --out $(TOLERANCE)/log_calibration
	-signoff sim $(CONFIG) startup_log --corner typical --samples 0 --at tight=0,1 --out $(TOLERANCE)/startup_log
	-signoff sim $(CONFIG) range_settle --corner typical --samples 0 --at tight=0,1 --out $(TOLERANCE)/range_settle
	-signoff sim $(CONFIG) log_overload --corner typical --samples 0 --at tight=0,1 --out $(TOLERANCE)/log_overload
	-signoff sim $(CONFIG) log_iref --corner typical --samples 0 --at tight=0,1 --out $(TOLERANCE)/log_iref
	-signoff sim $(CONFIG) loop --corner typical --samples 0 --at logarithmic=1 --at iph=20p,1n,100n \
	  --at tm1=0 --at tm0=0 --at tight=0,1 --out $(TOLERANCE)/loop
	for tight in 0 1; do \
	  signoff sim $(CONFIG) leakage --corner fast_hot --samples 0 --at logarithmic=1 --at tm1=0 \
	    --at tm0=0 --at tight=$$tight --out $(TOLERANCE)/leakage.tight$$tight; done; true
	$(PYTHON) tools/tolerance_table.py $(TOLERANCE)/log_transfer $(TOLERANCE)/log_supply $(TOLERANCE)/log_settle \
	  $(TOLERANCE)/log_calibration $(TOLERANCE)/startup_log $(TOLERANCE)/range_settle \
	  $(TOLERANCE)/log_overload $(TOLERANCE)/log_iref \
	  $(TOLERANCE)/loop $(TOLERANCE)/leakage.tight0 $(TOLERANCE)/leakage.tight1 \
	  --out doc/tolerance_check.md

# The log calibration over 20 mismatch seeds at every corner, outside CI
# (seeds/waimon.toml; the CI run holds the nominal row at every corner); a
# run that fails is listed in the record
log-calibration-seeds: netlists venv layout
	rm -rf build/log_calibration_seeds
	-signoff sim seeds/waimon.toml log_calibration --corner typical,slow_cold,fast_hot --samples 20 \
	  -j $(JOBS) --out build/log_calibration_seeds
	{ echo '<!-- written by make log-calibration-seeds from build/log_calibration_seeds/spec/table.md -->'; \
	  cat build/log_calibration_seeds/spec/table.md; } > doc/log_calibration_seeds.md

# The log rows of signoff/waimon.toml at slow_cold and fast_hot, outside CI
# (log_corners/waimon.toml); a run that fails shows as "no value"
log-corners: netlists venv layout
	rm -rf build/log_corners
	-signoff sim log_corners/waimon.toml loop log_overload vtoi range_settle \
	  --corner slow_cold,fast_hot --samples 0 -j $(JOBS) --out build/log_corners
	{ echo '<!-- written by make log-corners from build/log_corners/spec/table.md -->'; \
	  cat build/log_corners/spec/table.md; } > doc/log_corners.md

# The log range's falling step from 100 nA to 20 pA at every corner, outside
# CI (falling_step/waimon.toml); a run that fails is listed in the record
log-falling-step: netlists venv layout
	rm -rf build/log_falling_step
	-signoff sim falling_step/waimon.toml log_falling_step --corner typical,slow_cold,fast_hot --samples 0 \
	  -j $(JOBS) --out build/log_falling_step
	{ echo '<!-- written by make log-falling-step from build/log_falling_step/spec/table.md and values.csv -->'; \
	  cat build/log_falling_step/spec/table.md; echo; \
	  echo '| Corner | OUT within 1 % of the whole current (ms) |'; echo '|---|---|'; \
	  awk -F, 'NR > 1 { printf "| %s | %s |\n", $$2, $$3 }' build/log_falling_step/spec/values.csv; \
	} > doc/log_falling_step.md

# Sweep of the log element alone at the three corners, outside CI
mlg-sweep: venv
	$(PYTHON) tools/mlg_sweep.py --size 20u,2u,4 --gate 1.0
	$(PYTHON) tools/mlg_sweep.py --size 48u,0.5u,6 --gate 1.0

clean:
	rm -rf build
