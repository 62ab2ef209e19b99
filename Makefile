# ============================================================================
#  Makefile      builds, simulates and signs off the LNA cells
# ============================================================================

SHELL        := /bin/bash
PDK_ROOT     ?= /opt/pdk
PDK          := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
PYTHON_EXE   ?= /opt/eda/bin/python3
export PDK_ROOT PDK KLAYOUT_PATH PYTHON_EXE

TOOL         := fanlnasizer/fanlnasizer
TOOL_SOURCES := $(wildcard fanlnasizer/*.tcl)
CELLS        := sfbb_inv

NETLISTS     := $(foreach cell,$(CELLS),sch/$(cell).spice sch/$(cell)_klayout.spice)
STAGES       := bias body_ab body_cl body_cd decap
STAGE_CELLS  := $(STAGES:%=sch/lna_%.spice) sch/lna_core.spice
STAGE_VIEWS  := $(STAGES:%=build/layout/lna_%.place) $(STAGES:%=sch/lna_%_klayout.spice) build/layout/lna.place \
                sch/lna_klayout.spice build/layout/lna_core.place sch/lna_core_klayout.spice
PLACEMENTS   := $(CELLS:%=build/layout/%.place) $(STAGES:%=build/layout/lna_%.place) build/layout/lna.place \
                build/layout/lna_core.place
LAYOUTS      := $(CELLS:%=build/gds/%.gds) $(STAGES:%=build/gds/lna_%.gds) build/gds/lna.gds build/gds/lna_core.gds

.PHONY: all setup netlists layouts sim-tt tables divider check solve lvs-klayout crossings signoff test clean \
        nf-reference check-nf-rise study mc400 step check-rings layout-images budgeted parasitics \
        check-wide floorplan parasitics-core resistance

# ----------------------------------------------------------------------------
#  Main job: build every cell and simulate it at tt
# ----------------------------------------------------------------------------

all: setup netlists layouts sim-tt divider check solve

setup:
	@for package in tcl8.6 tcllib make coreutils gnuplot-nox; do \
	    dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "setup: installing$$missing"; \
	    apt-get update -qq && apt-get install -y -qq $$missing; \
	fi
	@for tool in tclsh klayout ngspice magic netgen signoff; do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { \
	    echo "setup: installing the klayout module for $(PYTHON_EXE)"; \
	    $(PYTHON_EXE) -m pip install -q klayout; \
	}
	@test -d $(PDK_ROOT)/$(PDK) || { echo "setup: no kit at $(PDK_ROOT)/$(PDK)" >&2; exit 1; }

netlists: $(NETLISTS) $(PLACEMENTS) sch/lna.spice sch/lna_budgeted.spice benches/lna_sp.sp

sch/lna.spice $(STAGE_CELLS) &: specs/lna_sizes.spec specs/lna.spec $(TOOL_SOURCES)
	$(TOOL) netlist

sch/lna_budgeted.spice: specs/lna_sizes.spec specs/lna.spec $(TOOL_SOURCES)
	$(TOOL) netlist -budget 1

$(STAGE_VIEWS) &: $(STAGE_CELLS) sch/lna.spice $(TOOL_SOURCES)
	$(TOOL) place

benches/lna_sp.sp benches/lna_noise.sp benches/lna_ip3.sp &: specs/lna.spec signoff/lna.limits.toml $(TOOL_SOURCES)
	$(TOOL) benches

layouts: $(LAYOUTS)

sch/%.spice sch/%_klayout.spice build/layout/%.place &: specs/%.spec $(TOOL_SOURCES)
	$(TOOL) cell -spec $<

# The kit's PCell library writes a preprocessed module into the temporary
# folder under a fixed name and removes it, so KLayout runs in parallel (the
# fault builds of a sign-off) each get a folder of their own.
build/gds/%.gds: build/layout/%.place layout/place.py
	@folder=$$(mktemp -d) && echo "klayout -zz -r layout/place.py -rd place=$< -rd gds=$@" && \
	    TMPDIR=$$folder klayout -zz -r layout/place.py -rd place=$< -rd gds=$@; \
	    status=$$?; rm -rf $$folder; exit $$status

# lna holds the core and the periphery cells flat
build/gds/lna.gds: $(STAGES:%=build/gds/lna_%.gds) build/gds/lna_core.gds

# signoff sim also exits non-zero on a missed row, which the LNA still has,
# so the figures are printed and judged by 'make test'.
sim-tt: netlists
	@for bench in inv_dc sp noise dc; do \
	    signoff sim signoff/lna.toml $$bench --corner tt --schematic; \
	done; true

# ----------------------------------------------------------------------------
#  Characterisation
# ----------------------------------------------------------------------------

tables: netlists
	$(TOOL) tables

divider: tables
	$(TOOL) divider

check:
	$(TOOL) check specs/lna.spec

solve: tables
	$(TOOL) solve

# every bench at every corner on the budgeted schematic, with the verdict
# that signoff sim prints for each row on it
budgeted: netlists
	$(TOOL) corners -schematic sch/lna_budgeted.spice -out build/budgeted
	@grep -h "^row " build/budgeted/*.log

# NF at tt of the unfaulted design, the reference of check-nf-rise
nf-reference: netlists
	$(TOOL) nfrise -record 1

# fails when NF at tt rose by 3 dB or more over specs/nf_reference.txt
check-nf-rise: netlists
	$(TOOL) nfrise

# 400 mismatch samples at tt and the NF sensitivity, doc/mismatch.rst,
# outside CI
mc400: netlists
	$(TOOL) mismatch -samples 400

# loop gain of D and the gain step at every corner, outside CI
step: netlists
	$(TOOL) step

# the study attempts at every corner, outside CI
study: netlists
	specs/study/run.sh

# the unit cell and the LNA schematic at corner crossings, outside CI
crossings: netlists layouts
	signoff extract signoff/lna.toml sfbb_inv
	tclsh benches/crossings.tcl sfbb_inv
	tclsh benches/crossings.tcl lna

# capacitance of every net of the extracted LNA against the layout budget,
# outside CI
parasitics: layouts
	signoff extract signoff/lna.toml lna
	$(TOOL) parasitics -netlists build/extracted/lna.spice

# current paths of lna extracted with wire resistance (signoff/lna_rc.toml)
# against its extraction without, at tt and ff_hot, build/resistance/
# report.txt, outside CI; fails while a path is past its limit
resistance: layouts
	signoff extract signoff/lna_rc.toml lna
	mkdir -p build/resistance && cp build/extracted/lna.spice build/resistance/lna_rc.spice
	signoff extract signoff/lna.toml lna
	$(TOOL) resistance -netlist build/resistance/lna_rc.spice -plain build/extracted/lna.spice

# floorplan estimate of the RF core in both array orders against the
# layout budget, build/floorplan/lna_core.txt; fails while a net is over
floorplan: sch/lna_core.spice
	$(TOOL) floorplan

# Magic's extraction of lna_core alone against the layout budget and the
# floorplan estimate of its order, outside CI; fails while a net is over
parasitics-core: build/gds/lna_core.gds
	signoff extract signoff/lna.toml lna_core
	$(TOOL) parasitics -partial 1 -netlists build/extracted/lna_core.spice -out build/parasitics/lna_core.txt

# ----------------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------------

lvs-klayout: netlists layouts
	@for cell in $(CELLS) $(STAGES:%=lna_%) lna lna_core; do layout/lvs_klayout.sh $$cell || exit 1; done

# pictures of the core and of the whole LNA for doc/layout.rst, outside CI
layout-images: build/gds/lna_core.gds build/gds/lna.gds layout/image.py
	klayout -zz -r layout/image.py -rd gds=build/gds/lna_core.gds -rd png=doc/lna_core.png \
	    -rd width=1200 -rd height=460
	klayout -zz -r layout/image.py -rd gds=build/gds/lna.gds -rd png=doc/lna_floorplan.png \
	    -rd width=900 -rd height=860

# guard rings, isolbox ties and LU.b of every library cell with a layout,
# stopping at the first failing cell
check-rings: layouts
	$(PYTHON_EXE) layout/check_layout.py signoff/lna.toml --passive lna_decap

# wide-line spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) of every library cell
# with a layout, with the LU.b line beside it
check-wide: layouts
	$(PYTHON_EXE) layout/check_layout.py signoff/lna.toml --checks wide,lub --passive lna_decap

signoff: netlists layouts
	signoff run signoff/lna.toml

test: setup netlists layouts
	tests/run.sh

clean:
	rm -rf build
