CELLS    := gw_tdp5_1 gw_dor4_1 gw_tdtb_1 gw_ditd_1
BENCHES  := dor4_vs_or4 dor4_eval dor4_keeper_low tdp5_pulse tdtb_phases ditd_phases
MAGICRC   = $(kit)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)
YIELD    := magic -dnull -noconsole -norcfile yield/check.tcl
PYTHON   ?= python3
VENV     := build/venv
CONFIG   := signoff/guard_window.toml

GDS       := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all cells views lock extracted benches yield signoff pytest test pending clean
all: cells

# the kit's root comes from the environment
kit = $(if $(PDK_ROOT),$(PDK_ROOT),$(error PDK_ROOT is not set: the kit's root must come from the environment))

cells: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl layout/gw_layout.tcl layout/latch.tcl layout/pulse.tcl layout/build.tcl
	@mkdir -p build/log
	$(MAGIC) layout/build.tcl $* </dev/null >build/log/$*.magic.log 2>&1 || { tail -n 20 build/log/$*.magic.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# yield checker, one report a cell
# The checker reads the GDS itself and needs no technology file, hence -norcfile.
yield: $(CELLS:%=build/yield/%.txt)
	@cat $^; ! grep -q '^[^ ]* fail: ' $^

build/yield/%.txt: build/gds/%.gds yield/check.tcl yield/rules.tsv
	@mkdir -p build/log
	@$(YIELD) $* </dev/null >build/log/$*.yield.txt 2>&1 || { \
	  grep -E ' (pass|fail): |^  |^yield: ' build/log/$*.yield.txt; rm -f $@; exit 1; }

# committed views
views: cells
	for c in $(CELLS); do cp build/lef/$$c.lef cells/$$c/$$c.lef; done

# locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# extracted netlists
extracted: $(EXTRACTED) build/extracted/sky130_fd_sc_hd__or4_1.spice

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract $(CONFIG) $* --to build/extracted

# the kit's or4_1 for benches/dor4_vs_or4.sp, extracted from the kit's own layout
build/extracted/sky130_fd_sc_hd__or4_1.spice: $(CONFIG)
	signoff extract $(CONFIG) sky130_fd_sc_hd__or4_1 --to build/extracted

# ngspice benches
# The decks run one at a time because they write their scratch files under build/benches.
benches: extracted
	@mkdir -p build/benches
	for name in $(BENCHES); do \
	  ngspice -b benches/$$name.sp >build/benches/$$name.txt 2>&1 || { tail -n 20 build/benches/$$name.txt; exit 1; }; \
	done

signoff: cells
	@mkdir -p build/log
	signoff run $(CONFIG) >build/log/signoff.txt 2>&1; status=$$?; cat build/log/signoff.txt; exit $$status

# test environment
# The copy of the requirements is made last, so a failed install runs again.
$(VENV)/requirements.txt: tests/requirements.txt
	$(PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r tests/requirements.txt
	cp tests/requirements.txt $@

pytest: cells extracted $(VENV)/requirements.txt
	$(VENV)/bin/python -m pytest -q tests

pending:
	@echo "signoff/pending:"; cat signoff/pending

# signoff, yield checker, pytest, pending list
test: cells extracted $(VENV)/requirements.txt
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory yield || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
