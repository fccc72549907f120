# ---------------------------------------------------------------------------
# Makefile: AALCA's netlists, benches and test command
# ---------------------------------------------------------------------------
# The specification's make targets. `make check` is the test command (CI runs it).
# MODE is fast or slow (the amplifier's MODE pin: fast is MODE high); CORNER is one of the specification's;
# VARIANT is se (aalca, single-ended) or fd (aalca_fd, fully differential) for sim, stab, noise, model-check.

MODES    := fast slow
CORNERS  := tt ss_hot ss_cold ff_cold ff_hot
VARIANTS := se fd
MODE     ?= fast
CORNER   ?= tt
VARIANT  ?= se
LEAVES   := aalca_bias aalca_ota aalca_comp aalca_fb aalca_fd_ota aalca_cmfb
PRODUCTS := aalca aalca_fd
CONFIG    = $(if $(filter fd,$(VARIANT)),signoff/aalca_fd.toml,signoff/aalca.toml)
FD        = $(if $(filter fd,$(VARIANT)),_fd,)
FAST      = $(if $(filter fast,$(MODE)),1,0)
SIM      = signoff sim $(CONFIG)
# signoff sim judges every row on whatever it ran (a slow-mode run "misses" the fast-mode rows), so its exit
# status is not the target's: a target fails when the bench did not print its figure.
PRINTED  = grep -q -E '[:,] $(1)=[-0-9]' $(2) || { echo "make: the bench printed no $(1); see $(2)" >&2; exit 1; }
comma   := ,
# each target's runs in a folder of its own, so that targets started together do not meet in build/signoff
RUNS     = build/runs/$@-$(VARIANT)-$(CORNER)-$(MODE)
export PDK := ihp-sg13g2

.PHONY: all python netlist sim stab noise sweep layout pex lef rules pictures schematics plots model-check datasheet signoff-all check args
.NOTPARALLEL:

all: netlist

# The Python packages that the post steps, layout scripts and tests import, installed where one is missing.
PYTHON_PACKAGES := pytest numpy klayout

python:
	@python3 -c "import pytest, numpy, klayout.db" 2>/dev/null || \
	  python3 -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)

# xschem netlists each leaf into build/, one run at a time (several at once can cut a netlist).
netlist: $(LEAVES:%=build/%.spice) $(PRODUCTS:%=build/%.cell.spice)

build/%.spice: design/%.sch design/%.sym
	@mkdir -p build "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc -o build -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "make: xschem wrote no .subckt $* into $@" >&2; rm -f $@; exit 1; }

# A product cell's schematic for LVS (build/CELL.cell.spice): design/CELL.spice over its leaves' netlists,
# without the route estimates that its layout now draws.
build/%.cell.spice: design/%.spice design/assemble.py $(LEAVES:%=build/%.spice)
	python3 design/assemble.py design/$*.spice $@

args:
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "make: MODE=$(MODE) is not valid; use one of: $(MODES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make: CORNER=$(CORNER) is not valid; use one of: $(CORNERS)" >&2; exit 2;; esac
	@case " $(VARIANTS) " in *" $(VARIANT) "*) ;; *) echo "make: VARIANT=$(VARIANT) is not valid; use one of: $(VARIANTS)" >&2; exit 2;; esac

# The whole amplifier at transistor level: its 0.1% settling time (t_settle_ns), rising and falling edges.
sim: args python pex
	@mkdir -p build/runs
	$(SIM) settle$(FD) --corner $(CORNER) --at fast=$(FAST) --samples 0 --out $(RUNS) > $(RUNS).log || true
	@cat $(RUNS).log; $(call PRINTED,t_settle_ns,$(RUNS).log)

# Phase margin by Tian's injection, loop closed at DC, amplify and reset phases.
stab: args python pex
	@mkdir -p build/runs
	$(SIM) stab$(FD) --corner $(CORNER) --at fast=$(FAST) --samples 0 --out $(RUNS) > $(RUNS).log || true
	@cat $(RUNS).log; $(call PRINTED,pm_deg,$(RUNS).log)

