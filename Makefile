# Schavo: 10-bit 200 kS/s SAR ADC macro. Commands of the specification; see README.md.
#
#   make typ                                  the 8 DC inputs converted at tt (transistors, logic co-simulated)
#   make conv CORNER=ss VDD=1.62 TEMP=-40     the same at one corner (VDD, TEMP and VCMI optional)
#   make mc BLOCK=cta_cmp SEEDS=40            comparator offset with mismatch, at tt
#   make testmode CODE=0x200 VIN=+2LSB        one forced-code decision at tt
#   make test                                 builds the logic and layouts, runs the tests and signoff run, prints signoff/pending
#   make crossings JOBS=6                     each block's shortest bench at the crossings, outside CI (doc/crossings.md)
#   make model CORNER=tt                      the real-number model's parameters, codes, DNL, INL and SNDR at one corner
#   make dnl CORNER=tt REC_SEEDS=20           longer linearity records (doc/records/); make sndr likewise
#   make plots PYTHON=...                     the datasheet's plots (doc/plots/) from named runs
#   make flow                                 the SAR logic through the stock OpenROAD flow, into build/flow
#   make power-split                          the supply current at tt split between the blocks, outside CI
#
# Every run goes through the sign-off tool `signoff` (see README.md); its runs land in build/.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/schavo.toml
CORNERS := tt ss ff
BLOCKS := cta_cmp

CORNER ?= tt
VDD ?=
TEMP ?=
VCMI ?= 0.6
BLOCK ?= cta_cmp
SEEDS ?= 40
CODE ?=
VIN ?=

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/layout/cta_cmp.gds
CDAC_GDS := build/layout/cdac.gds
TOPSW_GDS := build/layout/topsw.gds
VCM_GDS := build/layout/vcm.gds
CLKLIM_GDS := build/layout/clklim.gds
# the drawn leaf blocks, which the converter's benches simulate from their layouts
LAYOUTS := $(CORE_GDS) $(CDAC_GDS) $(TOPSW_GDS) $(VCM_GDS) $(CLKLIM_GDS)
# the macro: its top cell (and LEF) from the leaf blocks and the logic's routed block (the stock flow)
MACRO_GDS := build/layout/schavo.gds
FLOW_RESULTS := build/flow/results/sky130hd/sar_ctrl/base
LOGIC_LVS := build/flow/sar_logic_lvs.spice
MACRO_MERGED := build/extracted/schavo_merged.spice
CDAC_MERGED := build/extracted/cdac_merged.spice
# what the converter's benches simulate of the drawn blocks: their layouts, and the DAC's merged extraction
SIM_NETLISTS = $(LAYOUTS) $(CDAC_MERGED)

RTL := rtl/sar_ctrl.sv rtl/sar_cosim.sv
COSIM := build/cosim/sar_cosim.vvp
GATES := build/synth/sar_logic.spice

.PHONY: all logic typ conv mc testmode test pytest rtltest signoff crossings crossings-table layout pex layout-png lef-pins \
  model model-check dnl sndr plots flow power-split clean check-corner check-records check-mc check-testmode check-crossings
.DELETE_ON_ERROR:

all: logic

# --- the SAR logic: Icarus image for d_cosim, and the synthesised gates for the power benches ------
logic: $(COSIM) $(GATES)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@.tmp $(RTL)
	mv $@.tmp $@

$(GATES): rtl/sar_ctrl.sv synth/sar_ctrl.ys synth/gates2spice.py
	@mkdir -p $(dir $@)
	yosys -q -s synth/sar_ctrl.ys
	$(PYTHON) synth/gates2spice.py build/synth/sar_ctrl.json $@.tmp
	mv $@.tmp $@

# --- argument checks: each stops with a message before anything is written --------------------
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: CORNER=$(CORNER) is not a corner of $(CONFIG) (tt, ss or ff)" >&2; exit 2;; esac
	@if [ -n "$(VDD)" ]; then $(PYTHON) -c 'import sys; v=float(sys.argv[1]); sys.exit(0 if 1.62 <= v <= 1.98 else 1)' "$(VDD)" 2>/dev/null \
	  || { echo "error: VDD=$(VDD) is not a supply of the specification (1.62 to 1.98 V)" >&2; exit 2; }; fi
	@$(PYTHON) -c 'import sys; v=float(sys.argv[1]); sys.exit(0 if 0.5 <= v <= 0.7 else 1)' "$(VCMI)" 2>/dev/null \
	  || { echo "error: VCMI=$(VCMI) is not an input common mode of the specification (0.5 to 0.7 V)" >&2; exit 2; }
	@if [ -n "$(TEMP)" ]; then $(PYTHON) -c 'import sys; v=float(sys.argv[1]); sys.exit(0 if -40 <= v <= 105 else 1)' "$(TEMP)" 2>/dev/null \
	  || { echo "error: TEMP=$(TEMP) is not a temperature of the specification (-40 to 105 C)" >&2; exit 2; }; fi

