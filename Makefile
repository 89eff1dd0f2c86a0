# ---------------------------------------------------------------------------
# Makefile  Kitegain netlists, benches and tests
# ---------------------------------------------------------------------------
SHELL           := /bin/bash
.SHELLFLAGS     := -o pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
PYTHON          ?= python3
XSCHEMRC        := $(CURDIR)/xschem/xschemrc
CONFIG          := signoff/kitegain.toml
CELLS           := rgc mult omirror dac bias servo
NETLISTS        := $(CELLS:%=build/netlist/%.spice) build/netlist/core.spice
TT_BENCHES      := gain ac thd thd_lines thd_cold noise loop idd offset rgc_loop startup ramp mult dac seq_rtl pd
JOBS            ?= $(shell nproc)

.PHONY: all netlists dac-array netlist-refs cosim benches results test unit seq-test schematic-test \
        signoff corners pending overload crossings layout leaf-signoff noise-split plots linearity clean \
        seq-bench seq-reset seq-flow release

all: netlists cosim results

# netlists from the schematics
# xschem still writes a netlist when a symbol is missing, with a comment in
# place of the instance, so that comment fails the rule.
netlists: $(NETLISTS)
build/netlist/dac.spice: xschem/dac_array.sch xschem/dac_array.sym
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$<: a symbol is missing"; rm -f $@; exit 1; }

# the DAC's unit array, typed out by its script
dac-array:
	$(PYTHON) xschem/dac_array.py xschem

# The core's schematic for the channel, wire loads and all. Where the core runs
# extracted, this file is not read, so the loads are not added to the wiring.
build/netlist/core.spice: spice/core.spice build/netlist/mult.spice build/netlist/omirror.spice
	{ echo "* core.spice  written by make from spice/core.spice and the block netlists"; cat $^; } > $@

# drawn blocks: layouts, their pictures, and the netlists that LVS reads
KLAYOUT_PATH    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN           := core bias rgc servo dac
layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/netlist/%_lvs.spice)
# Each KLayout run gets a temporary folder of its own: the kit's PCell library
# writes its preprocessed modules into the temporary folder under fixed names
# and removes them, so two runs at once, as in the planted faults' builds,
# can lose each other's files (doc/failures.md 68).
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	tmp=$$(mktemp -d /tmp/klayout.XXXXXX) && \
	TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd gds=$@ -rd png=doc/$*_layout.png; \
	status=$$?; rm -rf $$tmp; exit $$status
	@test -s $@ || { echo "$< wrote no GDS"; exit 1; }
# The wire loads stand for wiring that the layout now holds, so LVS drops them.
build/netlist/core_lvs.spice: spice/core.spice build/netlist/mult.spice build/netlist/omirror.spice
	{ echo "* core_lvs.spice  written by make from spice/core.spice and the block netlists, without wire loads"; \
	  cat $^ | grep -v -i ' cparasitic '; } > $@
build/netlist/%_lvs.spice: build/netlist/%.spice
	{ echo "* $*_lvs.spice  written by make from the block netlist, without wire loads"; \
	  grep -v -i ' cparasitic ' $<; } > $@

# sequencer for d_cosim
cosim: build/cosim/tgc_seq.vvp
build/cosim/tgc_seq.vvp: rtl/tgc_seq.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

# typical-corner benches and the results table
benches: netlists cosim layout
	@rm -rf build/results && mkdir -p build/results
	@# signoff sim exits non-zero when a row is missed; a bench that gave no
	@# figure makes results.py fail instead.
	-signoff sim $(CONFIG) $(TT_BENCHES) --corner tt --samples 0 -j $(JOBS) \
	  --out build/signoff/tt | tee build/results/tt.txt
results: benches
	$(PYTHON) tools/results.py build/results > build/results/table.md
	@cat build/results/table.md

# tests
test: unit seq-test schematic-test signoff leaf-signoff rules
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
seq-test: build/seq/tb_tgc_seq.vvp
	vvp -n $<
build/seq/tb_tgc_seq.vvp: rtl/tgc_seq.sv tests/seq/tb_tgc_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ $^

# sequencer around the channel model, its reset, its stock flow
seq-bench: build/seq/tb_seq_model.vvp
	vvp -n $<
build/seq/tb_seq_model.vvp: rtl/tgc_seq.sv model/kitegain_model.sv tests/seq/tb_seq_model.sv \
                            tests/cases/model_ideal.tab
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ $(filter %.sv,$^)
tests/cases/model_ideal.tab: tests/cases/make_model_ideal.py
	$(PYTHON) $< $@
seq-reset: build/seq/tb_reset.vvp
	vvp -n $<
build/seq/tb_reset.vvp: rtl/tgc_seq.sv tests/seq/tb_reset.sv
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ $^
seq-flow:
	flow/seq_flow.sh build/seq_flow

# Each schematic's netlist must match its reviewed reference in tests/netlists,
# devices, sizes, pins and net names alike; a drawn wire that lands on the
# wrong pin shows up here.
schematic-test: netlists
	@mkdir -p build/sch
	$(PYTHON) xschem/dac_array.py build/sch
	@for f in dac_array.sch dac_array.sym; do \
	  cmp -s build/sch/$$f xschem/$$f || { echo "xschem/$$f differs from xschem/dac_array.py's output"; exit 1; }; \
	done
	@for c in $(CELLS); do \
	  $(PYTHON) tools/netcompare.py --flatten --names tests/netlists/$$c.spice build/netlist/$$c.spice || exit 1; \
	done

# After a reviewed schematic change, take its netlist as the new reference.
netlist-refs: netlists
	@mkdir -p tests/netlists
	@for c in $(CELLS); do \
	  { echo "* $$c.spice  reference netlist of xschem/$$c.sch, written by make netlist-refs"; \
	    grep -v '^\*\*' build/netlist/$$c.spice; } > tests/netlists/$$c.spice; \
	done

