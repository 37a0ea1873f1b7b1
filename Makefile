# Matkap build

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    := ota mult lshift bias tgate
SIM      := $(CELLS:%=build/xschem/%.spice)
LVS      := $(CELLS:%=build/lvs/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC)
# Parallel xschem starts can exit 1 or cut a netlist short unless undo is kept in memory.
XTCL     := set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem

.PHONY: all netlists seq probes layout picture typ test check crossings clean
all: netlists seq probes layout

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

# Loop breaks of the stability bench, as LABEL:NET:DEVICE.PIN
# The OTA's differential loop is broken at both input gates, its common-mode loop at the error amplifier's sense gate.
OTA_CUTS  := dmp:inp:XMP1.g dmn:inn:XMP2.g cm:cms:XMP10.g
# The multiplier's follower amplifier at its A input, each copy follower at its shunt gate, and the summing-node loop at both gates that sense a summing node.
MULT_CUTS := follower:a:XMA2.g copys:ys:XMF5.g copyw:yw:XMW5.g copyn:yn:XMN5.g sum:ns:XMA4.g ref:ref:XMA3.g
# The same cuts in the drawn multiplier, whose extracted devices are found by their nets
DRAWN_CUTS := follower:a:mos@fm copys:ys:mos@xs copyw:yw:mos@xw copyn:yn:mos@xn sum:ns:mos@fm ref:ref:mos@fp
PROBES    := build/probe/ota_probe.spice build/probe/mult_probe.spice build/probe/integrator.spice \
             build/probe/mult_drawn.spice build/probe/integrator_drawn.spice \
             build/probe/stability_nodeset.sp build/probe/stability_nodeset.ctl
# Netlists of the stability bench's circuit, matkap_core at the top
STABILITY := spice/matkap_core.spice spice/biquad.spice build/probe/integrator_drawn.spice build/probe/ota_probe.spice \
             build/probe/mult_drawn.spice build/xschem/lshift.spice build/xschem/bias.spice build/xschem/tgate.spice

probes: $(PROBES)

# Write the probe variants of the cells
build/probe/ota_probe.spice: build/xschem/ota.spice scripts/probe.tcl Makefile
	tclsh scripts/probe.tcl cell $< $@ ota ota_probe $(OTA_CUTS)

build/probe/mult_probe.spice: build/xschem/mult.spice scripts/probe.tcl Makefile
	tclsh scripts/probe.tcl cell $< $@ mult mult_probe $(MULT_CUTS)

# Extract the drawn multiplier as the sign-off does
build/extracted/mult.spice: build/layout/mult.gds build/lvs/mult.spice signoff/matkap.toml
	signoff extract signoff/matkap.toml mult
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

# Couplings under 0.5 fF go to vss at both ends, because the thousands of small ones fill the
# sparse matrix of each sweep. Every net keeps its total capacitance.
build/probe/mult_drawn.spice: build/extracted/mult.spice scripts/probe.tcl Makefile
	tclsh scripts/probe.tcl cell $< $@ mult mult_drawn -lump 5e-16 $(DRAWN_CUTS)

# Write the integrator levels around the probe variants
build/probe/integrator.spice: spice/integrator.spice scripts/probe.tcl
	tclsh scripts/probe.tcl level $< $@ ota=ota_probe mult=mult_probe

build/probe/integrator_drawn.spice: spice/integrator.spice scripts/probe.tcl
	tclsh scripts/probe.tcl level $< $@ ota=ota_probe mult=mult_drawn

# List every net of the stability bench's circuit for its shared operating point
build/probe/stability_nodeset.sp build/probe/stability_nodeset.ctl &: $(STABILITY) scripts/nodeset.tcl Makefile
	tclsh scripts/nodeset.tcl build/probe/stability_nodeset.sp build/probe/stability_nodeset.ctl xdut matkap_core \
	    "inp inn outp outn iref bias_ok" $(STABILITY)

# Map the sequencer to std cells
seq: build/seq/matkap_seq.spice

build/seq/matkap_seq.spice: rtl/matkap_seq.sv scripts/synth_seq.tcl scripts/verilog_to_spice.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl -l build/seq/yosys.log
	tclsh scripts/verilog_to_spice.tcl build/seq/matkap_seq.v $@

# Run the sequencer through the stock OpenROAD flow, results in build/flow
.PHONY: flow
flow:
	tclsh scripts/flow.tcl

# Draw the multiplier
layout: build/layout/mult.gds

build/layout/mult.gds: layout/mult.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mult.tcl $(CURDIR)/$(@D) < /dev/null > $(@D)/magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see $(@D)/magic.log"; exit 1; }

# Draw the layout picture for the documentation
picture: build/layout/mult.gds
	tclsh doc/mult_layout.tcl build/layout/mult.gds doc/mult_layout.png

# Run the typical benches and print the table
typ: all
	tclsh scripts/run_typ.tcl

# Run the measurement tests
test:
	tclsh tests/run.tcl

# Sign off every configuration
check: all test
	tclsh scripts/check.tcl

# Run the block benches at the crossings of the specification's ranges, outside CI
crossings: all
	tclsh scripts/crossings.tcl

clean:
	rm -rf build spec

# Draw the datasheet plots from runs of their benches, in build/plots
.PHONY: plots
plots: all
	tclsh scripts/plots.tcl

# Run the telemetry record through the model and plot it
.PHONY: record
record: all
	tclsh scripts/plots.tcl record
