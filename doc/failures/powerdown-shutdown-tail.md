# Powered-down current read during the shutdown tail

The first powerdown bench averaged the supply current from 1.5 us to 3.5 us after en fell and read 3.55 uA at the fast corner, 2.28 uA from vddl and 1.27 uA from vdd.

Cause: two parts. The vddl part was the sequencer. Its clock gate was enabled from the synchronized en, so the synchronizer flops, the gate and 87 cells in all stayed on the free-running clock. The vdd part was not a steady current at all. A 30 us run of the revised filter at fast shows it falling as 1/t, from 2.9 uA 1.5 us to 3.5 us after en fell to 0.46 uA 9.5 us to 11.5 us after and 0.20 uA 23.5 us to 25.5 us after. That is the signature of bias nodes that discharge through diode-connected devices in subthreshold once the bias block cuts the reference, with their current copied by every mirror on the node.

Fix: the clock gate is enabled from en itself (and held open by the synchronizer and pd_n until power-down is reached), and hold, bias and settle share one counter. The mapped sequencer is 72 cells, and the vddl part fell to 1.29 uA in the same 30 us run. The bench now runs 11.5 us past en falling and reads pd_ua from 9.5 us to 11.5 us, from where the current only falls further, and prints the tail from 1.5 us to 3.5 us beside it.

The tail has since been removed at its cause (Matkap architecture, "Power-down state (third revision)"). Every bias node of the OTA and of the multiplier is pulled to its rail in power-down, the memory gate excepted, and the bench reads 2 us to 4 us after en falls. At fast, with the multiplier extracted, it reads 1.33 uA, 1.30 uA from vddl and 0.026 uA from vdd, and 0.17 uA with vddl absent.