check-mc:
	@case " $(BLOCKS) " in *" $(BLOCK) "*) ;; *) echo "error: BLOCK=$(BLOCK) has no mismatch bench (blocks: $(BLOCKS))" >&2; exit 2;; esac
	@[[ "$(SEEDS)" =~ ^[0-9]+$$ ]] && [ "$(SEEDS)" -ge 2 ] && [ "$(SEEDS)" -le 400 ] \
	  || { echo "error: SEEDS=$(SEEDS) is not a count of 2 to 400" >&2; exit 2; }

check-testmode:
	@[ -n "$(CODE)" ] && [ -n "$(VIN)" ] || { echo "error: give CODE=0x000..0x3FF and VIN=+2LSB (an offset from the code's threshold)" >&2; exit 2; }
	@$(PYTHON) -c 'import sys; sys.path.insert(0, "scripts"); import benchgen, adc; \
	  exec("try:\n benchgen.parse_code(sys.argv[1]); benchgen.parse_vin(sys.argv[2])\nexcept adc.RunError as e:\n print(\"error:\", e, file=sys.stderr); sys.exit(2)")' "$(CODE)" "$(VIN)"

# --- the specification's commands -----------------------------------------------------------------
# One point each (FR-2): the conv bench converts on transistors and runs the model on the same inputs;
# without --at, signoff sim would also run the VCMI rows' points. VCMI=0.5 or 0.7 runs one of those.
typ: $(COSIM) $(SIM_NETLISTS)
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --at vcmi=0.6 --out build/make/typ
	@echo "make typ ran VCMI 0.6 V; the VCMI rows' points: make conv CORNER=tt VCMI=0.5 (or 0.7)"

conv: check-corner $(COSIM) $(SIM_NETLISTS)
	$(SIGNOFF) sim $(CONFIG) conv --corner $(CORNER) --at vcmi=$(VCMI) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) \
	  --out build/make/conv-$(CORNER)-$(VCMI)$(if $(VDD),-$(VDD)V)$(if $(TEMP),-$(TEMP)C)

mc: check-mc $(SIM_NETLISTS)
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples $(SEEDS) --out build/make/mc-$(BLOCK)-$(SEEDS)

# One forced code: a conversion on the other side of the threshold first, so the asked decision must
# flip CMPO; the deck, its cases and a configuration for it are written to build/make/testmode/.
testmode: check-testmode $(COSIM) $(SIM_NETLISTS)
	rm -rf build/make/testmode.tmp && mkdir -p build/make/testmode.tmp
	$(PYTHON) scripts/benchgen.py testmode --code "$(CODE)" --vin "$(VIN)" --out build/make/testmode.tmp/testmode.spice
	$(PYTHON) scripts/oneconfig.py build/make/testmode.tmp/one.toml one build/make/testmode/testmode.spice \
	  "$(PYTHON) scripts/conv_post.py testmode --cases build/make/testmode/testmode.csv"
	rm -rf build/make/testmode && mv build/make/testmode.tmp build/make/testmode
	$(SIGNOFF) sim build/make/testmode/one.toml one --corner tt --out build/make/testmode/run

# The supply current split between the blocks (outside CI, about 6 minutes): the power bench with the
# converter flattened one level (ngspice probes the pins of top-level instances only), run once at tt
# with the sign-off's cells (the extracted core, the logic as kit cells); prints the split in uA.
power-split: $(GATES) $(SIM_NETLISTS)
	rm -rf build/make/power-split && mkdir -p build/make/power-split
	$(PYTHON) scripts/power_split.py deck --out build/make/power-split/power_split.spice
	$(PYTHON) scripts/oneconfig.py build/make/power-split/one.toml power_split build/make/power-split/power_split.spice ""
	$(SIGNOFF) sim build/make/power-split/one.toml power_split --corner tt -j 1 --out build/make/power-split/run \
	  > build/make/power-split/sim.log 2>&1 || { tail -30 build/make/power-split/sim.log; echo "error: the run failed (build/make/power-split/sim.log)" >&2; exit 1; }
	$(PYTHON) scripts/power_split.py read build/make/power-split/run

