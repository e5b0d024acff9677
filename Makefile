# ==============================================================================
# Makefile : build, test and sign off tahlib from source
# ==============================================================================
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml signoff/rings_exceptions.toml,$(wildcard signoff/*.toml))

.PHONY: all build gds netlists views views-update ctrl test check-rings signoff tables crossings cases mc500 characterise characterise-mc cosim sizing loop-cosim clean

all: build signoff

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# The kit's klayout and numpy are reused from the system Python when present.
$(VENV)/ready: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Layouts and schematics
# ------------------------------------------------------------------------------
# The regulator's layout and schematic read the routed controller, so the flow
# runs first.  gds and netlists do not remake it, which keeps a fault's build short.
build: ctrl netlists gds views

gds: $(VENV)/ready
	$(PYTHON) -m tahlib build all

netlists: $(VENV)/ready
	$(PYTHON) netlists/generate.py
	$(PYTHON) benches/primitives/sizes.py
	$(PYTHON) benches/primitives/tile.py

# ------------------------------------------------------------------------------
# Abstracts
# ------------------------------------------------------------------------------
# Sign-off compares the committed views/ldo.lef with the copy written here.
# views-update refreshes the committed one after the layout changes.
VIEWS := build/views

views: gds
	$(PYTHON) -m tahlib.views.lef build/gds/ldo.gds $(VIEWS)/ldo.lef

views-update: views
	cp $(VIEWS)/ldo.lef views/ldo.lef

# ------------------------------------------------------------------------------
# Controller, placed and routed by OpenROAD-flow-scripts
# ------------------------------------------------------------------------------
FLOW_WORK := build/flow
CTRL_GDS  := $(FLOW_WORK)/results/sky130hd/ldo_ctrl/base/6_final.gds

ctrl: $(CTRL_GDS)

# The flow starts from nothing each time, since it keeps no record of its inputs.
$(CTRL_GDS): rtl/ldo_ctrl.v rtl/ldo_ctrl_params.vh $(wildcard flow/ldo_ctrl/*)
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "ctrl: FLOW_HOME holds no OpenROAD-flow-scripts"; exit 1; }
	rm -rf $(FLOW_WORK)/results $(FLOW_WORK)/logs $(FLOW_WORK)/reports $(FLOW_WORK)/objects
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/ldo_ctrl/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
	  > $(FLOW_WORK)/flow.log 2>&1 || { tail -30 $(FLOW_WORK)/flow.log; echo "ctrl: the flow failed"; exit 1; }
	@test -f $@ || { echo "ctrl: the flow wrote no $@"; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

RINGS ?= build/gds/*.gds

check-rings: gds
	@ls $(RINGS) >/dev/null 2>&1 || { echo "check-rings: no GDS at $(RINGS)"; exit 1; }
	$(PYTHON) -m tahlib.checks.rings --exceptions signoff/rings_exceptions.toml $(RINGS)

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Datasheet tables from the last sign-off run of each configuration
tables: $(VENV)/ready
	$(PYTHON) doc/tables.py $(CONFIGS)

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := $(wildcard signoff/crossings/*.toml)

crossings: build
	@status=0; for config in $(CROSSINGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(PYTHON) doc/tables.py $(CROSSINGS) || status=1; \
	exit $$status

# Comparator offset over 500 samples at VIN 1.62 V and 1.2 V common mode, each corner, outside CI
MC500 = $(SIGNOFF) sim signoff/comparator.toml offset --samples 500 --corner $(1) --at vdd=1.62 --at vcm=1.2

mc500: build
	@for corner in tt ss_hot ff_cold; do \
	  $(call MC500,$$corner) || exit 1; \
	  $(PYTHON) benches/comparator/mc_stats.py build/signoff/comparator.sim.offset/spec/offset \
	    doc/comparator_mc500_$$corner.rst --command "$(call MC500,$$corner)" || exit 1; \
	done

# ------------------------------------------------------------------------------
# Regulator characterisation, outside CI
# ------------------------------------------------------------------------------
# Every bench at each corner and both VIN ends at each clock of CLOCKS, then reg
# over SAMPLES mismatch samples at 10 MHz.  Given CLOCKS, the target runs those
# clocks without the Monte Carlo unless MC=yes, and characterise-mc runs it alone.
CLOCKS        ?= 10.0 1.0 0.1
SAMPLES       ?= 40
MC            ?= $(if $(filter command line,$(origin CLOCKS)),no,yes)
CORES         ?= $(shell nproc)
CHARACTERISED := build/characterise
COMMA         := ,

CHARACTERISE = $(SIGNOFF) sim signoff/ldo.toml $(1) --corner tt,ss_hot,ss_cold,ff_cold --at fclk_mhz=$(2) --at vref=1.2 \
  --at vdd=$(4) --samples $(3) --out $(CHARACTERISED)/$(1)_$(2)$(if $(filter-out 0,$(3)),_mc)

# A clock's three benches run side by side on a third of the cores each, since
# one bench's eight runs on every core would leave most of them idle in a
# second wave.  signoff sim exits 1 where a figure misses its row's limit, which
# the slower clocks do, so the tables alone judge whether a run gave its figures.
define CHARACTERISE_CLOCKS
for clock in $(CLOCKS); do \
  running=; index=0; \
  for bench in reg load idle; do \
    share=$$(( $(CORES) / 3 + (index < $(CORES) % 3) )); [ $$share -gt 0 ] || share=1; \
    command="$(call CHARACTERISE,$${bench},$$clock,0,1.62$(COMMA)1.98)"; \
    echo "$$command -j $$share"; \
    $$command -j $$share > $(CHARACTERISED)/$${bench}_$$clock.log 2>&1 & running="$$running $$!:$${bench}_$$clock"; \
    set -- "$$@" "$$command"; index=$$((index + 1)); \
  done; \
  for job in $$running; do \
    wait $${job%%:*} || echo "characterise: signoff sim exited $$? for $${job#*:}"; \
  done; \
done
endef

# The samples run at VIN 1.62 V, the error_mismatch row's point.  signoff sim
# runs reg's rows without samples beside them, so the Monte Carlo also holds
# the nominal run at each corner.
define CHARACTERISE_MC
command="$(call CHARACTERISE,reg,10.0,$(SAMPLES),1.62)"; \
echo "$$command -j $(CORES)"; \
$$command -j $(CORES) > $(CHARACTERISED)/reg_10.0_mc.log 2>&1 || echo "characterise: signoff sim exited $$? for reg_10.0_mc"; \
set -- "$$@" "$$command"
endef

characterise: build
	@mkdir -p $(CHARACTERISED); set --; \
	$(CHARACTERISE_CLOCKS); \
	$(if $(filter yes,$(MC)),$(CHARACTERISE_MC);) \
	$(PYTHON) doc/characterise.py --out doc/tables "$$@"

characterise-mc: build
	@mkdir -p $(CHARACTERISED); set --; \
	$(CHARACTERISE_MC); \
	$(PYTHON) doc/characterise.py --out doc/tables "$$@"

# Own probe cases, run outside CI
cases: build/cases/models_ff.spice build/cases/models_ss.spice build/cases/models_tt.spice gds
	@for deck in tests/cases/*/*.sp; do \
	  out=$$(ngspice -b $$deck 2>&1); \
	  echo "$$out" | grep -E '^(ff|ss|tt),' || { echo "$$deck: no result"; exit 1; }; \
	  if echo "$$out" | grep -v '^Circuit:' | grep -q -i -E '(^|[^_])error([^_]|$$)'; then \
	    echo "$$deck: ngspice error"; exit 1; \
	  fi; \
	done
	@mkdir -p build/cases/mim && cp build/gds/mim_tile.gds build/cases/mim/
	@cd build/cases/mim && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../../tests/cases/mim/extract_variants.tcl > magic.log 2>&1
	@for variant in nom hrhc lrlc; do \
	  grep -E '^C[0-9]+ (BOT VSS|TOP BOT) ' build/cases/mim/mim_tile_$$variant.spice | sed "s/^/$$variant: /" \
	    || { echo "mim_tile_$$variant.spice: no result"; exit 1; }; \
	done
	@mkdir -p build/cases/vlnggen && cp tests/cases/vlnggen/wide_port.v tests/cases/vlnggen/wide_port.cir build/cases/vlnggen/
	@cd build/cases/vlnggen && { ngspice vlnggen wide_port.v > vlnggen.log 2>&1 && test -f wide_port.so; } \
	  || { echo "wide_port: vlnggen built no library"; exit 1; }
	@cd build/cases/vlnggen && ngspice -b wide_port.cir 2>&1 | grep -E '^tt, wide_port' \
	  || { echo "wide_port.cir: no result"; exit 1; }
	@cp tests/cases/vlnggen/missing_library.cir build/cases/vlnggen/
	@cd build/cases/vlnggen && { ngspice -b missing_library.cir > missing_library.log 2>&1; code=$$?; \
	  grep -E '^tt, missing_library' missing_library.log | sed "s/$$/, ngspice exit $$code/"; } \
	  || { echo "missing_library.cir: no result"; exit 1; }

build/cases/models_%.spice:
	mkdir -p $(dir $@)
	printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n' "$(PDK_ROOT)" $* > $@

# ------------------------------------------------------------------------------
# Controller co-simulation
# ------------------------------------------------------------------------------
COSIM := build/cosim

# The library is built from the wrapper that generate.py writes with the deck.
# It gives ctrl and dir_n byte-wide ports, because the vlnggen shim misreads
# output bits from 32 up.
#
# Icarus takes the synchroniser's first step from X to 0 as a falling edge and
# clears ctrl at once.  --x-initial-edge gives the two-state model the same edge.
$(COSIM)/ldo_ctrl_cosim.so: rtl/ldo_ctrl.v rtl/ldo_ctrl_params.vh benches/cosim/generate.py tahlib/flow/ctrl.py $(VENV)/ready
	rm -rf $(COSIM)/ldo_ctrl_cosim_obj_dir $@
	mkdir -p $(COSIM)
	$(PYTHON) benches/cosim/generate.py --params rtl/ldo_ctrl_params.vh $(COSIM)
	cd $(COSIM) && { ngspice vlnggen -- --x-initial-edge -I$(CURDIR)/rtl ldo_ctrl_cosim.v $(CURDIR)/rtl/ldo_ctrl.v \
	  > vlnggen.log 2>&1 && test -f ldo_ctrl_cosim.so; } || { cat vlnggen.log; echo "cosim: no ldo_ctrl_cosim.so"; exit 1; }

cosim: $(COSIM)/ldo_ctrl_cosim.so
	@OMP_NUM_THREADS=1 ngspice -b $(COSIM)/ldo_ctrl_cosim.sp > $(COSIM)/ldo_ctrl_cosim.txt 2>&1 \
	  || { cat $(COSIM)/ldo_ctrl_cosim.txt; echo "cosim: ngspice failed"; exit 1; }
	@if grep -q -i -E 'error|warning|cannot open|failed to load' $(COSIM)/ldo_ctrl_cosim.txt; then \
	  cat $(COSIM)/ldo_ctrl_cosim.txt; echo "cosim: ngspice error"; exit 1; \
	fi
	@count=$$(grep -c -E '^cycle [0-9]+ units [0-9]+$$' $(COSIM)/ldo_ctrl_cosim.txt); \
	[ "$$count" -gt 0 ] || { echo "cosim: no result"; exit 1; }; \
	echo "cosim: $$count cycles in $(COSIM)/ldo_ctrl_cosim.txt"

# ------------------------------------------------------------------------------
# Power array sizing study, outside CI
# ------------------------------------------------------------------------------
# The search runs on the supply figures of the controller as last routed, and
# exits 3 when the chosen N differs from it.  The controller is then routed at
# the new N, its supply measured again, and the choice confirmed on the grid.
sizing: ctrl
	@[ -f tahlib/sizing/supply.json ] || $(PYTHON) -m tahlib.sizing.supply
	$(PYTHON) -m tahlib.sizing || [ $$? -eq 3 ]
	$(MAKE) ctrl
	$(PYTHON) -m tahlib.sizing.supply
	$(PYTHON) -m tahlib.sizing --confirm
	$(PYTHON) -m tahlib.sizing.compare
	$(PYTHON) -m tahlib.sizing.compare --costs
	$(PYTHON) -m tahlib.sizing.report

# Transistor-level loop run of the chosen design with the controller in d_cosim
loop-cosim: $(VENV)/ready
	$(PYTHON) -m tahlib.sizing.cosim --choice tahlib/sizing/choice.json --process tt --temp 27 --vin 1.8 \
	  --passives nom --offset 0 --phase 0.25 --schedule reg --fclk 10 --cycles 96 --out build/sizing/cosim/report

clean:
	rm -rf build
