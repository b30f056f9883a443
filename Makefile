# ============================================================================
# Makefile -- build, simulate and sign off the laiflash macro
# ============================================================================

CONFIG   := signoff/laiflash.toml
SIGNOFF  ?= signoff
PYTHON   ?= python3
CORNERS  := tt ss_hot ss_cold ff_cold
CORNER   ?= tt
SAMPLES  ?= 20
UNITS    := clkgen preamp strongarm ladder bias frontend decision
JOBS     ?= 2
RUN_CORES ?= 1
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

# Outside CI
CROSSING_CONFIG := crossings/crossings.toml
CROSSINGS       := ss_cold_162 ss_cold_198 ff_hot_162 ff_rc_high ss_rc_low
VOLTAGE_CONFIG  := voltages/voltages.toml
VOLTAGE_RUNS    := frontend_voltages.tt frontend_voltages.ss_hot frontend_voltages.ss_cold \
                   frontend_voltages.ff_cold overrange_junctions.ss_hot overrange_junctions.ff_hot \
                   converter_voltages.ff_cold
MC_CORNERS      ?= ss_hot ss_cold
MC_SEEDS        ?= 8
SLICE_SEEDS     ?= $(SAMPLES)
MC_SLICE        ?= slice.ss_hot
YIELD_CORNERS   ?= ss_hot ss_cold
SINE_CONFIG     := sine/sine.toml
SINE_CORNERS    ?= ss_hot
SINE_SEEDS      ?= 2
SINE_RUN_CORES  ?= 3
STARTUP_CONFIG  := startup/startup.toml
STARTUP_CORNERS ?= ss_cold

include rtl/Makefile.fragment

.PHONY: all typ corners mc units unit test check pending layout layout-abutment layout-picture core yield datasheet crossings voltages mc-results units-results yield-results flow sine sine-results startup startup-results

all: logic test

# ---------------------------------------------------------------- converter
typ:
	$(SIGNOFF) sim $(CONFIG) converter --corner tt

corners:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) converter --corner $$corner || exit 1; done

# One bench at one corner into build/FOLDER/BENCH.CORNER, for the targets
# below: $(1) the folder, $(2) the configuration, $(3) more options. A
# failed run leaves no figures, which the results file then lists as missing.
# RUN_CORES shares one run's samples out over that many ngspice processes.
define sim_run
	mkdir -p build/$(1)
	-$(SIGNOFF) sim $(2) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) $(3) \
	  --out build/$(1)/$* -j $(RUN_CORES) > build/$(1)/$*.txt 2>&1
	touch $@
endef

# ---------------------------------------------------------------- mismatch
# The converter's calibration and ramp over fixed seeds at each MC corner,
# and the slice bench over its seeds; a failed run is listed as missing in
# the results file, which then fails the target.
# The ladder's 4 kohm between the two 20 ohm reference sources spans 4000/4040
# of the ideal full scale; residual offsets count from the taps.
LADDER_SCALE := 0.990099

mc:
	rm -rf build/mc
	$(MAKE) --no-print-directory -j $(JOBS) $(MC_CORNERS:%=build/mc/converter.%/.done) \
	  $(MC_SLICE:%=build/mc/%/.done)
	$(MAKE) --no-print-directory mc-results

mc-results:
	$(PYTHON) -m measure.cli mc --scale $(LADDER_SCALE) --output doc/results/mc.md build/mc/*/

build/mc/%/.done:
	$(call sim_run,mc,$(CONFIG),--samples $(if $(filter slice,$(word 1,$(subst ., ,$*))),$(SLICE_SEEDS),$(MC_SEEDS)))

# ---------------------------------------------------------------- model yield
# The model bench at the yield row's corners, each with its slice decks and
# 1000 dies; a failed run is listed as missing in the results file, which
# then fails the target.
yield:
	rm -rf build/yield
	$(MAKE) --no-print-directory -j $(JOBS) $(YIELD_CORNERS:%=build/yield/model.%/.done)
	$(MAKE) --no-print-directory yield-results

yield-results:
	$(PYTHON) -m measure.cli yield --output doc/results/yield.md build/yield/*/

build/yield/%/.done:
	$(call sim_run,yield,$(CONFIG))

# ---------------------------------------------------------------- transistor sine
# The whole converter on a near-Nyquist sine at SINE_CORNERS, the nominal
# die and SINE_SEEDS seeds each, SINE_RUN_CORES runs of a corner and JOBS
# corners at a time; a failed run is listed as missing in the results
# file, which then fails the target.
sine:
	rm -rf build/sine
	$(MAKE) --no-print-directory -j $(JOBS) $(SINE_CORNERS:%=build/sine/sine.%/.done)
	$(MAKE) --no-print-directory sine-results

