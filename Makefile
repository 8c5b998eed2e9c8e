# STIL: build from source, run the main job at typical, test, and the runs outside CI.
#   make            synthesise the select logic, regenerate the generated cells and
#                   benches, draw the ladder, and run the whole DAC's main function (func) at tt
#   make test       the post scripts' and tools' tests, the kit-rules measure of the drawn
#                   ladder, then `signoff run` on every configuration in signoff/
#   make crossings  block benches at the crossings of the specification's ranges,
#                   outside CI (see the target for what it runs and does not run)
#   make logic      the select logic's self-checking bench and reset test (signoff bench logic)
#   make flow       the stock OpenROAD flow on the select logic, with its slacks (signoff bench flow)
#   make lin-spot   lin's tolerances, outside CI: benches/block/lin_op.sp (tight operating
#                   points) against lin, lin_lp_wide and lin_lp_narrow at ss_cold and ff_hot, no mismatch
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
# the configurations themselves, not the locked limits files they include
RUNCONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

GENERATED := cells/stil.spice cells/stil_ladder.spice cells/stil_tgarray.spice benches/func.sp benches/mode.sp benches/boundary.sp benches/boundary_lp.sp benches/lin.sp \
             benches/lin_lp_wide.sp benches/lin_lp_narrow.sp benches/block/lin_op.sp benches/model/narrow.sp \
             benches/ladder.sp tests/cases/stil_ladder_ties.spice

all: build func

