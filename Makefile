# weave-ladder: `make` builds every netlist, layout and view from source; `make test` runs the
# tests and signoff (what .ci/run calls).
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK := ihp-sg13g2
export WL_XSCHEM_CELLS := $(CURDIR)/build/xschem
export PYTHONPYCACHEPREFIX ?= $(CURDIR)/build/pycache

DESIGNS := dac6 gaincell
CELL_dac6 := wl_dac6
# cells netlisted as a subcircuit (the LVS schematic), not as a deck
SUBCKT_CELLS := $(CELL_dac6) wl_ota wl_trim wl_gaincell
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
WL := $(PYTHON) -m weave_ladder.cli

.PHONY: all schematics netlists layout test pytest signoff check-pending check-imports check-placement \
	check-layout-rules clean xschem-home update-views char char-plots char-benchmark kit \
	mismatch mismatch-plots mismatch-benchmark size check-predict check-trim-steps trim-mc
.DELETE_ON_ERROR:

all: netlists layout

# Every rule that reads the kit waits for this one, which stops with one line naming the cause
# where PDK_ROOT is unset or holds no ihp-sg13g2 kit, or where PDK names another kit (the
# project is for ihp-sg13g2 only; the shell's PDK is overridden above, a command-line one is not).
kit:
	$(if $(strip $(PDK_ROOT)),,$(error PDK_ROOT is not set: it must name the folder that holds the ihp-sg13g2 kit))
	$(if $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),,$(error PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit))
	$(if $(filter ihp-sg13g2,$(PDK)),,$(error PDK=$(PDK): weave-ladder builds for the ihp-sg13g2 kit only))

# xschem wants a .xschem folder in HOME; make one where HOME has none
xschem-home:
	@mkdir -p "$${HOME:-/tmp}/.xschem"