sine-results:
	$(PYTHON) -m measure.cli sine --output doc/results/sine.md build/sine/*/

build/sine/%/.done: RUN_CORES = $(SINE_RUN_CORES)
build/sine/%/.done:
	$(call sim_run,sine,$(SINE_CONFIG),--samples $(SINE_SEEDS))

# ---------------------------------------------------------------- start-up
# Calibration after power-up at STARTUP_CORNERS: the supply, references and
# ibias rise in 1 ns, and rst_n is released after the datasheet's least
# wait; a failed run is listed as missing in the results file, which then
# fails the target.
startup:
	rm -rf build/startup
	$(MAKE) --no-print-directory -j $(JOBS) $(STARTUP_CORNERS:%=build/startup/startup.%/.done)
	$(MAKE) --no-print-directory startup-results

startup-results:
	$(PYTHON) -m measure.cli startup --output doc/results/startup.md build/startup/*/

build/startup/%/.done:
	$(call sim_run,startup,$(STARTUP_CONFIG))

# ---------------------------------------------------------------- crossings
# Every unit deck at every crossing of the specification's ranges.
crossings:
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j $(JOBS) \
	  $(foreach corner,$(CROSSINGS),$(UNITS:%=build/crossings/%.$(corner)/.done))
	$(PYTHON) -m measure.cli crossings --output doc/results/crossings.md build/crossings/*/

build/crossings/%/.done:
	$(call sim_run,crossings,$(CROSSING_CONFIG))

# ---------------------------------------------------------------- device voltages
# Thin-oxide device voltages of the frontend deck at every corner and of one
# converter run at ff_cold, and the reset junctions at the two hot corners.
voltages:
	rm -rf build/voltages
	$(MAKE) --no-print-directory -j $(JOBS) $(VOLTAGE_RUNS:%=build/voltages/%/.done)
	$(PYTHON) -m measure.cli voltages --output doc/results/voltages.md build/voltages/*/

build/voltages/%/.done:
	$(call sim_run,voltages,$(VOLTAGE_CONFIG))

# ---------------------------------------------------------------- unit decks
units:
	for unit in $(UNITS); do \
	  $(SIGNOFF) sim $(CONFIG) $$unit --corner $(CORNER) --out build/units/$$unit.$(CORNER) -j 1 || exit 1; \
	done
	$(MAKE) --no-print-directory units-results

units-results:
	$(PYTHON) -m measure.cli units --output doc/results/units.md build/units/*/

unit:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- checks
test:
	$(PYTHON) -m pytest -q tests

check: logic logic-test logic-synth test layout
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	cat signoff/pending

# ---------------------------------------------------------------- drawn slice
layout:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl

# eight slices stacked at their pitch, as in the converter, checked with the kit's KLayout deck
layout-abutment: layout
	$(KLAYOUT_PYTHON) layout/column.py build/layout/slice.gds build/layout/column.gds 8
	klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
	  -rd input=$(CURDIR)/build/layout/column.gds -rd report=$(CURDIR)/build/layout/column.lyrdb \
	  -rd top_cell=column -rd topcell=column -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > build/layout/column.log
	@count=$$(grep -c '<item>' build/layout/column.lyrdb); echo "abutted slices: $$count DRC errors"; test $$count -eq 0

layout-picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/slice.gds doc/slice_layout.png 6

core: layout
	$(SIGNOFF) run signoff/slice.toml

# ---------------------------------------------------------------- datasheet
# Every figure of the last sign-off runs into doc/datasheet.md; a run moved
# by signoff run --out is named by DATASHEET_LAIFLASH and DATASHEET_SLICE,
# and the start-up run of make startup by DATASHEET_STARTUP.
DATASHEET_LAIFLASH ?= build/signoff/laiflash
DATASHEET_SLICE    ?= build/signoff/slice
DATASHEET_STARTUP  ?= build/startup/startup.ss_cold

datasheet:
	$(PYTHON) -m measure.datasheet --laiflash $(DATASHEET_LAIFLASH) --slice $(DATASHEET_SLICE) \
	  --startup $(DATASHEET_STARTUP)

# ---------------------------------------------------------------- logic flow
# The logic through the stock OpenROAD flow at $(FLOW_HOME), one core
flow:
	rm -rf build/flow
	$(PYTHON) flow/flow.py build/flow

