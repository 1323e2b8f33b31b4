DICOREL = bin/dicorel
JOBS ?= $(shell nproc)
SIGNOFF = signoff run signoff/dicorel.toml

# Targets that read build/lib make it first. make test has made it in its
# nominal build stage, so it passes BUILT= to the stages after that one.
BUILT ?= all

.PHONY: all setup lib reference unit unit-before-nominal unit-after-nominal correlate path-gate per-arc per-path check-reports check-sigma check-lvf settle fresh-sigma second-source test bench report signoff-report clean

# Main job: every built cell at both corners into build/lib, each search confirming lib/
all: setup
	$(DICOREL) scripts/write_lib.tcl -out_dir build/lib -committed_dir lib -sigma committed -jobs $(JOBS) \
	  -note "made by make (bin/dicorel scripts/write_lib.tcl -out_dir build/lib -committed_dir lib -sigma committed)" \
	  -report build/lib/build.md

setup:
	@scripts/setup

# Full Monte Carlo of CELLS at CORNERS (every cell with LVF, both corners
# when empty), then the nominal tables, CI check and seed rule of every
# built cell, committed
CELLS ?=
CORNERS ?=
LIB_OPTIONS = $(if $(strip $(CELLS)), -cells "$(strip $(CELLS))")$(if $(strip $(CORNERS)), -full_corners "$(strip $(CORNERS))")
LIB_VARS = $(if $(strip $(CELLS)), CELLS="$(strip $(CELLS))")$(if $(strip $(CORNERS)), CORNERS="$(strip $(CORNERS))")
lib: setup
	$(DICOREL) scripts/write_lib.tcl -out_dir lib -sigma full -jobs $(JOBS)$(LIB_OPTIONS) \
	  -note 'made by make lib$(LIB_VARS) (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full$(LIB_OPTIONS))' \
	  -report reports/lib_build.md -cell_reports reports/lib_build

# The full build's reference set of CELLS at CORNERS alone, on statistics
# made under the tree's fingerprint, then the rest of make lib
reference: setup
	$(DICOREL) scripts/write_lib.tcl -out_dir lib -sigma reference -jobs $(JOBS)$(LIB_OPTIONS) \
	  -note 'made by make reference$(LIB_VARS) (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma reference$(LIB_OPTIONS))' \
	  -report reports/lib_build.md

unit: setup
	$(DICOREL) tests/all.tcl

# The unit test files listed in tests/after_nominal.txt simulate decks of
# the main job, so they run after it and take its runs from the cache
unit-before-nominal: setup
	$(DICOREL) tests/all.tcl -only before_nominal

unit-after-nominal: setup
	$(DICOREL) tests/all.tcl -only after_nominal

# c17 per-arc and per-path tables with the kit's Liberty and with
# build/lib; the per-path run fails on a path gate miss
correlate: all
	$(DICOREL) scripts/correlate.tcl -lib_dir build/lib -out build/per_arc.md -jobs $(JOBS) \
	  -note "make correlate (bin/dicorel scripts/correlate.tcl -lib_dir build/lib -out build/per_arc.md)"
	$(DICOREL) scripts/correlate_paths.tcl -lib_dir build/lib -out build/per_path.md -jobs $(JOBS) \
	  -note "make correlate (bin/dicorel scripts/correlate_paths.tcl -lib_dir build/lib -out build/per_path.md)"

# The path gate alone: our Liberty in build/lib, paths through our cells
path-gate: $(BUILT)
	$(DICOREL) scripts/correlate_paths.tcl -lib_dir build/lib -gated_only -out build/path_gate.md -jobs $(JOBS) \
	  -note "make path-gate (bin/dicorel scripts/correlate_paths.tcl -lib_dir build/lib -gated_only -out build/path_gate.md)"

# The same with lib/, committed
per-arc: setup
	$(DICOREL) scripts/correlate.tcl -lib_dir lib -out reports/per_arc.md -jobs $(JOBS) \
	  -note "make per-arc (bin/dicorel scripts/correlate.tcl -lib_dir lib -out reports/per_arc.md)"

per-path: setup
	$(DICOREL) scripts/correlate_paths.tcl -lib_dir lib -out reports/per_path.md -jobs $(JOBS) \
	  -note "make per-path (bin/dicorel scripts/correlate_paths.tcl -lib_dir lib -out reports/per_path.md)"

# Fingerprints of the committed finding reports against the tree, without simulation
check-reports: setup
	$(DICOREL) scripts/check_reports.tcl

# CI Monte Carlo against the committed statistics
check-sigma: setup
	$(DICOREL) scripts/check_sigma.tcl -lib_dir lib -jobs $(JOBS) -report build/sigma_ci.md

# Every written sigma table of build/lib against the statistics in lib/
check-lvf: $(BUILT)
	$(DICOREL) scripts/check_lvf.tcl -lib_dir build/lib

# One settlement run for each listed sigma miss
settle: setup
	$(DICOREL) scripts/settle.tcl -lib_dir lib -jobs $(JOBS)

# Fresh samples at dfxtp_1's hot CLK to Q reference point, judged with
# their own count
fresh-sigma: setup
	$(DICOREL) scripts/fresh_sigma.tcl -corner hot -cell sky130_fd_sc_hd__dfxtp_1 -jobs $(JOBS) \
	  -out reports/fresh_sigma.md \
	  -note "make fresh-sigma (bin/dicorel scripts/fresh_sigma.tcl -corner hot -cell sky130_fd_sc_hd__dfxtp_1 -out reports/fresh_sigma.md)"

# Second source of constraint sigma at the reference point, one report a
# corner. Both corners run before a miss fails the target.
second-source: setup
	@status=0; \
	for corner in cold hot; do \
	  $(DICOREL) scripts/second_constraint.tcl -corner $$corner -samples 50 -jobs $(JOBS) \
	    -out reports/second_constraint_$$corner.md \
	    -note "make second-source (bin/dicorel scripts/second_constraint.tcl -corner $$corner -samples 50 -out reports/second_constraint_$$corner.md)" \
	    || status=1; \
	done; \
	exit $$status

# The gates and the rebuild, each stage with its time. The kit's
# correlation and the per-arc table are findings (make per-arc, make
# per-path) whose fingerprints check-reports holds. signoff judges
# build/lib, and its [[rebuilt]] check holds lib/ equal to it.
test: setup
	@scripts/stage "unit tests" $(MAKE) unit-before-nominal
	@scripts/stage "nominal build" $(MAKE) all
	@scripts/stage "unit tests after the build" $(MAKE) unit-after-nominal
	@scripts/stage "path gate" $(MAKE) path-gate BUILT=
	@scripts/stage "report fingerprints" $(MAKE) check-reports
	@scripts/stage "sigma checks" $(MAKE) check-lvf check-sigma BUILT=
	@status=0; \
	scripts/stage signoff $(SIGNOFF) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

bench: setup
	$(DICOREL) scripts/bench.tcl

report: setup
	$(DICOREL) scripts/report_between.tcl -lib_dir lib -out reports/between_points.md \
	  -note "make report (bin/dicorel scripts/report_between.tcl -lib_dir lib -out reports/between_points.md)"

# signoff on build/lib, and its arcs figures into a committed report
signoff-report: all
	$(SIGNOFF)
	$(DICOREL) scripts/signoff_figures.tcl -report build/signoff/dicorel-ci/report.json \
	  -out reports/signoff_arcs.md -note "make signoff-report (signoff run signoff/dicorel.toml, then bin/dicorel scripts/signoff_figures.tcl)"

clean:
	rm -rf build