# the sign-off, whole
signoff: netlists cosim layout
	signoff run $(CONFIG) -j $(JOBS)
# the drawn leaf blocks, each on its own configuration
LEAF_CONFIGS := $(DRAWN:%=signoff/%.toml)
leaf-signoff: netlists layout
	@for config in $(LEAF_CONFIGS); do \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done
# the release bars on each configuration: nothing may be open (CI runs
# without --release, so that open items are printed, not fatal)
RELEASE_CONFIGS := $(CONFIG) $(LEAF_CONFIGS)
release: netlists cosim layout
	@for config in $(RELEASE_CONFIGS); do \
	  signoff run $$config --release -j $(JOBS) || exit 1; \
	done
# corner and mismatch table from the last whole sign-off run
corners:
	@mkdir -p build/results
	$(PYTHON) tools/corners.py build/signoff/kitegain/spec/values.csv $(CONFIG) \
	  --netlist "schematic=schematic" --netlist "configured=extracted" \
	  > build/results/corners.md
	@cat build/results/corners.md
pending:
	@echo "== signoff/pending"; cat signoff/pending

# overload recovery: 100 uA, 200 ns burst at code 63, then the ramp
overload: netlists cosim
	for corner in tt ss_cold ff_hot; do \
	  signoff sim sweeps/overload.toml overload --corner $$corner --samples 0 \
	    --out build/signoff/overload_$$corner || exit 1; \
	done

# each block's shortest bench at ss_cold with best-case passives, ff_hot with worst-case
CROSSING_BENCHES := ac bias dac mult rgc_loop steps thd
crossings: netlists
	@mkdir -p build/signoff
	for corner in ss_cold_bcs ff_hot_wcs; do \
	  signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    --out build/signoff/crossings_$$corner | tee build/signoff/crossings_$$corner.txt || exit 1; \
	done

# own checks of LU.b and the wide-line spacing on the drawn core
.PHONY: rules
rules: $(DRAWN:%=build/gds/%.gds)
	@for cell in $(DRAWN); do \
	  $(PYTHON) tools/rules.py build/gds/$$cell.gds --top $$cell || exit 1; \
	done

# noise of every device at 3 MHz, code 63, tt, on the schematic so that the
# devices keep their names. signoff sim exits non-zero while row noise_device
# is missed; noise_split.py fails on a run that left no noise plot.
NOISE_RUN    := build/signoff/noise_split
NOISE_DIR    := $(NOISE_RUN)/spec/noise_split/tt
NOISE_BLOCKS := --block bias=xdut.xbias --block dac=xdut.xdac --block rgc=xdut.xrgc --block core=xdut.xcore \
                --block mult=xdut.xcore.xmult --block omirror=xdut.xcore.xomirror
noise-split: netlists
	-signoff sim $(CONFIG) noise_split --corner tt --schematic --samples 0 --out $(NOISE_RUN)
	$(PYTHON) tools/noise_split.py $(NOISE_DIR)/noise_split.raw --netlist $(NOISE_DIR)/run.sp \
	  --gain current_gain $(NOISE_BLOCKS)

# datasheet plots: gain at every corner, THD and noise at tt, the wake-up, the response at
# codes 0, 32 and 63; matplotlib from the system's Python
PLOT_PYTHON ?= /usr/bin/python3
PLOT_RUN    := build/signoff/plots
plots: netlists cosim layout
	-signoff sim $(CONFIG) gain --samples 0 -j $(JOBS) --out $(PLOT_RUN)_gain
	-signoff sim $(CONFIG) thd noise --corner tt --samples 0 -j 2 --out $(PLOT_RUN)_tt
	-signoff sim sweeps/plots.toml response --corner tt --samples 0 --out $(PLOT_RUN)_response
	-for corner in tt ss_cold ff_hot; do \
	  signoff sim sweeps/offset_codes.toml offset_codes --corner $$corner --samples 0 \
	    --out $(PLOT_RUN)/offset_codes_$$corner; done
	-signoff sim $(CONFIG) pd --samples 0 -j 3 --out $(PLOT_RUN)_pd
	$(PLOT_PYTHON) tools/plots.py --gain $(PLOT_RUN)_gain/spec --typical $(PLOT_RUN)_tt/spec \
	  --response $(PLOT_RUN)_response/spec/response/tt --offset $(PLOT_RUN) --wake $(PLOT_RUN)_pd/spec \
	  --out doc/plots

# dB-line deviation of the model by source: law, loop, DAC and mismatch.
# signoff sim exits non-zero when a row is missed; linearity.py fails on any
# run that left no table.
LINEARITY_RUN := build/signoff/linearity
MODEL_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
LINEARITY_JOBS ?= 2
linearity: netlists layout
	-signoff sim $(CONFIG) model --samples 0 -j $(LINEARITY_JOBS) --out $(LINEARITY_RUN)/corners
	-signoff sim sweeps/linearity.toml model_x -j $(LINEARITY_JOBS) --out $(LINEARITY_RUN)/samples
	$(PYTHON) tools/linearity.py --work $(LINEARITY_RUN)/model \
	  $(foreach corner,$(MODEL_CORNERS),--corner $(corner)=$(LINEARITY_RUN)/corners/spec/model/$(corner)) \
	  $(foreach sample,1 2 3 4 5 6 7 8,--sample $(sample)=$(LINEARITY_RUN)/samples/spec/model_x/tt_sample_$(sample)) \
	  > $(LINEARITY_RUN)/linearity.md
	cp $(LINEARITY_RUN)/linearity.md doc/linearity.md
	@cat doc/linearity.md

clean:
	rm -rf build
