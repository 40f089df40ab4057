# ullscf: `make` runs the filter at typical, `make check` runs the tests and sign-off

PYTHON ?= python3
CELLS := ota cmfb bias sw_n sw_boot sw_swap phasegen trimdac strongarm
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlists logic ladder layout filter test check pending crossings plots clean

all: filter

# The Python packages that the tools import (requirements.txt), once a machine
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/%.spice: cells/%.sch tools/netlist.sh
	tools/netlist.sh $< $@

logic: build/ullscf_cal_cosim.vvp

build/ullscf_cal_cosim.vvp: rtl/ullscf_cal.sv rtl/ullscf_cal_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

ladder:
	$(PYTHON) tools/ladder.py --starts

# int1 drawn by Magic; the GDS gets the rppd marks that Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.tcl layout/int1_gds.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl </dev/null >build/layout/int1_magic.log 2>&1
	klayout -zz -r layout/int1_gds.py -rd src=build/layout/int1_magic.gds -rd dst=$@

# int1's schematic for its LVS: its netlist and those of its cells, without their
# estimated wire loads, which the extraction replaces, and with the layout's dummy devices
# (spice/int1_dummies.spice) put into their subcircuits
DRAWN := ota cmfb sw_n sw_boot
layout: build/drawn/int1.spice

build/drawn/int1.spice: spice/int1.spice $(DRAWN:%=build/%.spice) spice/int1_dummies.spice
	@mkdir -p build/drawn
	cat $(filter-out spice/int1_dummies.spice,$^) | grep -v ' cparasitic ' | awk -v f=spice/int1_dummies.spice \
	    'BEGIN { while ((getline l < f) > 0) if (l ~ /^[a-z0-9_]+: /) { n = index(l, ":"); add[substr(l, 1, n - 1)] = add[substr(l, 1, n - 1)] substr(l, n + 2) "\n" } } \
	    /^\.subckt / { c = $$2 } /^\.ends/ { printf "%s", add[c]; c = "" } { print }' >$@
	@test $$(grep -cE '^[a-z0-9_]+: ' spice/int1_dummies.spice) -eq $$(sed -n 's/^[a-z0-9_]*: //p' spice/int1_dummies.spice | grep -cxFf - $@) \
	    || { echo "a dummy of spice/int1_dummies.spice names no subcircuit of $@" >&2; rm -f $@; exit 1; }

doc/int1_layout.png: build/layout/int1.gds layout/int1_png.py
	klayout -zz -r layout/int1_png.py -rd gds=$< -rd png=$@

# The whole core with a 0.8 Vppd 200 kHz tone at typical
filter: deps netlists logic layout
	signoff sim signoff/ullscf.toml tone --corner tt

# tests/test_logic_bench.py runs the logic's Icarus benches (tools/logic_bench.py)
test: deps netlists logic
	$(PYTHON) -m pytest -q tests

# The configurations run side by side; their logs are printed in turn when all have ended.
# signoff hands its runs to a pool of -j threads in the order of the rows. With -j = cores, the
# six tone and stopband runs and the short switch runs fill the pool first, and top at its third
# corner (about an hour) waits for a tone or stopband run to end: it was the last run of the
# whole CI. One slot over the cores starts all three top runs at once.
JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))
check: test layout
	@mkdir -p build/check; status=0; pids=""; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); rm -f build/check/$$name.rc; \
	    ( signoff run -j $(JOBS) $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.rc ) & \
	    pids="$$pids $$!"; done; \
	wait $$pids; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "== signoff run $$config"; \
	    cat build/check/$$name.log; [ "$$(cat build/check/$$name.rc 2>/dev/null)" = 0 ] || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Short benches at the corner crossings, outside CI; the record is doc/crossings.md
crossings: deps netlists logic
	tools/crossings.sh doc/crossings.md

clean:
	rm -rf build spec

# The datasheet's plots from a whole run's folders (after make check or CI)
plots:
	$(PYTHON) tools/plots.py build/signoff/ullscf/spec doc/plots
