# Turvane build and test entry points
CORNER ?= tt
PYTHON ?= python3
# the Python that has the klayout module
PYTHON_EXE ?= $(PYTHON)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build logic logic-netlist flow logic-test logic-bench logic-bench-build model-test test pytest loop loop-cases crossings osc osc_mono inj spur trim div bias model noise finestep power power-trace layout merged pictures signoff datasheet clean

build: logic logic-netlist power-trace layout merged

logic:
	$(MAKE) -C rtl cosim

logic-test:
	$(MAKE) -C rtl lint tb reset

model-test:
	$(MAKE) -C model run

# The logic bench: every case of tb/tvn_logic_bench.sv on the block models, one after another.
# Loops are unrolled only up to 8 passes, because the code-table sweeps took minutes to unroll.
# The model bench builds its own copy in its run folder, with the corner's figures as -G overrides
# in LOGIC_BENCH_FLAGS.
LOGIC_BENCH_DIR ?= build/logic_bench
LOGIC_BENCH_FLAGS ?=
LOGIC_BENCH := $(LOGIC_BENCH_DIR)/Vtvn_logic_bench
LOGIC_BENCH_SOURCES := $(shell cat rtl/files.f) $(filter-out %_tb.sv,$(shell cat model/files.f)) \
  tb/tvn_logic_bench_cases.sv tb/tvn_logic_bench.sv

$(LOGIC_BENCH): $(LOGIC_BENCH_SOURCES) model/tvn_exit.cpp
	mkdir -p $(dir $(LOGIC_BENCH))
	verilator --binary --timing --unroll-count 8 -j 2 -Wall -Wno-DECLFILENAME -Wno-ZERODLY \
	  -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-SYNCASYNCNET --timescale 1ps/1fs --top-module tvn_logic_bench \
	  --Mdir $(LOGIC_BENCH_DIR) -o Vtvn_logic_bench $(LOGIC_BENCH_FLAGS) $(LOGIC_BENCH_SOURCES) model/tvn_exit.cpp

logic-bench-build: $(LOGIC_BENCH)

logic-bench: $(LOGIC_BENCH)
	$(LOGIC_BENCH) $(LOGIC_BENCH_ARGS)

# The tracking logic through the stock OpenROAD flow to routing, timed at the slow and fast corners
flow:
	sh flow/run.sh

# The flow's synthesis alone, for simulating the logic on the kit's cells
FLOW_SYNTH_DIR := build/flow_synth

logic-netlist: $(FLOW_SYNTH_DIR)/tvn_logic.v

# The flow's own Makefile runs one job at a time: under make -j its synthesis steps raced, and one read
# the memory dump (mem.json) while another was still writing it.
$(FLOW_SYNTH_DIR)/tvn_logic.v: $(shell cat rtl/files.f) flow/config.mk flow/tvn_logic.sdc
	rm -rf $(FLOW_SYNTH_DIR)
	mkdir -p $(FLOW_SYNTH_DIR)
	$(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_SYNTH_DIR) \
	  NUM_CORES=2 synth > $(FLOW_SYNTH_DIR)/synth.log 2>&1 || { tail -20 $(FLOW_SYNTH_DIR)/synth.log; exit 1; }
	cp $(FLOW_SYNTH_DIR)/results/sky130hd/tvn_logic/base/1_2_yosys.v $@

test: pytest logic-test model-test

pytest:
	$(PYTHON) -m pytest -q tests

# main job: the transistor loop at one corner
loop:
	signoff sim signoff/turvane.toml loop --corner $(CORNER)

osc inj spur trim div bias model noise:
	signoff sim signoff/turvane.toml $@ --corner $(CORNER)

# Power in lock, whose rows are judged at tt alone. The logic part reads the flow's synthesised
# netlist, build/flow_synth/tvn_logic.v.
power:
	signoff sim signoff/turvane.toml power --corner tt

# the recorded LOCKED trace that the power bench takes the logic's activity from
POWER_TRACE := build/power_trace/logic_trace.vcd

power-trace: $(POWER_TRACE)

$(POWER_TRACE): $(LOGIC_BENCH_SOURCES) tb/tvn_power_trace.sv model/tvn_exit.cpp tools/make_power_trace.py
	mkdir -p $(dir $@)
	$(PYTHON) tools/make_power_trace.py > $(dir $@)make.log 2>&1 || { tail -20 $(dir $@)make.log; exit 1; }

# the fine sweep with the three mismatch samples of its row
osc_mono:
	signoff sim signoff/turvane.toml $@ --corner $(CORNER) --samples 3

