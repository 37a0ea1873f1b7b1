# Matkap build

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ota mult lshift bias tgate
SIM      := $(CELLS:%=build/xschem/%.spice)
LVS      := $(CELLS:%=build/lvs/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC)
# Parallel xschem starts can exit 1 or cut a netlist short unless undo is kept in memory.
XTCL     := set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem

.PHONY: all netlists seq typ check clean
all: netlists seq

netlists: $(SIM) $(LVS)

# Netlist each leaf cell
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XTCL)' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.ends' $@ || { echo "xschem wrote no subcircuit for $<"; rm -f $@; exit 1; }

# Netlist each leaf cell without wire loads
build/lvs/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XTCL); set lvs_ignore 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.ends' $@ || { echo "xschem wrote no subcircuit for $<"; rm -f $@; exit 1; }

# Map the sequencer to std cells
seq: build/seq/matkap_seq.spice

build/seq/matkap_seq.spice: rtl/matkap_seq.sv scripts/synth_seq.tcl scripts/verilog_to_spice.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl -l build/seq/yosys.log
	tclsh scripts/verilog_to_spice.tcl build/seq/matkap_seq.v $@

# Run the typical benches and print the table
typ: all
	tclsh scripts/run_typ.tcl

# Sign off every configuration
check: all
	tclsh scripts/check.tcl

clean:
	rm -rf build spec
