# solidread-linebuffer build.
#   make            netlist the xschem leaf cells, draw the column and the replica (Magic) and check the generated top
#                   netlist is current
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
all: cells top layout

cells: $(NETLISTS)

# xschem in batch mode; with an empty HOME it needs ~/.xschem, and parallel runs need undo in memory.
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

# the top is typed out by a short script committed beside its output; fail if they differ
top: cells/linebuffer.spice cells/linebuffer_wired.spice cells/linebuffer_split.spice benches/onecol_wires.inc
	$(PYTHON) cells/gen_linebuffer.py --check

# the tests' two dependencies (pytest; the klayout module for layout/rules.py), installed where they are missing
deps:
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check "pytest==8.3.4"
	@$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check "klayout==0.30.12"
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check "matplotlib==3.10.8"

test: deps cells top model-test
	$(PYTHON) -m pytest -q tests
	$(PYTHON) benches/gen_stimulus.py --check

# the real-number model's self-checking testbench in Icarus, on the hand-typed test parameters (not a corner);
# fails unless vvp exits 0 and the log holds 'model-test: PASS' (an older vvp may exit 0 after a fatal stop)
.PHONY: model-test
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb_linebuffer.vvp model/linebuffer.sv model/tb_linebuffer.sv
	@vvp -n build/model/tb_linebuffer.vvp +params=tests/cases/model_tt.params >build/model/tb_linebuffer.log 2>&1; \
	  s=$$?; cat build/model/tb_linebuffer.log; test $$s = 0 && grep -q '^model-test: PASS$$' build/model/tb_linebuffer.log

macro: cells top layout
	signoff sim signoff/linebuffer.toml macro --corner tt

signoff: cells top layout
	@for c in signoff/*.toml; do case $$c in *.limits.toml|*/corners.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

# the project's own measure of LU.b and the wide-metal spacing on the drawn column and replica (exit 1 on a figure
# not met)
.PHONY: rules
rules: layout
	$(PYTHON) layout/rules.py build/layout/column.gds column
	$(PYTHON) layout/rules.py build/layout/replica.gds replica

# the drawn column: layout/column.tcl writes build/layout/{bitcell,ccpc,column}.mag and column.gds (Magic's log beside);
# then the drawn replica: layout/replica.tcl writes build/layout/{fixcell,repccpc,repband,replica}.mag and replica.gds;
# then the periphery's leaves, each script writing only its own cells (the column's script starts from an empty folder)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout plot
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl </dev/null >build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@for f in column.mag ccpc.mag bitcell.mag column.gds; do test -s build/layout/$$f || { echo "magic wrote no build/layout/$$f (build/layout.log)"; exit 1; }; done
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/replica.tcl </dev/null >build/layout_replica.log 2>&1 || { cat build/layout_replica.log; exit 1; }
	@for f in replica.mag repband.mag repccpc.mag fixcell.mag replica.gds; do test -s build/layout/$$f || { echo "magic wrote no build/layout/$$f (build/layout_replica.log)"; exit 1; }; done
	@$(MAKE) --no-print-directory layout-decrow layout-decpre layout-wdtim

# the decoder's supply switches and predecoders: layout/decoder_pre.tcl writes build/layout/decoder_{rhead,nand3,nand2,
# ainv}.mag and a .gds of each (Magic's log in build/layout_decpre.log); judged by signoff/decoder.toml
DECPRE := decoder_rhead decoder_nand3 decoder_nand2 decoder_ainv
.PHONY: layout-decpre
layout-decpre:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/decoder_pre.tcl </dev/null >build/layout_decpre.log 2>&1 || { cat build/layout_decpre.log; exit 1; }
	@for c in $(DECPRE); do for e in mag gds; do test -s build/layout/$$c.$$e || { echo "magic wrote no build/layout/$$c.$$e (build/layout_decpre.log)"; exit 1; }; done; done

# the decoder's row slices: layout/decoder_rows.tcl writes build/layout/decoder_{rline,wline,dline}.mag and a .gds of
# each (Magic's log in build/layout_decrow.log)
.PHONY: layout-decrow
layout-decrow:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/decoder_rows.tcl </dev/null >build/layout_decrow.log 2>&1 || { cat build/layout_decrow.log; exit 1; }
	@for c in rline wline dline; do for e in mag gds; do test -s build/layout/decoder_$$c.$$e || \
	  { echo "magic wrote no build/layout/decoder_$$c.$$e (build/layout_decrow.log)"; exit 1; }; done; done

# the layout pictures for the docs, from the GDS: the two columns, and the periphery's leaves
plot: layout
	$(PYTHON) layout/plot.py build/layout/column.gds doc/column_layout.png
	$(PYTHON) layout/plot.py build/layout/replica.gds doc/replica_layout.png replica
	$(PYTHON) layout/plot_periphery.py build/layout doc/periphery_layout.png

