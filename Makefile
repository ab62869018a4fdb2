PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BLOCKS := trx_switch lna gain_stage
GDS := $(BLOCKS:%=build/gds/%.gds) build/gds/supply_decap.gds build/gds/komet_rx_core.gds
# magic can't extract isolbox, so these cells are extracted by the project's own script
EXTRACTED := build/extracted/trx_switch.spice build/extracted/gain_stage.spice build/extracted/komet_rx_core.spice

.PHONY: all test pytest signoff wake-from-transmit crossings iip3 linearity linearity-runs returns model-plots wake-plot clean

all: build/cosim/komet_rx_seq build/seq/komet_rx_seq.sp $(GDS) $(EXTRACTED)

# sequencer for the wake-up transient (d_cosim runs it in Icarus)
build/cosim/komet_rx_seq: rtl/komet_rx_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# synthesised sequencer on the kit's cell netlists, for the power-down bench
build/seq/komet_rx_seq.netlist.v: rtl/komet_rx_seq.sv flow/synth.tcl
	mkdir -p $(@D)
	yosys -q -l build/seq/synth.log -c flow/synth.tcl -- $@

build/seq/komet_rx_seq.sp: build/seq/komet_rx_seq.netlist.v scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(KIT_CELLS) $@

# drawn blocks, one cell each, from the kit's pcells
build/gds/%.gds: layout/%.py layout/devices.py layout/pcell.py
	python3 layout/$*.py $@

build/gds/gain_stage.gds: layout/lna.py
build/gds/supply_decap.gds: layout/trx_switch.py

build/gds/komet_rx_core.gds: layout/komet_rx_core.py $(BLOCKS:%=layout/%.py) layout/devices.py layout/pcell.py
	python3 layout/komet_rx_core.py $(@D)

build/extracted/%.spice: build/gds/%.gds circuits/%.sp layout/extract.py
	mkdir -p $(@D)
	python3 layout/extract.py $* $< circuits/$*.sp $@

test: all pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# transmit to receive at slow_cold, outside CI, recorded in doc/design_notes.rst
wake-from-transmit: all
	signoff sim signoff/komet_rx.toml wake_from_transmit --corner slow_cold --samples 0 --out build/wake_from_transmit

# sp, noise and iso with the returns' R and L from the drawing put into the extracted blocks,
# outside CI, recorded in doc/layout.rst
RETURNS_CORNERS := tt slow_hot
returns: all
	@for corner in $(RETURNS_CORNERS); do signoff sim signoff/komet_rx.toml returns --corner $$corner --samples 0 --out build/returns/$$corner || exit 1; done

# two-tone transient of the transistor chain at tt, outside CI, recorded in doc/datasheet.rst
iip3: all
	signoff sim signoff/komet_rx.toml iip3 --corner tt --samples 0 --out build/iip3

# two-tone intercept at -40 and -35 dBm a tone and input 1 dB compression at every corner,
# outside CI, gathered into doc/linearity_table.rst. MODEL_DIR and MODEL_COMMIT name model
# bench runs (make model-plots) for the table's model column. The sub-make holds it to two
# runs at once, and each stamp keeps the commit that its run started on.
LINEARITY_CORNERS := tt slow_cold slow_hot fast_cold fast_hot
LINEARITY_DIR ?= build/linearity
MODEL_DIR ?=
MODEL_COMMIT ?=
LINEARITY_INPUTS := circuits/*.sp $(GDS) $(EXTRACTED) signoff/komet_rx.toml benches/model/run_model.py
RUN_COMMIT = $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- circuits layout benches signoff model)" || echo +changes)

linearity: all
	$(MAKE) -j2 linearity-runs
	python3 doc/linearity_table.py $(LINEARITY_DIR) doc/linearity_table.rst $(if $(MODEL_DIR),--model $(MODEL_DIR) --model-commit $(MODEL_COMMIT))

linearity-runs: $(LINEARITY_CORNERS:%=$(LINEARITY_DIR)/%/two_tone.done) $(LINEARITY_CORNERS:%=$(LINEARITY_DIR)/%/compression.done)

$(LINEARITY_DIR)/%/two_tone.done: $(LINEARITY_INPUTS) benches/iip3.sp benches/two_tone/run_levels.py benches/post/two_tone.py
	mkdir -p $(@D)
	echo "$(RUN_COMMIT)" > $@.started
	signoff sim signoff/komet_rx.toml iip3_levels --corner $* --samples 0 --out $(@D)/two_tone
	mv $@.started $@

$(LINEARITY_DIR)/%/compression.done: $(LINEARITY_INPUTS) benches/compression.sp benches/post/compression.py benches/post/two_tone.py
	mkdir -p $(@D)
	echo "$(RUN_COMMIT)" > $@.started
	signoff sim signoff/komet_rx.toml compression --corner $* --samples 0 --out $(@D)/compression
	mv $@.started $@

# each block's short bench at the crossings of process, supply, temperature and passives,
# recorded in doc/crossings.rst; make signoff runs the same configuration
crossings: all
	signoff run signoff/komet_rx_crossings.toml | tee build/crossings.log

# model curves over frequency and corner for the datasheet, committed
# signoff sim exits 1 on a missed row too (model_iip3_gain at the cold corners), so a run
# counts as done when it wrote its block runs, and the plot script refuses missing ones
MODEL_CORNERS := tt slow_cold slow_hot fast_cold fast_hot
model-plots: all
	@for corner in $(MODEL_CORNERS); do signoff sim signoff/komet_rx.toml model --corner $$corner --samples 0 --out build/model/$$corner || test -s build/model/$$corner/spec/model/$$corner/measured.json || exit 1; done
	python3 doc/plot_model.py build/model doc

# wake-up transient at tt for the datasheet, committed
wake-plot: all
	signoff sim signoff/komet_rx.toml wake --corner tt --samples 0 --out build/wake_plot
	python3 doc/plot_wake.py build/wake_plot/spec/wake/tt/wake.txt doc/wake_tt.png --title "Wake-up at tt, blocks extracted"

# routed sequencer and its picture for the datasheet, committed
ROUTED := build/flow/results/ihp-sg13g2/komet_rx_seq/base/6_final.gds
$(ROUTED): rtl/komet_rx_seq.sv $(filter-out flow/synth.tcl,$(wildcard flow/*))
	bash flow/run_flow.sh build/flow

doc/seq_routed.png: $(ROUTED) doc/plot_routed.py
	$(PYTHON_EXE) doc/plot_routed.py $< $@

# picture of the drawn core for the datasheet, committed
doc/komet_rx_core.png: build/gds/komet_rx_core.gds doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $< $@

clean:
	rm -rf build