# Input-referred .noise integrated over 1 kHz-10 MHz (vn_in_uv) and 1 kHz-2.5 MHz (vn_in_slow_uv).
noise: args python pex
	@mkdir -p build/runs
	$(SIM) noise$(FD) --corner $(CORNER) --at fast=$(FAST) --samples 0 --out $(RUNS) > $(RUNS).log || true
	@cat $(RUNS).log; $(call PRINTED,vn_in_uv,$(RUNS).log)

# Every bench at every corner in both modes (offset: the nominal sample only), recorded in doc/sweep.md.
sweep: python pex
	$(SIM) settle stab olgain noise offset supply startup psrr pedestal --corner $(subst $(eval) ,$(comma),$(CORNERS)) \
	  --at fast=0,1 --samples 0 > build/sweep.log || true
	@! grep -E "gave no value|ngspice:|has no value" build/sweep.log || { echo "make: a bench failed; see build/sweep.log" >&2; exit 1; }
	python3 doc/sweep.py < build/sweep.log > doc/sweep.md

# Reset time needed after the pin changes into the mode MODE names (t_mode_us), and the shift of a change
# with RST low (dv_mode_mv).
.PHONY: mode crossings
mode: args python pex
	@mkdir -p build/runs
	$(SIM) mode --corner $(CORNER) --at fast=$(FAST) --samples 0 --out $(RUNS) > $(RUNS).log || true
	@cat $(RUNS).log; $(call PRINTED,t_mode_us,$(RUNS).log)

# Each block's shortest bench at the corner crossings, outside CI, recorded in doc/crossings.md (aalca) and
# doc/crossings_fd.md (aalca_fd), failures too. The crossing corners are in bench/crossings.toml and
# crossings_fd.toml; each bench runs in the modes that its rows name.
CROSSINGS           := ss_cold ff_hot_low ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES    := startup olgain stab settle
CROSSING_BENCHES_FD := startup_fd olgain_fd stab_fd settle_fd

crossings: python pex
	@mkdir -p build/crossings build/crossings_fd
	@for corner in $(CROSSINGS); do \
	  signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 --out build/crossings/$$corner \
	    > build/crossings/$$corner.log 2>&1; cat build/crossings/$$corner.log; \
	  signoff sim bench/crossings_fd.toml $(CROSSING_BENCHES_FD) --corner $$corner --samples 0 -j 2 \
	    --out build/crossings_fd/$$corner > build/crossings_fd/$$corner.log 2>&1; cat build/crossings_fd/$$corner.log; done
	python3 doc/crossings.py --config bench/crossings.toml --logs build/crossings --benches $(CROSSING_BENCHES) \
	  --out doc/crossings.md $(CROSSINGS); status=$$?; \
	python3 doc/crossings.py --config bench/crossings_fd.toml --logs build/crossings_fd \
	  --benches $(CROSSING_BENCHES_FD) --out doc/crossings_fd.md \
	  --title "AALCA_FD: each block's shortest bench at the corner crossings" $(CROSSINGS) && exit $$status

# The column fixed-pattern record (design review RV7), outside CI: 200 fixed-seed mismatch samples of each
# bench at tt, recorded with 95% intervals in doc/fpn.md, failures too. Each run writes its command as the
# first line of build/fpn/RUN.log and its folder to build/fpn/RUN; signoff sim's status is not the target's.
.PHONY: fpn
FPN_SAMPLES := 200
FPN_RUN      = command="$(strip signoff sim $(2) $(1) --corner tt --samples $(FPN_SAMPLES) $(3) -j 2 --out build/fpn/$(1))"; \
  echo "$$command" > build/fpn/$(1).log; $$command >> build/fpn/$(1).log 2>&1; cat build/fpn/$(1).log

fpn: python pex
	@mkdir -p build/fpn
	@$(call FPN_RUN,offset,bench/fpn.toml,--at fast=1)
	@$(call FPN_RUN,pedestal,bench/fpn.toml,--at fast=1)
	@$(call FPN_RUN,offset_fd,bench/fpn_fd.toml,--at fast=1)
	@$(call FPN_RUN,fb_caps,bench/fpn_fb.toml)
	python3 doc/fpn.py --runs build/fpn --samples $(FPN_SAMPLES) --out doc/fpn.md