# Both settling starts at every corner, and the loop at 122.5 and 127.5 MHz at tt
# Each case is a whole loop bench of 30 to 40 minutes with up to TURVANE_JOBS ngspice runs, so make -j2
# with TURVANE_JOBS=3 keeps within 8 cores. A failed case is recorded as well.
LOOP_CASES_DIR := build/loop_cases
LOOP_CASES := tt_early tt_late ss_hot_early ss_hot_late ff_cold_early ff_cold_late tt_early_122.5MHz tt_early_127.5MHz

define loop_case
$(LOOP_CASES_DIR)/$(1).txt:
	mkdir -p $(LOOP_CASES_DIR)
	TURVANE_LOOP_START=$(3) TURVANE_F_REF=$(4) signoff sim signoff/turvane.toml loop --corner $(2) \
	  --out $(LOOP_CASES_DIR)/$(1) > $(LOOP_CASES_DIR)/$(1).log 2>&1; \
	  status=$$$$?; { echo "$(1): corner $(2), start $(3), reference $(4) Hz, revision $$$$(git rev-parse --short HEAD), signoff sim exit $$$$status"; \
	  grep -h ' = ' $(LOOP_CASES_DIR)/$(1)/spec/loop/$(2)/command.log; \
	  grep -h 'loop bench failed\|largest terminal voltage' $(LOOP_CASES_DIR)/$(1)/spec/loop/$(2)/command.log \
	  $(LOOP_CASES_DIR)/$(1).log; echo; } > $$@
endef

$(eval $(call loop_case,tt_early,tt,early,125e6))
$(eval $(call loop_case,tt_late,tt,late,125e6))
$(eval $(call loop_case,ss_hot_early,ss_hot,early,125e6))
$(eval $(call loop_case,ss_hot_late,ss_hot,late,125e6))
$(eval $(call loop_case,ff_cold_early,ff_cold,early,125e6))
$(eval $(call loop_case,ff_cold_late,ff_cold,late,125e6))
$(eval $(call loop_case,tt_early_122.5MHz,tt,early,122.5e6))
$(eval $(call loop_case,tt_early_127.5MHz,tt,early,127.5e6))

loop-cases: $(LOOP_CASES:%=$(LOOP_CASES_DIR)/%.txt)
	{ echo "# Loop bench cases, written by make loop-cases (schematic)"; echo; cat $^; } > doc/loop_cases.txt
	grep -H '^locked = ' $^

# Crossings: each block's shortest bench at ss, 1.71 V, -40 C and at ff, 1.71 V, 125 C
# signoff has no ss or ff corner, so ss_hot and ff_cold take the crossing's supply and temperature with
# --at and keep their own res, cap and line_q. Each case runs alone, with up to CROSSING_JOBS ngspice
# runs at once. A case whose bench misses a row is recorded like the rest, and the target fails at the
# end if any row was not measured.
CROSSINGS_DIR := build/crossings
CROSSING_BENCHES := bias div trim retime spur model osc inj
CROSSING_ss_cold := ss_hot --at vdd=1.71 --at temp=-40
CROSSING_ff_hot := ff_cold --at vdd=1.71 --at temp=125
CROSSING_JOBS ?= 2
CROSSING_CASES := $(foreach bench,$(CROSSING_BENCHES),$(bench)_ss_cold $(bench)_ff_hot)

define crossing_case
$(CROSSINGS_DIR)/$(1)_$(2).log:
	mkdir -p $(CROSSINGS_DIR)
	git rev-parse --short HEAD > $(CROSSINGS_DIR)/$(1)_$(2).revision
	TURVANE_JOBS=$(CROSSING_JOBS) /usr/bin/time -f '%x %U %S %e' -o $(CROSSINGS_DIR)/$(1)_$(2).time \
	  signoff sim signoff/turvane.toml $(1) --corner $(CROSSING_$(2)) -j 2 --out $(CROSSINGS_DIR)/$(1)_$(2) \
	  > $$@ 2>&1 || true

$(CROSSINGS_DIR)/$(1)_$(2).txt: $(CROSSINGS_DIR)/$(1)_$(2).log
	{ echo "$(1) at $(2), revision $$$$(cat $(CROSSINGS_DIR)/$(1)_$(2).revision):" \
	    "signoff sim signoff/turvane.toml $(1) --corner $(CROSSING_$(2)) -j 2"; \
	  tail -1 $(CROSSINGS_DIR)/$(1)_$(2).time \
	    | awk '{ printf "exit %d, %.0f CPU seconds, %.0f s wall\n", $$$$1, $$$$2 + $$$$3, $$$$4 }'; \
	  grep -v '^Not a sign-off' $$<; \
	  grep -rh 'terminal_max_v\|largest terminal voltage\|bench failed' $(CROSSINGS_DIR)/$(1)_$(2)/spec \
	    --include='*.log' | sort -u; \
	  echo; } > $$@