# R26: two data columns and the replica abutted as in the array (layout/colrep.tcl), matched by LVS against
# cells/colrep.spice; the record doc/runs/pair_lvs.txt (run it on a committed tree)
.PHONY: pair-lvs
pair-lvs: cells layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/colrep.tcl </dev/null >build/layout_colrep.log 2>&1 || { cat build/layout_colrep.log; exit 1; }
	@test -s build/layout/colrep.mag || { echo "magic wrote no build/layout/colrep.mag (build/layout_colrep.log)"; exit 1; }
	@mkdir -p doc/runs
	@{ echo "# make pair-lvs: signoff extract signoff/extra/pair.toml colrep"; \
	  echo "# run $$(date -u '+%Y-%m-%d %H:%M UTC') on commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- cells layout signoff 2>/dev/null || echo ', with uncommitted changes in cells, layout or signoff'); the column and the replica drawn by layout/column.tcl and layout/replica.tcl, abutted by layout/colrep.tcl"; \
	  signoff extract signoff/extra/pair.toml colrep 2>&1; echo "exit status $$?"; \
	  echo "== build/extracted/colrep.spice: $$(grep -c '^X' build/extracted/colrep.spice) devices; its ports:"; \
	  sed -n '/^\.subckt colrep/,/^[^+.]/p' build/extracted/colrep.spice | grep -v '^X'; } > doc/runs/pair_lvs.txt; \
	  cat doc/runs/pair_lvs.txt
	@grep -q '^exit status 0$$' doc/runs/pair_lvs.txt

# the datasheet's plots (doc/datasheet.md): the switch read's waveforms from the wave bench at tt (one loaded column,
# extracted, no mismatch), and the corner plot from a sign-off run's values.csv. WAVE_RUN and VALUES_RUN name the
# runs in the pictures: give VALUES_RUN as the run that made VALUES.
VALUES ?= build/signoff/linebuffer/spec/values.csv
WAVE_RUN ?= make plots on commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)$(shell git diff --quiet HEAD -- cells benches signoff 2>/dev/null || echo ', with uncommitted changes')
VALUES_RUN ?= unnamed, $(VALUES)
.PHONY: plots
plots: deps cells top layout
	signoff sim signoff/linebuffer.toml wave --corner tt -j 1 --out build/wave
	$(PYTHON) doc/plots/wave.py build/wave/spec/wave/tt/wave.txt "$(WAVE_RUN)" doc/switch_read.png
	$(PYTHON) doc/plots/corners.py $(VALUES) "$(VALUES_RUN)" doc/corners.png

clean:
	rm -rf build

# ---- runs outside CI, each recorded in doc/runs/ with its command, date and commit (a failure is recorded too,
# and the target then exits 1). SIM_JOBS: simulations at once.
SIM_JOBS ?= 2
RUNHDR = echo "\# run $$(date -u '+%Y-%m-%d %H:%M UTC') on commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- cells benches signoff 2>/dev/null || echo ', with uncommitted changes in cells, benches or signoff'); every drawn block extracted where signoff/linebuffer.toml gives it a layout, the cells that signoff names below from their schematics"
POSTLOGS = for f in $(1)/spec/*/*/post.log; do echo "== $$f" | sed 's|$(1)/spec/||'; cat $$f; done
.PHONY: longhigh lowtime crossings qload segments
# the crossings of the specification's ranges (signoff/extra/crossings.toml)
CROSSINGS := x_ss_cold_hv,x_ss_hot,x_ff_hot_lv,x_ff_hot_wcs,x_ss_cold_bcs

# R4: one READ pulse in a 50 us high phase at ff_hot (benches/longhigh.sp)
longhigh: cells top
	@mkdir -p doc/runs
	@{ echo "# make longhigh: signoff sim signoff/linebuffer.toml longhigh --corner ff_hot"; $(RUNHDR); \
	  signoff sim signoff/linebuffer.toml longhigh --corner ff_hot -j $(SIM_JOBS) --out build/longhigh 2>&1; \
	  echo "exit status $$?"; $(call POSTLOGS,build/longhigh); } > doc/runs/longhigh.txt; cat doc/runs/longhigh.txt
	@grep -q '^exit status 0$$' doc/runs/longhigh.txt && grep -q '^long_high_errors = 0$$' doc/runs/longhigh.txt