# Phase margin against output load at the worst corner (design review RV9), outside CI, recorded in
# doc/loads.md, failures too. The corners run once at the stab benches' 1 pF to confirm the worst one;
# bench/loads.toml and loads_fd.toml then sweep the load (.param cload) there, in both modes.
# Each run writes the command that ran as its log's first line, for the record.
.PHONY: loads
LOAD_CORNER  := ff_hot
LOAD_CORNERS := $(subst $(eval) ,$(comma),$(CORNERS))
LOAD_MODES   := fast=0,1
LOADS        := 0.5p,0.75p,1p,1.25p,1.5p,1.75p,2p
LOAD_SIM      = echo "command: signoff sim $(2) --samples 0 -j 2 --out build/loads/$(1)" > build/loads/$(1).log; \
  signoff sim $(2) --samples 0 -j 2 --out build/loads/$(1) >> build/loads/$(1).log 2>&1; cat build/loads/$(1).log

loads: python pex
	@mkdir -p build/loads
	@$(call LOAD_SIM,corners,bench/loads.toml stab --corner $(LOAD_CORNERS) --at $(LOAD_MODES))
	@$(call LOAD_SIM,corners_fd,bench/loads_fd.toml stab_fd --corner $(LOAD_CORNERS) --at $(LOAD_MODES))
	@$(call LOAD_SIM,sweep,bench/loads.toml stab --corner $(LOAD_CORNER) --at $(LOAD_MODES) --at cload=$(LOADS))
	@$(call LOAD_SIM,sweep_fd,bench/loads_fd.toml stab_fd --corner $(LOAD_CORNER) --at $(LOAD_MODES) --at cload=$(LOADS))
	python3 doc/loads.py --logs build/loads --corner $(LOAD_CORNER) --corners $(LOAD_CORNERS) --loads $(LOADS) \
	  --out doc/loads.md

