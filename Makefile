# solidread-linebuffer build.
#   make            netlist the xschem leaf cells and check the generated top netlist is current
#   make test       the project's own tests (measurement scripts, generated files current)
#   make macro      the main job: the whole macro at the typical corner, printing its results
#   make signoff    signoff run on every configuration in signoff/
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bitcell ccpc
NETLISTS := $(LEAVES:%=build/cells/%.spice)
PYTHON ?= python3

.PHONY: all cells top deps test macro signoff clean
all: cells top

cells: $(NETLISTS)

# xschem in batch mode; with an empty HOME it needs ~/.xschem, and parallel runs need undo in memory.
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

# the top is typed out by a short script committed beside its output; fail if they differ
top: cells/linebuffer.spice
	$(PYTHON) cells/gen_linebuffer.py --check cells/linebuffer.spice

# the tests' one dependency, installed where it is missing
deps:
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check "pytest==8.3.4"

test: deps cells top
	$(PYTHON) -m pytest -q tests
	$(PYTHON) benches/gen_stimulus.py --check

macro: cells top
	signoff sim signoff/linebuffer.toml macro --corner tt

signoff: cells top
	@for c in signoff/*.toml; do case $$c in *.limits.toml|*/corners.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

clean:
	rm -rf build
