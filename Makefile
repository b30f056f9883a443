# ============================================================================
# Makefile -- build, simulate and sign off the laiflash macro
# ============================================================================

CONFIG   := signoff/laiflash.toml
SIGNOFF  ?= signoff
PYTHON   ?= python3
CORNERS  := tt ss_hot ss_cold ff_cold
CORNER   ?= tt
SAMPLES  ?= 20
MC_CORNER ?= ss_hot
UNITS    := clkgen preamp strongarm ladder bias frontend
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

include rtl/Makefile.fragment

.PHONY: all typ corners mc units unit test check pending layout layout-abutment layout-picture core yield datasheet

all: logic test

# ---------------------------------------------------------------- converter
typ:
	$(SIGNOFF) sim $(CONFIG) converter --corner tt

corners:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) converter --corner $$corner || exit 1; done

# ---------------------------------------------------------------- mismatch
mc:
	$(SIGNOFF) sim $(CONFIG) slice --corner $(MC_CORNER) --samples $(SAMPLES)

# ---------------------------------------------------------------- unit decks
units:
	for unit in $(UNITS); do $(SIGNOFF) sim $(CONFIG) $$unit --corner $(CORNER) || exit 1; done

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

# ---------------------------------------------------------------- not built yet
yield datasheet:
	@echo "make $@: not built yet; see signoff/pending"; exit 1