# Drawn cells: each layout/CELL.tcl places the kit's generators in Magic and writes build/layout/CELL.gds.
# Magic leaves a Tcl error in its log and goes on, so the log is read as well as the GDS's presence.
# An earlier run's .mag names generated subcells that were never saved, so each draw starts afresh.
DRAWN   := aalca_ota aalca_comp aalca_bias aalca_fb aalca_fd_ota aalca_cmfb
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(DRAWN:%=build/layout/%.gds) $(PRODUCTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl | python
	@mkdir -p build/layout; rm -f $@ build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@! grep -E -i '^error|invalid command|can.t read|wrong # args' build/layout/$*.log || { echo "make: Magic failed on layout/$*.tcl; see build/layout/$*.log" >&2; exit 1; }
	@test -s $@ || { echo "make: Magic wrote no $@; see build/layout/$*.log" >&2; exit 1; }
	python3 layout/extblock.py $@

# Product cells: layout/CELL.tcl places its leaves' GDS as drawn (EXTBlock included) and routes them.
$(PRODUCTS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl | python
	@rm -f $@ build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@! grep -E -i '^error|invalid command|can.t read|wrong # args' build/layout/$*.log || { echo "make: Magic failed on layout/$*.tcl; see build/layout/$*.log" >&2; exit 1; }
	@test -s $@ || { echo "make: Magic wrote no $@; see build/layout/$*.log" >&2; exit 1; }

build/layout/aalca.gds: $(addprefix build/layout/,aalca_fb.gds aalca_ota.gds aalca_comp.gds aalca_bias.gds)
build/layout/aalca_fd.gds: $(addprefix build/layout/,aalca_fb.gds aalca_fd_ota.gds aalca_comp.gds aalca_cmfb.gds aalca_bias.gds)

# The kit's LU.b and wide-line spacing rules, measured by the project's own script on each drawn cell.
rules: layout
	python3 layout/ihp_rules.py $(DRAWN:%=build/layout/%.gds) $(PRODUCTS:%=build/layout/%.gds)

# The layout pictures of the datasheet (doc/layout_CELL.png), rendered with the kit's layer colours.
pictures: layout
	@for cell in $(DRAWN) $(PRODUCTS); do python3 doc/render_layout.py build/layout/$$cell.gds doc/layout_$$cell.png 800 || exit 1; done

# The schematic pictures (doc/schematic_CELL.png): xschem's SVG of each leaf, made PNG by cairosvg.
schematics:
	@mkdir -p "$(HOME)/.xschem"
	@for cell in $(LEAVES); do python3 doc/render_schematic.py design/$$cell.sch doc/schematic_$$cell.png 1400 || exit 1; done

# Magic's C-only extraction of each drawn cell (build/extracted/CELL.spice, by the cell's own configuration),
# then the NWell junctions that Magic leaves out: build/extracted/CELL.wells.spice, the netlist signed off.
# A product cell is extracted whole, by its own configuration signoff/CELL_cell.toml.
pex: layout netlist
	@for cell in $(DRAWN); do signoff extract -D wells= signoff/$$cell.toml $$cell || exit 1; \
	  python3 layout/well_junction.py build/layout/$$cell.gds build/extracted/$$cell.spice \
	    build/extracted/$$cell.wells.spice || exit 1; done
	@for cell in $(PRODUCTS); do signoff extract -D wells= signoff/$${cell}_cell.toml $$cell || exit 1; \
	  python3 layout/well_junction.py build/layout/$$cell.gds build/extracted/$$cell.spice \
	    build/extracted/$$cell.wells.spice || exit 1; done

# The product cells' LEF abstracts (build/lef/CELL.lef), pins in their symbols' order. lef/CELL.lef is the
# committed copy: signoff's rebuilt check holds it equal to this one, so copy it over after a change.
lef: $(PRODUCTS:%=build/lef/%.lef)

build/lef/%.lef: build/layout/%.gds design/%.sym layout/lef.py | python
	python3 layout/lef.py build/layout/$*.gds design/$*.sym $@

# The model bench at CORNER: model/aalca.sv fitted to block runs of the drawn core, its 0.1% settling time
# against the transistors' (t_model_ns, t_xtor_ns, settle_err_pct); the whole run is in
# build/runs/model-check-CORNER-MODE.log.
model-check: args python pex
	@! test "$(VARIANT)" = fd || { echo "make: the differential model (model_fd) is not built yet; see signoff/pending" >&2; exit 1; }
	@mkdir -p build/runs
	$(SIM) model --corner $(CORNER) --at fast=$(FAST) --samples 0 --out $(RUNS) > $(RUNS).log || true
	@$(call PRINTED,settle_err_pct,$(RUNS).log)
	@for name in t_model_ns t_xtor_ns settle_err_pct; do \
	  grep -o -E "[:,] $$name=[-0-9.e+]+" $(RUNS).log | sed -E 's/^[:,] ([a-z_]+)=/\1 = /'; done

# The datasheet's plots (doc/plot_*.png) from benches at the typical corner, nominal sample; not in make check.
# signoff sim judges every row on whatever it ran, so its status is not the target's: plots.py fails when a
# bench left no data.
PLOTS := build/plots

plots: python pex
	@mkdir -p $(PLOTS)
	$(SIM) settle stab noise --corner tt --at fast=1 --samples 0 -j 2 --out $(PLOTS)/fast > $(PLOTS)/fast.log || true
	$(SIM) noise --corner tt --at fast=0 --samples 0 --out $(PLOTS)/slow > $(PLOTS)/slow.log || true
	python3 doc/plots.py --fast $(PLOTS)/fast --slow $(PLOTS)/slow

# Every sign-off configuration whole, into build/signoff/NAME/.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
REPORTS := $(CONFIGS:signoff/%.toml=build/signoff/%/report.json)

signoff-all: netlist layout pex lef
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j 2 || exit 1; done

# doc/datasheet.md from the last sign-off run; a clean clone runs the sign-off first.
datasheet: netlist
	@for report in $(REPORTS); do test -f $$report || { \
	  echo "make datasheet: $$report is missing, so the sign-off runs first" >&2; $(MAKE) signoff-all || exit 1; break; }; done
	python3 doc/datasheet.py --out doc/datasheet.md

# The test command: netlist and layout from source, the project's tests and rules, every sign-off
# configuration whole, the datasheet from that run (into build/, so the committed one stays), the open list.
check: python netlist layout rules pex lef
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	python3 doc/datasheet.py --out build/datasheet.md
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending
