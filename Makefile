# iffy-taps: make cells rebuilds every cell from its Magic Tcl source.
# The command line (tclsh iffy.tcl ...) does the sign-off steps; `make test`
# runs the test suite that .ci/run calls.
SHELL   := /bin/bash
PDK     ?= sky130A
MAGICRC  = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BUILD   := build
# the tools read the same build tree
export IFFY_BUILD := $(abspath $(BUILD))
CELLS   := $(shell tclsh lib/list_cells.tcl)
COMMON  := lib/template.tcl lib/magic/layout.tcl lib/magic/build_cell.tcl
MAGS    := $(CELLS:%=$(BUILD)/mag/iffy__%.mag)
STAMP   := $(BUILD)/kit.stamp

# The project's Python: a venv on Debian's python3 (never an interpreter
# found in HOME), seeing Debian's packages (python3-yaml, which the flow's
# scripts import) and holding requirements.txt from PyPI.
VENV    := .venv
SYSPY   := /usr/bin/python3

.PHONY: cells views lef test corners clean venv FORCE
cells: $(MAGS) $(BUILD)/lef/iffy.lef

# The kit stamp is checked on every run and rewritten only when the kit
# changes; without the kit it fails, so nothing is drawn and nothing built
# earlier without it passes for up to date.
$(STAMP): FORCE
	@tclsh lib/kit_stamp.tcl $@

$(BUILD)/mag/iffy__%.mag: cells/%.tcl $(COMMON) $(STAMP)
	@mkdir -p $(BUILD)/log
	@rm -f $@
	IFFY_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
	    lib/magic/build_cell.tcl </dev/null >$(BUILD)/log/build_$*.log 2>&1 \
	    || { tail -5 $(BUILD)/log/build_$*.log; exit 1; }
	@test -f $@

# the library LEF: every cell's macro, merged in catalog order
$(BUILD)/lef/iffy.lef: $(MAGS) lib/lef.tcl
	tclsh iffy.tcl lef merge $@

views: cells
	tclsh iffy.tcl views

corners: cells
	tclsh iffy.tcl char all -corner ff -temp -40

test: venv
	tclsh tests/run.tcl

venv: $(VENV)/installed
$(VENV)/installed: requirements.txt
	test -x $(VENV)/bin/python || $(SYSPY) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/python -c 'import klayout.db, yaml'
	touch $@

clean:
	rm -rf $(BUILD)
