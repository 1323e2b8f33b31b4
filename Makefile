DICOREL = bin/dicorel
JOBS ?= $(shell nproc)
SIGNOFF = signoff run signoff/dicorel.toml

.PHONY: all lib unit signoff-build signoff-committed test bench report clean

# Main job: dfxtp_1 at both corners into build/lib, searches bracketed by lib/
all:
	$(DICOREL) scripts/write_lib.tcl -out_dir build/lib -committed_dir lib -jobs $(JOBS) \
	  -note "made by make (bin/dicorel scripts/write_lib.tcl -out_dir build/lib -committed_dir lib)" \
	  -report build/lib/build.md

# Full characterisation, committed
lib:
	$(DICOREL) scripts/write_lib.tcl -out_dir lib -jobs $(JOBS) \
	  -note "made by make lib (bin/dicorel scripts/write_lib.tcl -out_dir lib)" \
	  -report reports/lib_build.md

unit:
	$(DICOREL) tests/all.tcl

signoff-build: all
	$(SIGNOFF)

signoff-committed:
	$(SIGNOFF) -D variant=committed -D libdir=lib

test: unit
	$(MAKE) all
	@status=0; \
	$(SIGNOFF) || status=1; \
	$(SIGNOFF) -D variant=committed -D libdir=lib || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

bench:
	$(DICOREL) scripts/bench.tcl

clean:
	rm -rf build

report:
	$(DICOREL) scripts/report_between.tcl -lib_dir lib -out reports/between_points.md