# R19, R25: the standby current in four end states at ff_hot (benches/standby_STATE.sp): the clock stopped high after
# a read, after a deselected cycle and after a write, and stopped low after a read; each against 1.14 uA; the four
# runs side by side, one core each
STANDBY_STATES := read desel write low
.PHONY: standby-high
standby-high: cells top layout
	@mkdir -p doc/runs
	@{ echo "# make standby-high: signoff sim signoff/extra/standby.toml standby_STATE --corner ff_hot, STATE in $(STANDBY_STATES)"; \
	  $(RUNHDR); mkdir -p build; for s in $(STANDBY_STATES); do \
	    { signoff sim signoff/extra/standby.toml standby_$$s --corner ff_hot -j 1 --out build/standby-$$s 2>&1; \
	      echo "exit status $$?"; } > build/standby-$$s.log & done; wait; \
	  for s in $(STANDBY_STATES); do cat build/standby-$$s.log; done; \
	  for s in $(STANDBY_STATES); do $(call POSTLOGS,build/standby-$$s); done; } > doc/runs/standby_high.txt; \
	  cat doc/runs/standby_high.txt
	@! grep -q '^exit status [^0]' doc/runs/standby_high.txt && test $$(grep -c '^read_pulse_errors = 0$$' doc/runs/standby_high.txt) = 4

# R4, R17: the shortest low phase and the input setup at the five corners and every crossing, nominal
# (benches/lowtime.sp); fails where the 3.5 ns tCKL less 15% (3.04 ns) does not reset the replica
LOWTIME_CORNERS := tt,ss_cold,ff_hot,sf_hot,fs_cold,$(CROSSINGS)
lowtime: cells top layout
	@mkdir -p doc/runs
	@{ echo "# make lowtime: signoff sim signoff/extra/lowtime.toml lowtime --corner $(LOWTIME_CORNERS)"; \
	  $(RUNHDR); \
	  signoff sim signoff/extra/lowtime.toml lowtime --corner $(LOWTIME_CORNERS) -j $(SIM_JOBS) \
	    --out build/lowtime 2>&1; \
	  echo "exit status $$?"; $(call POSTLOGS,build/lowtime); \
	  for f in build/lowtime/spec/lowtime/*/post.log; do awk -v c=$$(basename $$(dirname $$f)) \
	    '$$1 == "min_low_ns" && $$3 > 3.04 { print "missed at " c ": min_low_ns = " $$3 " (R17: at most 3.04, tCKL 3.5 ns less 15%)" }' $$f; \
	  done; } > doc/runs/lowtime.txt; cat doc/runs/lowtime.txt
	@grep -q '^exit status 0$$' doc/runs/lowtime.txt && ! grep -qi 'missed\|^miss:' doc/runs/lowtime.txt

# the crossings of the specification's ranges (signoff/extra/crossings.toml): write and mismatch (nominal) at each
crossings: cells top
	@mkdir -p doc/runs
	@{ echo "# make crossings: signoff sim signoff/extra/crossings.toml write mismatch --corner $(CROSSINGS) --samples 0"; \
	  $(RUNHDR); \
	  signoff sim signoff/extra/crossings.toml write mismatch --corner $(CROSSINGS) --samples 0 -j $(SIM_JOBS) \
	    --out build/crossings 2>&1; echo "exit status $$?"; $(call POSTLOGS,build/crossings); \
	  for f in build/crossings/spec/mismatch/*/post.log; do awk -v c=$$(basename $$(dirname $$f)) \
	    '($$1 == "read_errors" || $$1 == "flips") && $$3 != 0 { print "missed at " c ": mismatch " $$1 " = " $$3 " (row: 0)" } \
	     $$1 == "rwl_to_cross_ns" && $$3 > 1.5 { print "missed at " c ": mismatch " $$1 " = " $$3 " (row: at most 1.5)" } \
	     $$1 == "replica_reset_worst_pct" && $$3 > 10 { print "missed at " c ": mismatch " $$1 " = " $$3 \
	       " (R4: the replica within 10% of its reset rails and DONE low before each rise)" }' $$f; \
	  done; } > doc/runs/crossings.txt
	@cat doc/runs/crossings.txt
	@grep -q '^exit status 0$$' doc/runs/crossings.txt && ! grep -qi 'missed\|^miss:' doc/runs/crossings.txt

