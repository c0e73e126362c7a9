# danpong: sequencer netlists, typical benches, tests and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

CONFIG := signoff/danpong.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := thd offset model follow wakeup loop half dwell startup powerdown supply autozero output_loop noise gm sequencer flow
BENCH_LOGS := $(BENCHES:%=build/make/%.log)
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
TOOLS := ngspice yosys iverilog vvp sta tclsh magic signoff

.PHONY: all tools sequencer sequencer-bench layout flow benches test selftest signoff pending crossings wakeup-ic datasheet-plots datasheet-table clean

all: layout benches

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }

sequencer: tools
	tclsh scripts/build_sequencer.tcl

# the sequencer's testbench and reset test in Icarus, around the real-number model
sequencer-bench: sequencer
	tclsh tests/sequencer/run.tcl

# the drawn half from the kit's device generators, and its picture
# Magic exits 0 after a script error, so the script deletes the old GDS first and the
# new one is checked here.
layout: tools
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/danpong_half.tcl </dev/null
	test -s build/layout/danpong_half.gds
	tclsh layout/danpong_half_png.tcl

# the sequencer through the stock OpenROAD flow under build/flow, and its picture
flow:
	tclsh flow/danpong_sequencer.tcl -image doc/danpong_sequencer_routed.png

# every bench runs, longest first, side by side on JOBS cores, and prints its rows as it
# ends; the exit status comes only after all have run
benches: sequencer layout
	@mkdir -p build/make
	@rm -f build/make/*.log build/make/*.part
	@$(MAKE) --no-print-directory -k -j$(JOBS) --output-sync=target $(BENCH_LOGS) || true
	@status=0; \
	for log in $(BENCH_LOGS); do \
	  grep -q "^row " $$log 2>/dev/null || { echo "$$log holds no row"; status=1; }; \
	done; \
	echo; echo "rows at tt:"; \
	grep -h "^row " $(BENCH_LOGS) 2>/dev/null; \
	if grep -h "^row " $(BENCH_LOGS) 2>/dev/null | grep -qv ", met "; then status=1; fi; \
	exit $$status

build/make/half.log build/make/dwell.log: CONFIG := signoff/danpong_half.toml

build/make/%.log:
	@signoff sim $(CONFIG) $* --corner tt > $@.part 2>&1; mv $@.part $@
	@echo "bench $*:"; grep -h "^row " $@ || echo "  no row, see $@"

selftest: tools
	tclsh tests/run.tcl

signoff: sequencer layout
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the pending list and the summed simulation time are printed whatever the verdict
test: selftest
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	tclsh scripts/analysis_total.tcl $(CONFIGS:signoff/%.toml=build/signoff/%) || status=1; \
	exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: sequencer
	tclsh scripts/crossings.tcl

# D4: wake-up from offset capacitors charged to 0 V and to VDD, outside CI
wakeup-ic: sequencer
	tclsh scripts/wakeup_ic.tcl

# datasheet curves and figure tables from a sign-off run's folder, outside CI; the plots need
# gnuplot, and PLOTS picks some of thd, offset, loop and wakeup; LATER lists FOLDER=ROW,ROW...
# of later runs whose rows replace the run's in the table
RUN ?= build/signoff/danpong
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl $(RUN) "$(NAME)" $(PLOTS)

datasheet-table:
	tclsh scripts/datasheet_table.tcl $(RUN) "$(NAME)" $(LATER)

clean:
	rm -rf build
