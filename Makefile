# Wood build, sign-off and tests

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KIT ?= sky130
BLOCK ?= twin_tia
PYTHON_EXE ?= /opt/eda/bin/python3

GDS = build/gds/$(BLOCK).gds

# Kits with a sign-off configuration; only SKY130 is drawn so far
KITS = sky130 sg13g2
LAYOUT_KITS = sky130

.PHONY: install netlist layout layout-kit check-guard signoff run test pending clean

# Install the package and its test tools
install: .installed
.installed: pyproject.toml
	$(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

# Write the schematic netlist from topology and sizing
netlist:
	$(PYTHON) -m wood.spice.netlist --block $(BLOCK) --kit $(KIT)

# Draw the cell with Magic through wood layout, which searches Magic's log for
# errors (Magic exits 0 after a Tcl error), measures the cell and pictures it.
# SIZING=FILE draws another sizing file.
layout: layout-kit
	PDK_ROOT=$(PDK_ROOT) PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m wood layout \
		--block $(BLOCK) --kit $(KIT) $(if $(SIZING),--sizing $(SIZING))

# Refuse a kit that has no layout script yet
layout-kit:
	@case " $(LAYOUT_KITS) " in *" $(KIT) "*) ;; \
	*) echo "make: KIT=$(KIT) has no layout yet, and make layout and make check-guard take KIT=$(LAYOUT_KITS) only" >&2; \
	   exit 1;; esac

# Check the substrate ring of the built cell
check-guard: layout-kit
	$(PYTHON_EXE) wood/checks/guard_ring.py $(GDS) --cell $(BLOCK)

# Build, then hand over to signoff untouched
signoff:
	$(PYTHON) -m wood signoff --block $(BLOCK) --kit $(KIT)

run: install
	$(MAKE) --no-print-directory signoff

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Build, run the tests, then sign off on every kit and print the open items whatever the verdicts
test: install
	$(MAKE) --no-print-directory layout KIT=sky130
	$(MAKE) --no-print-directory check-guard KIT=sky130
	$(PYTHON) -m pytest
	status=0; for kit in $(KITS); do \
		$(MAKE) --no-print-directory signoff KIT=$$kit || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build runs .installed

# Mismatch yield of the extracted SKY130 cell, 30 samples at all 25 points. The cell is
# extracted into its own folder, so a sign-off report in build/signoff is kept. This is a
# long run (see doc/mc.md), so CI leaves it out. MC_JOBS sets the ngspice processes.
MC_SIGNOFF = build/mc/signoff_sky130
.PHONY: mc-full
mc-full: install
	$(MAKE) --no-print-directory netlist layout KIT=sky130
	signoff run signoff/$(BLOCK)_sky130.toml --only lvs,pex --out $(MC_SIGNOFF)
	$(PYTHON) -m wood mc --kit sky130 --block $(BLOCK) --runs 30 \
		--extracted $(MC_SIGNOFF)/netlists/$(BLOCK).spice $(if $(MC_JOBS),--jobs $(MC_JOBS))