# The project's Python packages (requirements.txt, pinned), installed into $(PYTHON) by the same
# step for `make` and for .ci/run; the stamp is remade whenever the list changes. In a
# virtual environment they go into it; a Python that refuses pip installs stops here.
PYDEPS := build/.pydeps
pydeps: $(PYDEPS)
$(PYDEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --disable-pip-version-check -q -r requirements.txt
	$(PYTHON) -c "import numpy, gdstk, klayout.db, pytest, matplotlib"
	@touch $@

build: $(PYDEPS) $(GENERATED) build/stil_sel.spice build/gds/stil_ladder.gds

# the drawn ladder: the kit's rppd PCell (through $PYTHON_EXE's klayout module) placed by
# gdstk; its tie and strap table goes to build/gds/stil_ladder.ties.txt
build/gds/stil_ladder.gds: cells/stil_ladder_gds.py tools/gen_ladder.py $(PYDEPS)
	@mkdir -p build/gds
	$(PYTHON) cells/stil_ladder_gds.py $@ > build/gds/stil_ladder.ties.txt
	@cat build/gds/stil_ladder.ties.txt

build/stil_sel.spice: rtl/stil_sel.sv syn/stil_sel.tcl tools/netlist2spice.py tools/check_gating.py
	$(MAKE) -C syn

cells/stil.spice: tools/gen_top.py tools/gen_ladder.py
	$(PYTHON) $< > $@
cells/stil_ladder.spice: tools/gen_ladder.py
	$(PYTHON) $< > $@
cells/stil_tgarray.spice: tools/gen_tgarray.py
	$(PYTHON) $< > $@
benches/func.sp: tools/gen_func.py
	$(PYTHON) $< > $@
benches/mode.sp: tools/gen_mode.py tools/gen_top.py tools/gen_tgarray.py tools/gen_ladder.py
	$(PYTHON) $< > $@

benches/boundary.sp: tools/gen_boundary.py tools/gen_func.py
	$(PYTHON) $< fast > $@
benches/boundary_lp.sp: tools/gen_boundary.py tools/gen_func.py
	$(PYTHON) $< lp > $@
benches/lin.sp: tools/gen_lin.py tools/gen_top.py tools/gen_ladder.py
	$(PYTHON) $< > $@
benches/lin_lp_wide.sp: tools/gen_lin.py tools/gen_top.py tools/gen_ladder.py
	$(PYTHON) $< lp_wide > $@
benches/lin_lp_narrow.sp: tools/gen_lin.py tools/gen_top.py tools/gen_ladder.py
	$(PYTHON) $< lp_narrow > $@
benches/block/lin_op.sp: tools/gen_lin.py tools/gen_top.py tools/gen_ladder.py
	$(PYTHON) $< op > $@
benches/model/narrow.sp: tools/gen_lin.py tools/gen_top.py tools/gen_ladder.py
	$(PYTHON) $< model > $@
benches/ladder.sp: tools/gen_ladder_bench.py tools/gen_ladder.py tools/gen_tgarray.py
	$(PYTHON) $< > $@
tests/cases/stil_ladder_ties.spice: tools/gen_ladder_ties.py cells/stil_ladder_gds.py tools/gen_ladder.py
	$(PYTHON) $< > $@

# the generated files that are committed must equal what their generators write now
check-generated: build
	git diff --exit-code -- $(GENERATED)

func: build
	$(SIGNOFF) sim signoff/stil.toml func --corner tt

unit: $(PYDEPS)
	$(PYTHON) -m pytest -q tests

# the select logic's two command benches, outside signoff; work folders build/logic, build/flow
logic: build/stil_sel.spice
	$(PYTHON) benches/logic/run.py

flow: build/stil_sel.spice
	$(PYTHON) flow/run.py

# the project's own measure of two kit rules (LU.b, space beside wide lines) on each drawn
# block; the kit's DRC in signoff judges
kit-rules: build
	@$(PYTHON) tools/kit_rules.py build/gds/stil_ladder.gds > build/gds/stil_ladder.kit_rules.txt; \
	  status=$$?; cat build/gds/stil_ladder.kit_rules.txt; exit $$status

# The configurations run side by side (the ladder's takes under a minute beside the whole
# DAC's); each one's output is printed when all have ended, and any failure fails the target.
test: build check-generated unit kit-rules
	@mkdir -p build/test; \
	for c in $(RUNCONFIGS); do n=$$(basename $$c .toml); \
	  ( $(SIGNOFF) run $$c > build/test/$$n.log 2>&1; echo $$? > build/test/$$n.rc ) & \
	done; wait; status=0; \
	for c in $(RUNCONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/test/$$n.log; \
	  rc=$$(cat build/test/$$n.rc 2>/dev/null || echo 1); \
	  [ "$$rc" = 0 ] || { echo "== signoff run $$c exited $$rc"; status=1; }; \
	done; exit $$status

# Outside CI: each block's shortest bench at the crossings of the ranges, and the
# power-down case with the logic inputs at VDD/2. Results go to build/crossings/
# and their figures are copied into docs/crossings.md.
crossings: build
	@echo "crossings: refsw_r, step_fast, step_lp, wake, wake_lp and func on the ladder's schematic and on its"
	@echo "  extracted layout; decode_dc, pm and idd; boundary and boundary_lp on the extracted layout; at ss_hot,"
	@echo "  ff_cold, ff_hot_lowv, ss_cold_pbcs, ff_hot_pwcs, sf_cold and fs_hot; ipd_midrail and ipd at ff_hot. Not run here: lin, and"
	@echo "  mismatch samples at the crossings."
	$(PYTHON) tools/crossings.py

# Outside CI: the spot check of lin's tolerances (docs/design-notes.md, "lin's tolerances").
# At each corner the three runs go side by side; their folders are signoff's.
LINSPOT_CORNERS := ss_cold ff_hot
lin-spot: build
	@set -e; for c in $(LINSPOT_CORNERS); do \
	  echo "== lin-spot $$c"; \
	  $(SIGNOFF) sim benches/block/lin_op.toml lin_op --corner $$c > build/lin_op.$$c.log & p1=$$!; \
	  $(SIGNOFF) sim signoff/stil.toml lin --corner $$c --samples 0 > build/lin.$$c.log & p2=$$!; \
	  $(SIGNOFF) sim signoff/stil.toml lin_lp_wide --corner $$c --samples 0 > build/lin_lp_wide.$$c.log & p3=$$!; \
	  $(SIGNOFF) sim signoff/stil.toml lin_lp_narrow --corner $$c --samples 0 > build/lin_lp_narrow.$$c.log & p4=$$!; \
	  wait $$p1; wait $$p2; wait $$p3; wait $$p4; \
	  $(PYTHON) benches/post/lin_spot.py build/signoff/lin_op.sim.lin_op/spec/lin_op/$$c/spot.dat \
	    build/signoff/stil.sim.lin/spec/lin/$$c/lin.dat \
	    build/signoff/stil.sim.lin_lp_wide/spec/lin_lp_wide/$$c/lin.dat \
	    build/signoff/stil.sim.lin_lp_narrow/spec/lin_lp_narrow/$$c/lin.dat; \
	done

# The datasheet (docs/datasheet.md, docs/datasheet/*.png) and the README's results table,
# from the folders of one whole run (build/signoff/ after `make test`, or RUNDIR=...), outside
# CI; it imports matplotlib:  make datasheet RUN="CI run of commit X, date" [RUNDIR=dir]
RUNDIR ?= build/signoff
datasheet: $(PYDEPS)
	@test -n "$(RUN)" || { echo "datasheet: RUN must name the run"; exit 1; }
	$(PYTHON) tools/gen_datasheet.py --run "$(RUN)" --build $(RUNDIR)

clean:
	rm -rf build

.PHONY: all pydeps build check-generated func unit logic flow kit-rules test crossings lin-spot datasheet clean