endef

$(foreach bench,$(CROSSING_BENCHES),$(eval $(call crossing_case,$(bench),ss_cold)) $(eval $(call crossing_case,$(bench),ff_hot)))

crossings: $(CROSSING_CASES:%=$(CROSSINGS_DIR)/%.txt)
	{ echo "# Crossing runs, written by make crossings (schematic). Each case names the revision it ran on."; \
	  echo "# ss_cold is ss, 1.71 V, -40 C and ff_hot is ff, 1.71 V, 125 C, each with its corner's res, cap and line_q"; \
	  echo; cat $^; } > doc/crossings.txt
	grep -h '^row .*\(missed\|not measured\)' $^ || true
	@for case in $^; do grep -q '^row ' $$case && ! grep -q '^row .*not measured' $$case \
	  || { echo "$$case: a row was not measured"; exit 1; }; done

# The noise bench's recorded code sequences: 20 ms of LOCKED at each corner on the model with the real
# logic, at constant conditions and with a drifting sample path, about 2,500 CPU-seconds a case, which is
# too long for CI. Each corner runs its two cases side by side, so make -j3 finestep takes six cores.
FINESTEP_DIR ?= build/finestep
FINESTEP_CORNERS ?= tt ss_hot ff_cold
FINESTEP_FLAGS ?=

finestep: $(FINESTEP_CORNERS:%=finestep-%)

finestep-%:
	$(PYTHON) tools/finestep.py $* --folder $(FINESTEP_DIR)/$* --out doc/finestep_$*.txt $(FINESTEP_FLAGS)

# drawn banks, from the kit's device generators in Magic
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BANKS := tvn_bank_coarse tvn_bank_fine

layout: $(BANKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/bank.tcl cells/%.spice
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	test -s $@

# The netlist that signoff simulates for each bank: Magic's extraction of the flattened layout, with
# every capacitance kept and each bit's parallel switches merged into one device.
merged: $(BANKS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds layout/merged.tcl
	mkdir -p build/merged
	rm -f $@
	cd build/merged && BANK=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/merged.tcl < /dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	test -s $@

# pictures of the drawn banks for the documents
pictures: layout
	for bank in $(BANKS); do $(PYTHON_EXE) doc/plot_bank.py build/layout/$$bank.gds doc/$$bank.png || exit 1; done

signoff:
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# The datasheet's results tables and plots, from the run folders of a whole sign-off run (by default the
# ones that make signoff leaves). RUN_DATE is the date of that run and REVISION the commit it ran on.
# EXTRACTED lists the benches that simulated the drawn banks' extraction.
SIGNOFF_OUT ?= build/signoff
REVISION ?= $(shell git rev-parse --short HEAD)
RUN_DATE ?=
EXTRACTED ?=
LOOP_CORNER ?= tt
DATASHEET_CORNERS := tt ss_hot ff_cold
DATASHEET_RUNS := $(SIGNOFF_OUT)/turvane $(SIGNOFF_OUT)/tvn_bank_coarse $(SIGNOFF_OUT)/tvn_bank_fine
TURVANE_RUNS := $(SIGNOFF_OUT)/turvane/spec

datasheet: pictures
	@test -n "$(RUN_DATE)" || { echo "make datasheet needs RUN_DATE, the date of the sign-off run"; exit 1; }
	$(PYTHON) tools/make_datasheet_tables.py $(DATASHEET_RUNS) --revision $(REVISION) --date $(RUN_DATE) \
	  $(EXTRACTED:%=--extracted %) --out doc/datasheet_results.rst
	$(PYTHON) doc/plot_tuning.py $(foreach corner,$(DATASHEET_CORNERS),$(corner)=$(TURVANE_RUNS)/osc/$(corner)) \
	  doc/datasheet_tuning.png \
	  --title "osc bench, sign-off run of $(REVISION) ($(RUN_DATE)), $(if $(filter osc,$(EXTRACTED)),extracted,schematic) banks"
	$(PYTHON) doc/plot_lock.py $(TURVANE_RUNS)/loop/$(LOOP_CORNER)/loop doc/datasheet_lock.png \
	  --title "loop bench settling run at $(LOOP_CORNER), sign-off run of $(REVISION) ($(RUN_DATE)), $(if $(filter loop,$(EXTRACTED)),extracted,schematic) banks"
	$(PYTHON) doc/plot_blocks.py doc/datasheet_blocks.png

clean:
	rm -rf build