# --- the project's tests and the sign-off -----------------------------------------------------------
test: logic pytest rtltest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The logic alone with an ideal comparator, then inside the model (the logic bench of the sign-off,
# here failing on any failed check or unknown output).
rtltest: $(RTL) tests/rtl/tb_sar_ctrl.sv tests/rtl/tb_schavo.sv model/schavo_model.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb.vvp tests/rtl/tb_sar_ctrl.sv rtl/sar_ctrl.sv
	vvp -n build/rtl/tb.vvp
	iverilog -g2012 -o build/rtl/tb_schavo.vvp tests/rtl/tb_schavo.sv model/schavo_model.sv rtl/sar_ctrl.sv
	vvp -n build/rtl/tb_schavo.vvp +strict

# Only a last line SIGNOFF PASS is signed off; OPEN means that all that failed is in signoff/pending.
# The configurations run side by side and share the cores: JOBS_<name> runs at once each (schavo 8,
# one a core; the core alone, the DAC alone and the macro, each a few minutes of checks and one or two
# decks, on 1 each beside them). The macro's own prerequisites (the logic's flow, its top cell and its
# merged extraction) are built inside its run, so that they overlap the others. Each log is printed
# whole when its run ends; a configuration that fails fails the target after all have ended.
JOBS_core ?= 1
JOBS_cdac ?= 1
JOBS_macro ?= 1
JOBS_schavo ?= 8
# the power-down bench simulates the routed logic block, so the flow runs first
signoff: logic $(SIM_NETLISTS) $(LOGIC_LVS)
	@mkdir -p build/make/signoff; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); jobs=$$(case $$name in core) echo $(JOBS_core);; cdac) echo $(JOBS_cdac);; \
	    macro) echo $(JOBS_macro);; *) echo $(JOBS_schavo);; esac); \
	  echo "== signoff run $$config -j $$jobs (log build/make/signoff/$$name.log)"; \
	  ( start=$$(date +%s); rc=0; \
	    if [ $$name = macro ]; then $(MAKE) --no-print-directory $(MACRO_MERGED) > build/make/signoff/$$name.log 2>&1 || rc=$$?; fi; \
	    if [ $$rc = 0 ]; then $(SIGNOFF) run $$config -j $$jobs >> build/make/signoff/$$name.log 2>&1 || rc=$$?; fi; \
	    echo "== signoff run $$config: exit $$rc, $$(( $$(date +%s) - start )) s wall"; \
	    cat build/make/signoff/$$name.log; exit $$rc ) & pids="$$pids $$!"; \
	done; fail=0; for pid in $$pids; do wait $$pid || fail=1; done; \
	echo "== run times of the benches (scripts/run_times.py)"; \
	$(PYTHON) scripts/run_times.py $$(for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) echo build/signoff/$$(basename $$c .toml);; esac; done) || fail=1; \
	echo "== signoff/pending (every row not met and every part not built yet)"; cat signoff/pending; \
	exit $$fail