# the datasheet's records too long for CI (every address and data pattern, long idle, the 64-row option's estimate)
# from the real-number model, with the parameters a sign-off run characterised (PARAMS_DIR/CORNER/model.params and
# the block logs beside it); PARAMS_RUN names that run in the record. A failure is recorded with its error.
PARAMS_DIR ?= build/signoff/linebuffer/spec/model
PARAMS_RUN ?= the sign-off run left in $(PARAMS_DIR), not named (give PARAMS_RUN)
.PHONY: model-records
model-records:
	@mkdir -p doc/runs build/model-records
	@$(PYTHON) model/records.py $(PARAMS_DIR) "$(PARAMS_RUN)" doc/runs/model_records.txt \
	  2>build/model-records/error.txt; s=$$?; cat build/model-records/error.txt; \
	  if [ $$s != 0 ]; then { echo "# make model-records: $(PYTHON) model/records.py $(PARAMS_DIR) '$(PARAMS_RUN)'"; \
	    echo "# run $$(date -u '+%Y-%m-%d %H:%M UTC') on commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown): exit status $$s"; \
	    cat build/model-records/error.txt; } > doc/runs/model_records.txt; exit 1; fi

# the load on Q: clock to Q of the access pattern with each Q on a kit flip-flop's D pin and 10 fF (access_ff) and on
# the capacitance that stands in for it in every bench (access), at tt and ss_cold; fails over 1% apart
qload: cells top layout
	@mkdir -p doc/runs
	@{ echo "# make qload: signoff sim signoff/extra/qload.toml access access_ff --corner tt,ss_cold"; $(RUNHDR); \
	  signoff sim signoff/extra/qload.toml access access_ff --corner tt,ss_cold -j $(SIM_JOBS) --out build/qload 2>&1; \
	  echo "exit status $$?"; $(call POSTLOGS,build/qload); \
	  for c in tt ss_cold; do $(PYTHON) scripts/compare_figure.py clk_to_q_ns 1 build/qload:access_ff:$$c \
	    build/qload:access:$$c; echo "compare exit status $$?"; done; } > doc/runs/qload.txt; cat doc/runs/qload.txt
	@grep -q '^exit status 0$$' doc/runs/qload.txt && ! grep -q '^compare exit status [^0]' doc/runs/qload.txt

# where the read's time goes: the segments bench (one loaded column, static supply, no mismatch) at ss_cold (1.08 V)
# and on a static 0.96 V (x_ss_cold_096), each switch direction cut into segments, with the table of both, and RBL's
# load by part (benches/rblload.py) on the extracted column at ss_cold; SEGMENTS_RECORD names the record
SEGMENTS_RECORD ?= doc/runs/segments.txt
SEGMENTS := clk_to_read read_to_rwl read_to_rdl rwl_to_cross cross_to_q clk_to_q
segments: cells top layout
	@mkdir -p doc/runs
	@{ echo "# make segments: signoff sim signoff/extra/segments.toml segments --corner ss_cold,x_ss_cold_096;" \
	    "signoff sim signoff/extra/segments.toml rblload --corner ss_cold"; $(RUNHDR); \
	  signoff sim signoff/extra/segments.toml segments --corner ss_cold,x_ss_cold_096 -j $(SIM_JOBS) \
	    --out build/segments 2>&1; echo "exit status $$?"; \
	  signoff sim signoff/extra/segments.toml rblload --corner ss_cold --out build/rblload 2>&1; echo "exit status $$?"; \
	  $(call POSTLOGS,build/segments); echo "== rblload/ss_cold/command.log"; \
	  cat build/rblload/spec/rblload/ss_cold/command.log; \
	  echo "== the segment table, ps: 1.08 V against 0.96 V (ss, -40 C)"; \
	  $(PYTHON) scripts/compare_figure.py $$(for d in qfall qrise; do for n in $(SEGMENTS); do printf '%s_%s_ps,' $$n $$d; \
	    done; done | sed 's/,$$//') - build/segments:segments:ss_cold build/segments:segments:x_ss_cold_096; \
	  echo "compare exit status $$?"; } > $(SEGMENTS_RECORD); cat $(SEGMENTS_RECORD)
	@! grep -q '^exit status [^0]' $(SEGMENTS_RECORD) && grep -q '^compare exit status 0$$' $(SEGMENTS_RECORD)

# the write driver and the timing block, drawn: layout/wdriver.tcl writes build/layout/wdriver.mag and wdriver.gds,
# layout/timing.tcl build/layout/timing.mag and timing.gds (Magic's logs in build/)
.PHONY: layout-wdtim
layout-wdtim:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wdriver.tcl </dev/null >build/layout_wdriver.log 2>&1 || { cat build/layout_wdriver.log; exit 1; }
	@for f in wdriver.mag wdriver.gds; do test -s build/layout/$$f || { echo "magic wrote no build/layout/$$f (build/layout_wdriver.log)"; exit 1; }; done
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/timing.tcl </dev/null >build/layout_timing.log 2>&1 || { cat build/layout_timing.log; exit 1; }
	@for f in timing.mag timing.gds; do test -s build/layout/$$f || { echo "magic wrote no build/layout/$$f (build/layout_timing.log)"; exit 1; }; done
