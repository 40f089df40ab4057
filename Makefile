# ullscf: `make` runs the filter at typical, `make check` runs the tests and sign-off

PYTHON ?= python3
CELLS := ota cmfb bias sw_n sw_boot phasegen trimdac strongarm
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic ladder filter test check pending crossings clean

all: filter

netlists: $(NETLISTS)

build/%.spice: cells/%.sch tools/netlist.sh
	tools/netlist.sh $< $@

logic: build/ullscf_cal_cosim.vvp

build/ullscf_cal_cosim.vvp: rtl/ullscf_cal.sv rtl/ullscf_cal_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

ladder:
	$(PYTHON) tools/ladder.py

# The whole core with a 0.8 Vppd 200 kHz tone at typical
filter: netlists logic
	signoff sim signoff/ullscf.toml tone --corner tt

test: netlists logic build/cal_check.vvp
	$(PYTHON) -m pytest -q tests
	vvp -n build/cal_check.vvp

build/cal_check.vvp: rtl/ullscf_cal.sv tests/logic/cal_check.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

check: test
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; \
	    signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Short benches at the corner crossings, outside CI; the record is doc/crossings.md
crossings: netlists logic
	tools/crossings.sh doc/crossings.md

clean:
	rm -rf build spec
