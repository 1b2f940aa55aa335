# guard-window: every target of the library.
#   make          build every view of every cell under build/ (GDS, Magic .mag, LEF)
#   make test     build, sign off with signoff, run pytest, print signoff/pending
#   make views    copy the built views to their committed paths (never run by CI)
#   make lock     copy the locked specification from ../shared/lock (never run by CI)
# One Magic run per cell; make -j runs them side by side.

CELLS   := gw_tdp5_1 gw_dor4_1
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON  ?= python3
SIGNOFF := signoff run signoff/guard_window.toml

GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all cells views lock signoff pytest test pending clean
all: cells

cells: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl layout/gw_layout.tcl layout/build.tcl
	@mkdir -p build/log
	$(MAGIC) layout/build.tcl $* </dev/null >build/log/$*.magic.log 2>&1 || { tail -n 20 build/log/$*.magic.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# Committed copies of generated views; signoff's [[rebuilt]] holds them to build/.
views: cells
	for c in $(CELLS); do cp build/lef/$$c.lef cells/$$c/$$c.lef; done

# The project's copy of the locked specification.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# signoff's verdict: FAIL or ERROR fails the target; OPEN and PASS pass it.
signoff: cells
	@mkdir -p build/log
	$(SIGNOFF) >build/log/signoff.txt 2>&1; cat build/log/signoff.txt; \
	  last=$$(tail -n 1 build/log/signoff.txt); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0;; *) echo "make: signoff: $$last"; exit 1;; esac

pytest: cells
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"; cat signoff/pending

# signoff, then pytest, then the pending list; fails if either of the first two failed.
test: cells
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