build/xschem/%.stamp: designs/%/sizes.toml $(wildcard weave_ladder/*.py weave_ladder/*/*.py weave_ladder/*/templates/*) | kit
	$(WL) schematic $*
	@touch $@

schematics: $(foreach d,$(DESIGNS),build/xschem/$(d).stamp)

# cells with the top level as a subcircuit (the LVS schematic); benches as plain decks. xschem
# writes into a folder of its own; the netlist replaces the old one only after the check that
# it holds no missing symbol or subcircuit (weave_ladder/checks/netlist.py), so a failed run
# leaves the previous good netlist where it was.
build/netlist/%.spice: build/xschem/dac6.stamp | xschem-home kit
	@rm -rf build/netlist.new/$* && mkdir -p build/netlist build/netlist.new/$*
	if [ -n "$(filter $*,$(SUBCKT_CELLS))" ]; then top=1; else top=0; fi; \
	$(XSCHEM) --tcl "set top_is_subckt $$top" -o build/netlist.new/$* build/xschem/$*.sch \
	|| { echo "xschem failed on build/xschem/$*.sch"; exit 1; }
	@test -s build/netlist.new/$*/$*.spice || { echo "xschem wrote no netlist of $*"; exit 1; }
	$(PYTHON) -m weave_ladder.checks.netlist build/netlist.new/$*/$*.spice \
	  $(if $(filter $*,$(SUBCKT_CELLS)),--cell $*)
	mv build/netlist.new/$*/$*.spice $@

# the gain cell's transconductor, its offset trim's divider wl_trim and the dc bench, from
# designs/gaincell/sizes.toml
build/netlist/wl_ota.spice build/netlist/wl_trim.spice build/netlist/ota_dc.spice: build/xschem/gaincell.stamp

# the gain cell wl_gaincell (two wl_dac6 and wl_ota: its netlist holds their subcircuits after
# its own, as signoff reads a hierarchical schematic) and its benches gain, ac, idd, thd, noise, trim,
# trimscan and startup; the
# benches' nodesets are the sizing engine's op at tt, so the views follow specs/gaincell.toml
# and the divider's sizes too (weave_ladder/gaincell/schematic.py)
GAINCELL_BENCHES := gaincell_gain gaincell_ac gaincell_idd gaincell_thd gaincell_noise gaincell_trim \
	gaincell_trimscan gaincell_startup
build/xschem/gaincell.stamp: designs/dac6/sizes.toml specs/gaincell.toml \
	$(wildcard data/char/*.csv data/char/*.json)
build/netlist/wl_gaincell.spice $(GAINCELL_BENCHES:%=build/netlist/%.spice): build/xschem/gaincell.stamp

.PHONY: gaincell-netlists gaincell-spec
gaincell-netlists: build/netlist/wl_gaincell.spice $(GAINCELL_BENCHES:%=build/netlist/%.spice)

# The gain cell's spec rows alone, every item printed, while designing (`make signoff` runs
# signoff/gaincell.toml whole). With no layout yet the rows run on the schematic (each row's item
# ROW/schematic): the benches gain, ac, idd, thd, noise and trim at the five corners and the step row's
# 40 samples: 60 runs of 2 to 12 s each and the five thd runs of 94 to 102 s (three transients
# each): 160 s on 8 cores.
gaincell-spec: gaincell-netlists | kit
	$(SIGNOFF) run signoff/gaincell.toml --only spec -v

netlists: build/netlist/wl_dac6.spice build/netlist/dac6_dc.spice \
	build/netlist/dac6_lin.spice build/netlist/wl_ota.spice build/netlist/wl_trim.spice \
	build/netlist/ota_dc.spice \
	gaincell-netlists

build/gds/wl_dac6.gds: designs/dac6/sizes.toml $(wildcard weave_ladder/*.py weave_ladder/*/*.py) | kit
	$(WL) layout dac6

layout: build/gds/wl_dac6.gds

pytest: all
	$(PYTHON) -m pytest -q

check-pending:
	$(PYTHON) -m weave_ladder.checks.pending_history signoff/pending

# no module of weave_ladder imports another in a circle
check-imports:
	$(PYTHON) -m weave_ladder.checks.imports

# the project's own layout checks, on the GDS just built
check-placement: netlists layout
	$(PYTHON) -m weave_ladder.checks.placement --design dac6

check-layout-rules: layout
	$(PYTHON) -m weave_ladder.checks.rules --design dac6

# Signoff prints a stage only when it ends; its spec and faults stages take minutes. While it
# runs, a watcher prints once a minute how many of its bench runs have finished (a run folder
# with its run.log) and how many fault copies have started; it stops with signoff.
define watch_signoff
sh -c 'trap "kill \$$s 2>/dev/null; exit 0" TERM; d=build/signoff/$(1); \
  while :; do sleep 60 & s=$$!; wait $$s; \
    n=$$(ls -d $$d/spec/*/*/ 2>/dev/null | wc -l); \
    f=$$(ls $$d/spec/*/*/run.log 2>/dev/null | wc -l); \
    k=$$(ls -d $$d/faults/*/ 2>/dev/null | wc -l); \
    echo "  (signoff $(1) still running: $$f of $$n bench runs finished, $$k fault copies started)"; \
  done'
endef

# Both designs whole, one after the other; signoff fails when either fails. The gain cell has no
# layout yet: its drc, lvs and pex have nothing to judge and its spec rows run on the schematic,
# open until the layout exists (signoff/gaincell.toml).
signoff: all
	@echo "signoff run signoff/dac6.toml: drc, lvs, pex, then the spec stage (every bench at 5 corners and 40 samples) and the faults stage; each stage is printed when it ends"
	@$(call watch_signoff,dac6) & w=$$!; $(SIGNOFF) run signoff/dac6.toml; s=$$?; \
	kill $$w 2>/dev/null; wait $$w 2>/dev/null; \
	echo "signoff run signoff/gaincell.toml: the spec stage on the schematic (every bench at 5 corners and 40 samples), then its faults"; \
	$(call watch_signoff,gaincell) & w=$$!; $(SIGNOFF) run signoff/gaincell.toml; g=$$?; \
	kill $$w 2>/dev/null; wait $$w 2>/dev/null; \
	if [ $$s -ne 0 ] || [ $$g -ne 0 ]; then exit 1; fi

test: all pytest check-pending check-imports check-placement check-layout-rules check-predict check-trim-steps signoff

# The trim scan (weave-ladder trim scan): the nominal gain cell's output at every trim
# code t, every d1 = 13..50 and every corner of the specification (build/trim/scan.csv), and the
# own check of its 31 steps at each, with the engine's predicted step against it at tt
# (weave_ladder/checks/trim_steps.py)
build/trim/scan.csv: build/netlist/gaincell_trimscan.spice signoff/gaincell.limits.toml | kit
	$(WL) trim scan --out $@

check-trim-steps: build/trim/scan.csv
	$(PYTHON) -m weave_ladder.checks.trim_steps

# The trim routine over the tool's own 200-sample Monte Carlo at tt, its drift at the extreme
# corners over samples 1..40 and its cross-check (`weave-ladder trim`: data/mc/trim_mc.csv,
# trim_drift.csv, doc/trim_mc.png; committed; outside `make all` and CI)
trim-mc: build/netlist/gaincell_trim.spice build/netlist/gaincell_trimscan.spice | kit
	$(WL) trim --samples 200 --out data/mc --png doc/trim_mc.png

# the characterisation tables (committed under data/char; outside `make all`, since they change
# only with the kit)
char:
	$(WL) char --out data/char

# the gm/ID plots of doc/char.md, and the benchmark of all cores against one (not in CI)
char-plots:
	$(PYTHON) benches/char_plots.py

char-benchmark:
	$(PYTHON) benches/char_benchmark.py

# the prediction test: the engine's per-code predictions against the committed 200-sample Monte
# Carlo of `make mc-long` (weave_ladder/checks/predict.py; it reads the netlist's hash), and the
# engine's loop predictions against the loop bench at every corner and code
# (weave_ladder/checks/loop_predict.py)
check-predict: build/netlist/wl_dac6.spice build/netlist/wl_ota.spice build/netlist/wl_trim.spice
	$(PYTHON) -m weave_ladder.checks.predict
	$(PYTHON) -m weave_ladder.checks.loop_predict

# the engine: designs/dac6/sizes.toml and its predictions from specs/dac6.toml and data/char,
# then the gain cell's transconductor and cap (designs/gaincell, which reads dac6's sizes;
# committed; outside `make all`, since they change only with the specifications or the data)
size: | kit
	$(WL) size specs/dac6.toml
	$(WL) size specs/gaincell.toml

# the mismatch Monte Carlo and its fit (committed under data/char/mismatch*; outside `make all`),
# its plot in doc/char.md, and its benchmark of all cores against one (not in CI)
mismatch: | kit
	$(WL) mismatch --out data/char

mismatch-plots:
	$(PYTHON) benches/mismatch_plots.py

mismatch-benchmark: | kit
	$(PYTHON) benches/mismatch_benchmark.py

clean:
	rm -rf build

# copy the generated xschem views to xschem/, where they are committed ([[rebuilt]] holds them)
update-views: schematics
	cp build/xschem/wl_dac6.sch build/xschem/wl_dac6.sym build/xschem/dac6_dc.sch \
	  build/xschem/dac6_lin.sch build/xschem/wl_ota.sch build/xschem/wl_ota.sym \
	  build/xschem/wl_trim.sch build/xschem/wl_trim.sym \
	  build/xschem/ota_dc.sch build/xschem/wl_gaincell.sch build/xschem/wl_gaincell.sym \
	  $(GAINCELL_BENCHES:%=build/xschem/%.sch) xschem/

# The fixed-seed Monte Carlo of dac6, of the gain cell's pair of ladders in an ideal loop and of
# the whole gain cell (its gain bench's deck at tt): the data of the sizing engine's prediction
# test (data/mc, committed; outside `make all` and CI, whose short form re-runs three seeds in
# the tests). 200 samples of each deck on 4 workers: about 4 minutes for dac6 and the pair (4 min
# 12 s with the netlist rebuilt, this machine shared with other work) and 8 minutes (486 s, 2026-12-23) for the
# cell. Run it again whenever the sizes change: the netlists are rebuilt first, and the tables
# record their hash, unit and vref, so that data of other sizes fail when read.
.PHONY: mc-long
mc-long: build/netlist/wl_dac6.spice build/netlist/gaincell_gain.spice | kit
	$(WL) montecarlo all --samples 200 --workers 4 --out data/mc

# The operating-range crossings: the short benches of both blocks at the cases outside the
# specification's corners and the gain cell's start-up bench at its corners, through signoff sim
# (benches/crossings.py: data/crossings/gaincell.csv, dac6.csv and table.md, committed; outside
# `make all` and CI). CROSSINGS_WORKERS runs at once, one core each.
CROSSINGS_WORKERS ?= 4
.PHONY: crossings
crossings: gaincell-netlists build/netlist/wl_dac6.spice build/netlist/dac6_dc.spice layout | kit
	$(PYTHON) benches/crossings.py --workers $(CROSSINGS_WORKERS)

# The transconductor's benches (weave_ladder/ota/bench.py) at one corner (OTA_CORNER, default tt)
# or, `ota-all`, both benches at every corner on separate workers; outside `make all`.
OTA_CORNER ?= tt
.PHONY: ota-dc ota-loop ota-all
ota-dc: build/netlist/ota_dc.spice | kit
	$(WL) ota-bench dc --corner $(OTA_CORNER)

ota-loop: build/netlist/wl_ota.spice build/netlist/wl_trim.spice build/netlist/wl_dac6.spice | kit
	$(WL) ota-bench loop --corner $(OTA_CORNER)

ota-all: build/netlist/wl_ota.spice build/netlist/wl_trim.spice build/netlist/ota_dc.spice build/netlist/wl_dac6.spice | kit
	$(WL) ota-bench all
