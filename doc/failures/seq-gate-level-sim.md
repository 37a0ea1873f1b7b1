# Sequencer gate-level simulation in Icarus

## Outputs unknown after reset

The mapped sequencer stayed unknown (X) in Icarus even with rst_n held low. The kit's flop and latch models are user-defined primitives, and these only evaluate when an input changes. A testbench that declares rst_n with the initial value 0 gives no event at time 0, so the flops never see the reset, the clock-gate enable stays X and the gated clock with it.

Drive rst_n from an initial block instead (it then goes from X to 0 at time 0), or start it high and pull it low. The RTL resets either way, so this only shows up on the netlist.

## Kit Verilog rejected by Icarus

Icarus stops on the kit's cell models with "ifnone with an edge-sensitive path is not supported". Removing the specify blocks is not enough, because the functional primitives read the delayed_ copies of the pins that the timing checks drive, and these are left floating. For a functional run, you can strip the specify blocks and rename every delayed_PIN to PIN in a scratch copy of the cell models.
