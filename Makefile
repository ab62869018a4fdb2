PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff wake-from-transmit clean

all: build/cosim/komet_rx_seq build/seq/komet_rx_seq.sp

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

test: all pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# transmit to receive at slow_cold, outside CI, recorded in doc/design_notes.rst
wake-from-transmit: all
	signoff sim signoff/komet_rx.toml wake_from_transmit --corner slow_cold --samples 0 --out build/wake_from_transmit

clean:
	rm -rf build
