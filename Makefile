PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG := signoff/kurbiq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := main tune noise hd3 wake ota_loop fbamp_loop startup ac

.PHONY: all netlists layout merged wiring characterise test pytest signoff seq_tb seq_flow datasheet records clean

all: netlists characterise

netlists: spice/wakeseq.sp

# drawn leaf cells, one GDS each, and the macro assembled from them with its LEF
LEAVES := rbank fbamp capbank ota bias

# the drawn macro carries its own wiring, so its LVS schematic takes the filter and the sequencer without
# the estimated wire loads that the filter's configuration simulates
DRAWN := build/schematic/biquad.sp build/schematic/wakeseq.sp

layout: $(patsubst %,build/layout/%.gds,$(LEAVES)) build/layout/kurbiq.gds

build/layout/kurbiq.gds build/layout/kurbiq.lef &: layout/macro.py layout/lef.py layout/kit.py \
        $(patsubst %,build/layout/%.gds,$(LEAVES)) build/wakeseq/wakeseq.gds
	$(PYTHON_EXE) layout/macro.py

$(patsubst %,build/layout/%.gds,$(LEAVES)): build/layout/%.gds: layout/core.py layout/kit.py layout/rows.py layout/%.py
	$(PYTHON_EXE) layout/core.py $*

# Magic's netlist of each drawn cell, matched to its schematic, with its fingers joined; every simulation
# of a drawn cell runs this netlist
merged: $(patsubst %,build/merged/%.spice,$(LEAVES) kurbiq)

build/merged/%.spice: build/layout/%.gds spice/%.sp layout/extract.toml kurbiq/fingers.py
	signoff extract layout/extract.toml $*
	$(PYTHON) -m kurbiq.fingers build/extracted/$*.spice $@

build/merged/kurbiq.spice: $(patsubst %,spice/%.sp,kurbiq $(LEAVES)) $(DRAWN)

# what the macro's top level adds to the filter's signal nets, against the leaf cells' own wiring
wiring: merged
	$(PYTHON) -m kurbiq.wiring

build/schematic/%.sp: spice/%.sp
	@mkdir -p build/schematic
	grep -v -i -E '^x\S+ +\S+ +\S+ +cparasitic |^\* (estimated wire loads|wiring between blocks)$$' $< > $@

# sequencer as routed by the stock flow: the macro places this GDS
build/wakeseq/wakeseq.gds build/wakeseq/routed.v &: build/wakeseq/wakeseq.json flow/run.sh flow/config.mk \
        flow/wakeseq.sdc flow/tracks.tcl flow/fastroute.tcl flow/post_cts.tcl flow/report.tcl
	bash flow/run.sh > build/wakeseq/flow.log
	cp build/flow/results/ihp-sg13g2/wakeseq/base/6_final.gds build/wakeseq/wakeseq.gds
	cp build/flow/results/ihp-sg13g2/wakeseq/base/6_final.v build/wakeseq/routed.v

# sequencer gate netlist
build/wakeseq/wakeseq.json: rtl/wakeseq.sv flow/synth.tcl
	mkdir -p build/wakeseq
	TMPDIR=/tmp OUT=build/wakeseq LIBERTY=$(LIBERTY) yosys -q -c flow/synth.tcl

# the routed netlist, with the flow's port buffers, clock tree and fanout buffer, is the wakeseq cell's
# schematic, so the macro's LVS and every filter bench see the gates that are drawn
build/wakeseq/routed.json: build/wakeseq/routed.v flow/routed.tcl
	TMPDIR=/tmp OUT=build/wakeseq LIBERTY=$(LIBERTY) yosys -q -c flow/routed.tcl

spice/wakeseq.sp: build/wakeseq/routed.json build/wakeseq/wakeseq.json kurbiq/netlist.py
	$(PYTHON) -m kurbiq.netlist $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ --top wakeseq \
	    --source "the stock flow's routed netlist of rtl/wakeseq.sv" --ports-from build/wakeseq/wakeseq.json --wire-ff 2

seq_tb: build/seq/seq_tb.vvp
	vvp -n build/seq/seq_tb.vvp | grep -v '\$$finish'

build/seq/seq_tb.vvp: rtl/wakeseq.sv benches/seq_tb.sv
	mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ rtl/wakeseq.sv benches/seq_tb.sv

# sequencer through the stock OpenROAD flow, outputs under build/flow
seq_flow: build/wakeseq/wakeseq.json
	bash flow/run.sh

# every bench at tt side by side, one core each; each run is listed once it has printed its figures, and
# signoff's own summary follows at the end
SIM_OUT := build/signoff/characterise

characterise: netlists merged
	@rm -rf $(SIM_OUT); mkdir -p $(dir $(SIM_OUT)); start=$$(date +%s); \
	signoff sim $(CONFIG) $(TT_BENCHES) --corner tt -j $(words $(TT_BENCHES)) --out $(SIM_OUT) > $(SIM_OUT).log 2>&1 & sim=$$!; \
	shown=" "; while kill -0 $$sim 2>/dev/null; do sleep 5; \
	    for run in $$(ls -d $(SIM_OUT)/spec/*/*/ 2>/dev/null); do \
	        name="$$(basename $$(dirname $$run)) $$(basename $$run)"; \
	        case "$$shown" in *" $$run "*) continue;; esac; \
	        grep -qs ' = ' $$run/command.log $$run/post.log || continue; \
	        echo "$$name done after $$(( $$(date +%s) - start )) s"; shown="$$shown$$run "; \
	    done; done; \
	wait $$sim; status=$$?; cat $(SIM_OUT).log; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, so the drawn blocks' runs fill the cores while the filter's
# longest benches finish; each log is printed whole afterwards, and the last line of each at the end, so that
# a shortened record of the output still shows which configuration failed
signoff: netlists merged
	@mkdir -p build/signoff
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); rm -f build/signoff/$$name.status; \
	    (signoff run $$config > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/signoff/$$name.log; \
	    [ "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== last line of each signoff run"; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "$$name (exit $$(cat build/signoff/$$name.status 2>/dev/null || echo none)): $$(tail -n 1 build/signoff/$$name.log)"; \
	done; exit $$status

test: netlists merged pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# datasheet tables and plots, and the model's records, from a signoff run folder
RUN ?= build/signoff/kurbiq

datasheet:
	$(PYTHON) doc/plots.py --run $(RUN)

records:
	$(PYTHON) doc/records.py --run $(RUN)

# crossing corners and mismatch, outside CI; results under build/crossings and build/mismatch
BENCHES ?= ota fbamp rbank capbank bias tune
CORNERS ?=
MISMATCH_CORNERS ?= tt ss_cold
SAMPLES ?= 30

.PHONY: crossings mismatch

crossings:
	$(PYTHON) benches/crossings.py --benches $(BENCHES) $(if $(CORNERS),--corners $(CORNERS))

mismatch:
	$(PYTHON) benches/mismatch.py --corners $(MISMATCH_CORNERS) --samples $(SAMPLES)
