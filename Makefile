# ---------------------------------------------------------------------------
# Makefile: netlists, layout, typical run and sign-off of Tumrin
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CONFIG   := signoff/tumrin.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MERGED     := build/layout/tumrin_core_merged.spice
TOP_MERGED := build/layout/tumrin_merged.spice

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists layout merged typical sweep crossed start test check plots clean

# Build, then the whole circuit at tt
all: typical

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

# Magic reads each script and then stdin, so stdin is closed to end it. The
# blocks are drawn first, and the top cell reads them.
BLOCKS     := $(filter-out tumrin,$(basename $(notdir $(wildcard layout/tumrin_*.tcl))))
BLOCK_GDS  := $(patsubst %,build/layout/%.gds,$(BLOCKS))
TOP_GDS    := build/layout/tumrin.gds

layout:
	rm -f $(BLOCK_GDS) $(TOP_GDS)
	$(MAKE) $(TOP_GDS)

$(TOP_GDS): $(BLOCK_GDS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@

# Magic's extractions of the core and of the whole IP with each transistor's
# fingers merged
merged:
	signoff extract signoff/core.toml tumrin_core
	$(PYTHON) layout/merge.py build/extracted/tumrin_core.spice $(MERGED)
	signoff extract signoff/top.toml tumrin
	$(PYTHON) layout/merge.py build/extracted/tumrin.spice $(TOP_MERGED)

# signoff sim exits 1 on any row not met, pending or not. The typical run
# passes when every row is met or missed and listed in signoff/pending, and
# fails on any other miss and on a row that gave no value.
typical: netlists layout merged
	@status=0; signoff sim $(CONFIG) tx ant circ --corner tt --samples 0 --out build/typical \
	    > build/typical.log 2>&1 || status=$$?; \
	cat build/typical.log; \
	test -s build/typical/spec/table.md || { echo "make: signoff wrote no table (exit $$status)"; exit 1; }; \
	cat build/typical/spec/table.md; \
	grep -q '^row ' build/typical.log || { echo "make: no row was judged (exit $$status)"; exit 1; }; \
	open=$$(grep '^row ' build/typical.log | grep -v '^row [^,]*, met' | while read -r _ name rest; do \
	    name=$${name%,}; \
	    case "$$rest" in missed*) grep -q "^tumrin:spec:$$name[[:space:]]" signoff/pending || echo $$name ;; *) echo $$name ;; esac; \
	done); \
	if [ -n "$$open" ]; then echo "make: rows neither met nor listed in signoff/pending:" $$open; exit 1; fi; \
	if [ $$status != 0 ]; then echo "make: every row not met is listed in signoff/pending"; fi

# Band sweep on the transistors at tt with the nominal code, four runs at a
# time, tabulated into doc/band_sweep.csv with every failed point's reason
sweep: netlists layout merged
	rm -rf build/sweep build/sweep.log build/sweep.time
	$(PYTHON) doc/band_sweep.py --run build/sweep --table doc/band_sweep.csv

# Each block's shortest bench once at the corners crossed inside the
# specification's ranges (signoff/include/ss_cold_rclow.toml and
# corners/crossed.toml), outside CI. signoff's two tables are written to
# doc/crossed_corners.md, failures too.
CROSSED         := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/include/ss_cold_rclow.toml corners/crossed.toml | paste -sd, -)
CROSSED_BENCHES := rxloop rxduty div drv idle circ model
crossed: netlists layout merged
	rm -rf build/crossed
	@mkdir -p build/crossed
	( signoff sim corners/tumrin.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 -j 6 \
	    --out build/crossed/tumrin > build/crossed/tumrin.log 2>&1; echo $$? > build/crossed/tumrin.status ) & \
	( signoff sim corners/core.toml core --corner $(CROSSED) -j 1 \
	    --out build/crossed/core > build/crossed/core.log 2>&1; echo $$? > build/crossed/core.status ) & \
	wait
	$(PYTHON) doc/crossed.py build/crossed doc/crossed_corners.md

# The band's high end with EN raised at row circ_high_en's eight times, at
# every crossing of process, supply and temperature and at tt, outside CI,
# tabulated into doc/start_corners.md
START_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_cold_hv,ff_hot_lv,tt_cold_lv,tt_hot_lv,tt_cold_hv,tt_hot_hv,ss_hot_hv,ff_cold_lv,ff_hot_hv
START_TEN     := $(shell sed -n '/^name = "circ_high_en"/,/^at = /s/^at = .*t_en = \[\(.*\)\]}/\1/p' signoff/tumrin.toml | tr -d ' ')
start: netlists layout merged
	rm -rf build/start
	@mkdir -p build/start
	@test -n "$(START_TEN)" || { echo "make: no EN times found for circ_high_en in signoff/tumrin.toml"; exit 1; }
	( signoff sim corners/start.toml circ --corner $(START_CORNERS) --at flo=3e8 --at ratio=0.85 --at code=0 \
	    --at t_en=$(START_TEN) --samples 0 -j 6 --out build/start/run > build/start/run.log 2>&1; \
	    echo $$? > build/start/status )
	$(PYTHON) doc/start.py build/start doc/start_corners.md

test:
	$(PYTHON) -m pytest -q tests

# Everything from source, the tests, then every configuration whole: the
# whole circulator's in one lane, and the others one after another in a
# second, each with JOBS simulations at a time. On a 2-core machine the
# lanes share the cores and take the time of one; on a larger one the block
# configurations finish inside the circulator's run. JOBS is 2, as a 2-core
# machine would run it: on this 8-vCPU machine one tx run took 109 to 114 s
# of CPU time alone, 116 to 152 s with two at once and 173 to 186 s with
# six (doc/history.rst, section 6). For a quicker run by hand, make check
# JOBS=6. The logs are printed in order once both lanes end.
JOBS ?= 2
check:
	rm -rf build
	$(MAKE) netlists
	$(MAKE) layout
	$(MAKE) merged
	$(MAKE) test
	@mkdir -p build/logs
	@( for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	    name=$$(basename $$config .toml); \
	    signoff run -j $(JOBS) $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	done ) & \
	name=$$(basename $(CONFIG) .toml); \
	signoff run -j $(JOBS) $(CONFIG) > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	wait; \
	failed=0; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "make: signoff run $$config ended with status $$(cat build/logs/$$name.status 2>/dev/null || echo none)"; failed=1; }; \
	done; \
	exit $$failed

# Datasheet plots from the last sign-off run, with matplotlib
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