# --- the drawn blocks: layouts, extraction and a bench on each extracted block ---------------------
# One Magic session a block, each writing its GDS and extracting nothing: a res_high_po went missing
# from a GDS written after an extraction in the same session.
layout: $(LAYOUTS) $(MACRO_GDS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout && rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl \
	  < /dev/null > $*.log 2>&1 || { tail -20 $*.log >&2; \
	  echo "error: Magic could not draw $* (see build/layout/$*.log)" >&2; rm -f $*.gds; exit 1; }
	@test -s $@ || { echo "error: Magic wrote no $@ (see build/layout/$*.log)" >&2; exit 1; }
	@grep '^$*:' build/layout/$*.log

$(CDAC_GDS): layout/cdac_drv.tcl

# The macro (layout/schavo.tcl) places each block by its own extent and wires to its labels, which
# scripts/gds_pins.py reads from the block's GDS; the logic is the stock flow's routed block. Magic
# writes the LEF (build/layout/schavo.lef) in the same session.
MACRO_BLOCKS := cdac cta_cmp topsw vcm clklim sar_ctrl
$(MACRO_GDS): $(foreach b,$(MACRO_BLOCKS),build/layout/$(b).gds build/layout/$(b).pins.tcl)
build/layout/%.pins.tcl: build/layout/%.gds scripts/gds_pins.py
	$(KLAYOUT_PYTHON) scripts/gds_pins.py $< $@
build/layout/sar_ctrl.gds: $(FLOW_RESULTS)/6_final.gds
	@mkdir -p build/layout
	cp $< $@

# The SAR logic's routed block (make flow writes the same); its final netlist as kit cells for LVS
$(FLOW_RESULTS)/6_final.gds: rtl/sar_ctrl.sv flow/config.mk flow/constraint.sdc flow/io.tcl flow/pin_metal.tcl \
  flow/corner_slack.tcl flow/run_flow.sh
	flow/run_flow.sh build/flow
$(FLOW_RESULTS)/6_final.v: $(FLOW_RESULTS)/6_final.gds
$(LOGIC_LVS): $(FLOW_RESULTS)/6_final.v synth/final2spice.py synth/gates2spice.py
	$(PYTHON) synth/final2spice.py $< $@

# The macro's netlist for simulation: its flat extraction merged like the DAC's (extracted through a
# copy of its configuration without the `extracted` key, which names this file)
$(MACRO_MERGED): $(MACRO_GDS) $(LOGIC_LVS) scripts/pex_merge.py signoff/macro.toml
	@mkdir -p build/make
	grep -v '^extracted = ' signoff/macro.toml > build/make/macro_extract.toml
	$(SIGNOFF) extract build/make/macro_extract.toml schavo
	$(PYTHON) scripts/pex_merge.py --cell schavo build/extracted/schavo.spice $@

# The DAC's netlist for simulation (plan 11.4, PM-4): Magic's flat extraction of cdac with its MIM
# units and MOS fingers in parallel merged (m = mult = the count) and couplings under 0.1 fF left out.
# A configuration takes it through its cdac [[cell]]'s `extracted`.
# (not on the schematics: signoff matches the merged netlist against the schematic at every run, and a
# planted schematic fault must not stop the build)
$(CDAC_MERGED): $(CDAC_GDS) scripts/pex_merge.py signoff/cdac.toml
	$(SIGNOFF) extract signoff/cdac.toml cdac
	$(PYTHON) scripts/pex_merge.py --cell cdac build/extracted/cdac.spice $@

pex: $(LAYOUTS) $(MACRO_MERGED)
	$(SIGNOFF) extract signoff/core.toml cta_cmp
	$(SIGNOFF) sim signoff/core.toml decision --corner tt --out build/make/pex
	$(SIGNOFF) extract signoff/cdac.toml cdac
	$(SIGNOFF) sim signoff/cdac.toml dacw --corner tt --out build/make/pex-cdac
	$(SIGNOFF) sim signoff/macro.toml macro_conv --corner tt --out build/make/pex-macro

# the datasheet's pin table from the macro's LEF
lef-pins: $(MACRO_GDS)
	$(PYTHON) scripts/lef_pins.py build/layout/schavo.lef --into doc/datasheet.md

layout-png: $(LAYOUTS) $(MACRO_GDS)
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(CORE_GDS) doc/cta_cmp_layout.png
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(CDAC_GDS) doc/cdac_layout.png
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(MACRO_GDS) doc/schavo_layout.png --width 1000

# --- the crossings: outside CI, one signoff sim a bench and corner, each into build/crossings/BENCH-CORNER
# JOBS runs at once (each one thread; a converter run keeps an Icarus thread busy too). BENCHES, CROSSINGS
# (corner names of crossings/crossings.toml) or RUNS (BENCH-CORNER names) restrict the runs; the table
# then names the runs left out and marks itself partial. crossings/crossings.toml must name the same cells,
# schematics and layouts as signoff/schavo.toml, or nothing runs (scripts/crossings_table.py checks).
# The drawn macro's row (macro_code_error, at tt in CI) runs here at ss and ff, from its own configuration:
# runs macro_conv-ss and macro_conv-ff (BENCHES=macro_conv, RUNS=macro_conv-ss), one run a corner that
# converts both of the row's codes, about 8 minutes a conversion.
CROSS_CONFIG := crossings/crossings.toml
MACRO_CONFIG := signoff/macro.toml
MACRO_BENCH := macro_conv
JOBS ?= 6
BENCHES ?=
CROSSINGS ?=
RUNS ?=
CROSS_RUNS = $(shell $(PYTHON) scripts/crossings_table.py --runs --benches "$(BENCHES)" --corners "$(CROSSINGS)" --names "$(RUNS)" \
  --macro-config $(MACRO_CONFIG))
# the macro's runs, among the longest, are started first so that the short ones fill in beside them
CROSS_MAKE_ORDER = $(filter $(MACRO_BENCH)-%,$(CROSS_RUNS)) $(filter-out $(MACRO_BENCH)-%,$(CROSS_RUNS))

check-crossings:
	@[[ "$(JOBS)" =~ ^[1-9][0-9]*$$ ]] || { echo "error: JOBS=$(JOBS) is not a count of runs" >&2; exit 2; }
	@$(PYTHON) scripts/crossings_table.py --runs --benches "$(BENCHES)" --corners "$(CROSSINGS)" --names "$(RUNS)" \
	  --macro-config $(MACRO_CONFIG) >/dev/null

# When the cells name a layout (the drawn core: CORE_GDS and its rule), it is built before any run; a
# layout with no rule to build it stops here. With no layout key there is nothing to build. A planned
# macro run builds the macro's merged extraction first (its top cell, LEF and the logic's routed block
# with it); a restriction that plans none builds none of them.
crossings: check-crossings $(COSIM)
	@layouts="$$($(PYTHON) scripts/crossings_table.py --layouts)"; \
	  if [ -n "$$layouts" ]; then $(MAKE) --no-print-directory $$layouts $(CDAC_MERGED); fi
	@$(if $(filter $(MACRO_BENCH)-%,$(CROSS_RUNS)),$(MAKE) --no-print-directory $(MACRO_MERGED),true)
	@mkdir -p build/crossings
	@$(MAKE) --no-print-directory -k -j$(JOBS) $(addprefix crossing-run-,$(CROSS_MAKE_ORDER)) || true
	$(MAKE) --no-print-directory crossings-table

crossings-table:
	$(PYTHON) scripts/crossings_table.py --macro-config $(MACRO_CONFIG)

# A run that fails or misses a row still leaves its folder; the table reads its exit code and CPU time.
# The macro's runs take their bench from its configuration.
crossing-run-%:
	@out=build/crossings/$*; bench=$${out#build/crossings/}; corner=$${bench#*-}; bench=$${bench%%-*}; \
	  echo "== $$bench at $$corner"; rm -rf $$out $$out.log; rc=0; \
	  cpu=$$( { ( $(SIGNOFF) sim $(if $(filter $(MACRO_BENCH)-%,$*),$(MACRO_CONFIG),$(CROSS_CONFIG)) $$bench --corner $$corner -j 1 --out $$out > $$out.log 2>&1 || echo "exit $$?" > $$out.rc; times ) | tail -1; } ); \
	  [ -f $$out.rc ] && rc=$$(cut -d' ' -f2 $$out.rc); rm -f $$out.rc; mkdir -p $$out; mv $$out.log $$out/sim.log; echo $$rc > $$out/exit; \
	  $(PYTHON) -c 'import re, sys; t = re.findall(r"(\d+)m([\d.]+)s", sys.argv[1]); print(round(sum(60 * int(m) + float(s) for m, s in t), 1))' "$$cpu" > $$out/cpu_s; \
	  echo "== $$bench at $$corner: exit $$rc, $$(cat $$out/cpu_s) CPU s"

# --- the real-number model (model/schavo_model.sv), its parameters from the block benches -------------
# make model: the linearity bench once at CORNER (no mismatch draw): the model's parameters, the 8 DC
# inputs' codes, DNL, INL and SNDR. make dnl / make sndr: longer records over SEEDS mismatch seeds at
# CORNER (records/records.toml), written to doc/records/ with the run named, failed runs too.
# make model-check: one run at tt (no mismatch draw) that fails when the peak DNL passes 0.8 LSB;
# SCHEMATIC=1 runs it on the schematics, where the circuit fault cdac_bits_swapped lands (the DAC is
# otherwise simulated from its layout).
model: check-corner $(SIM_NETLISTS)
	$(SIGNOFF) sim $(CONFIG) linearity --corner $(CORNER) --samples 0 --out build/make/model-$(CORNER)
	@echo "== the model's parameters (fF, V, mV, uV), build/make/model-$(CORNER)"
	@cat build/make/model-$(CORNER)/spec/linearity/*/model.params

model-check: $(SIM_NETLISTS)
	@mkdir -p build/make
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --samples 0 $(if $(SCHEMATIC),--schematic) --out build/make/model-check > build/make/model-check.log 2>&1 \
	  || echo "signoff sim exited $$?: a row missed or the run failed (build/make/model-check.log); the check reads the run"
	$(PYTHON) scripts/records.py check build/make/model-check --bench linearity --max-dnl 0.8

REC_SEEDS ?= 20
check-records:
	@[[ "$(REC_SEEDS)" =~ ^[0-9]+$$ ]] && [ "$(REC_SEEDS)" -ge 2 ] || { echo "error: REC_SEEDS=$(REC_SEEDS) is not a count of 2 or more" >&2; exit 2; }

dnl sndr: check-corner check-records $(SIM_NETLISTS)
	rm -rf build/make/$@-$(CORNER) && mkdir -p build/make
	rev="$$($(PYTHON) scripts/records.py revision)"; \
	$(SIGNOFF) sim records/records.toml $@_record --corner $(CORNER) --samples $(REC_SEEDS) -j $(JOBS) \
	  --out build/make/$@-$(CORNER) > build/make/$@-$(CORNER).log 2>&1 || echo "signoff sim exited $$?: the record lists the failed runs"; \
	$(PYTHON) scripts/records.py write build/make/$@-$(CORNER) --bench $@_record --corner $(CORNER) \
	  --command "make $@ CORNER=$(CORNER) REC_SEEDS=$(REC_SEEDS)" --revision "$$rev" --out doc/records/$@-$(CORNER).md

# --- the datasheet's plots (doc/plots/, scripts/plots.py; needs matplotlib in PYTHON) ------------------
# From named runs: the transfer, DNL and INL of the worst DNL seed of `make dnl CORNER=tt` and the
# spectrum of seed 1 of `make sndr CORNER=tt` (run those first); the offset histogram of a sign-off
# run's offset samples at tt (OFFSET_RUN, default this tree's last `signoff run`); the decision time
# against input from a fresh sweep at tt, ss and ff (records/records.toml, bench decision_sweep).
OFFSET_RUN ?= build/signoff/schavo
OFFSET_NAME ?= signoff run signoff/schavo.toml
SWEEP := 0.5m,1m,2m,5m,10m,20m
plots: $(SIM_NETLISTS)
	@mkdir -p doc/plots build/make
	@for d in build/make/dnl-tt build/make/sndr-tt $(OFFSET_RUN)/spec/offset; do [ -d $$d ] || \
	  { echo "error: $$d is missing (make dnl CORNER=tt, make sndr CORNER=tt, or a signoff run)" >&2; exit 2; }; done
	for c in $(CORNERS); do rm -rf build/make/sweep-$$c; $(SIGNOFF) sim records/records.toml decision_sweep --corner $$c \
	  --at vsmall=$(SWEEP) -j $(JOBS) --out build/make/sweep-$$c > build/make/sweep-$$c.log 2>&1; done
	worst=$$($(PYTHON) scripts/records.py worst build/make/dnl-tt --bench dnl_record --figure dnl_lsb); \
	$(PYTHON) scripts/plots.py transfer build/make/dnl-tt/spec/dnl_record/$$worst doc/plots/transfer_dnl_inl.png \
	  --source "make dnl CORNER=tt, $$worst: the worst DNL of its seeds"
	$(PYTHON) scripts/plots.py spectrum build/make/sndr-tt/spec/sndr_record/tt_sample_1 doc/plots/spectrum.png \
	  --source "make sndr CORNER=tt, tt_sample_1"
	$(PYTHON) scripts/plots.py offset $(OFFSET_RUN)/spec/offset doc/plots/offset_histogram.png \
	  --source "$(OFFSET_NAME), offset at tt" --corner tt
	$(PYTHON) scripts/plots.py decision build/make/sweep-tt build/make/sweep-ss build/make/sweep-ff \
	  doc/plots/decision_time.png --source "make plots: decision_sweep at tt, ss and ff, vsmall $(SWEEP)"

# --- the SAR logic through the stock OpenROAD flow (the flow bench runs the same script) -----------
flow:
	flow/run_flow.sh build/flow

clean:
	rm -rf build
