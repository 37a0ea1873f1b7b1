# Matkap

Matkap is a fully differential second-order low-pass filter for the power-telemetry channel of a server processor, on IHP SG13G2. A pin selects a 50 kHz or a 5 kHz cutoff. It is an active-RC Tow-Thomas biquad whose integrating capacitors are floating capacitance multipliers. Each multiplier passes the current of a grounded MIM C through an rhigh resistor R2, copies the voltage across R2 onto a resistor R1 with cascoded flipped voltage followers, and returns that current to the summing node. A plain MIM Cf equal to C across the element keeps the loop through the summing node stable, so

    Ceq = Cf + C R2/R1 = C (1 + R2/R1) = 10 pF (R1 = R2, wide) or 100 pF (R1 = R2/19, narrow), with C = Cf = 5 pF

and the ratio of the cutoffs is set by rhigh matching (R2 and the wide R1 are 19 units each, the narrow R1 is 16 units as 4 by 4) and by the MIM ratio Cf/C. The follower amplifier of each multiplier takes its reference from the other summing node of the same OTA, so a common-mode shift of the summing nodes cancels. A return-current memory in each multiplier stores the DC error of its return path during hold and subtracts it afterwards. A SystemVerilog sequencer on the 1.2 V supply wakes the filter in 3.9 us.

```
            +-------------- R (crossed) -----------------+
            |                                            |
 inp/inn -- Rin -+-- [OTA1] -- v1 --- R --+-- [OTA2] ----+-- outp/outn
                 |      |                 |      |
                 +-MULT-+ (x2)            +-MULT-+ (x2)
                 +- RQ -+ (x2)

 iref -- [BIAS] -- 10 uA to each OTA and multiplier, bias_ok
 en, range, clk, rst_n -- [matkap_seq, 1.2 V] -- pd_n, hold, az, rng -- [lshift x4] -- 3.3 V controls
```

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| inp, inn | input | analog | differential input, 1.0 Vpp differential full scale, common mode at vcm |
| outp, outn | output | analog | filtered output, DC gain 0 dB, for a load of 2 pF per side |
| vcm | input | analog | common-mode reference, 1.0 V (0.9 V to 1.1 V), gate load only |
| iref | input | analog | 10 uA reference current, sunk to vss |
| en | input | 1.2 V | enable, low is power-down |
| range | input | 1.2 V | 0 selects 50 kHz, 1 selects 5 kHz |
| clk | input | 1.2 V | 10 MHz sequencer clock |
| rst_n | input | 1.2 V | asynchronous reset, active low |
| ready | output | 1.2 V | high once the filter has settled after en or a range change |
| vdd, vddl, vss | supply | | 3.0 V to 3.6 V, 1.08 V to 1.32 V, ground |

## Wake-up and hold

You wake the filter by raising en with the 10 MHz clock running. The sequencer raises pd_n, hold and az together. In hold each multiplier shorts s to a, moves the gate of its S-side copy follower from s to a (so both followers sense the same node and the copy is their offset alone), cuts its return node r from the summing node and connects its memory transistor as a diode at r, so the memory settles to the return path's DC error. Every biquad resistor gets a switched copy of a third of its value in parallel, which speeds the filter's settling to its own DC point about four times. After 30 cycles, and once bias_ok has been high for 20 of them, az falls and the memory holds its gate charge. hold falls one cycle later, and ready rises 5 cycles after that. A change of the range pin outside power-down drops ready and repeats the hold, which also refreshes the memories.

| Sequencer output | Rises | Falls |
|---|---|---|
| pd_n | one cycle after en is synchronized | when en is synchronized low |
| hold | with pd_n, and on a range change | one cycle after az |
| az | with hold | after 30 cycles and 20 cycles of bias_ok |
| ready | 5 cycles after hold falls | with en or on a range change |

You power the filter down by lowering en. pd_n falls, and the pd level shifter cuts the reference in the bias block and pulls every bias node of the bias block, the OTAs and the multipliers to its rail through small switches, so no node of the core is left to discharge slowly. The memory gates get no switch of their own, and each wake or range change stores them anew. Their junction leakage rises steeply with temperature, so near 100 C the stored levels drift while ready is high, and under mismatch the output's DC level moves with them.

## Results

The table below was printed by `tclsh scripts/results_table.tcl` from `build/signoff/matkap/spec/values.csv` of the CI run of commit e5d8a1f (`.ci/run` on a clean clone with an empty HOME, 2026-12-26). In every bench but two, the four multipliers are simulated as Magic extracts them from the drawn layout (capacitance only), and the OTAs, the bias block, the level shifters, the switches and the sequencer, which are not drawn, from their schematics (Source "extracted mult, other cells schematic"). The stability bench runs the same extraction under the name of its probe variant, with its loops cut at devices found by their nets and the couplings under 0.5 fF moved to ground (Source "extracted mult (probe variant), other cells schematic"). The headroom and mult_noise benches name the multiplier's devices, which the extraction renumbers, so they run its schematic under the probe variant's name (Source "schematic"). The model rows compare the real-number model with the whole filter's .ac, both at the corner of the row. The logic rows come from Icarus runs of the RTL and of the mapped netlist, and the flow rows from the routed sequencer at the kit's slow and fast Liberty corners; these two benches are run once, and their figures are listed under typ. The sign-off itself names every run "schematic", because some cell of it is; the Source column is set from the configuration by the script. A typical-corner cell with a range gives the least and greatest of the mismatch samples. Each row that is missed stands in `signoff/pending` with its reason.

| Row | Limit | Unit | typ | slow | fast | Source |
|---|---|---|---|---|---|---|
| ratio | >= 0.097, <= 0.103 |  | 0.0992 | 0.09934 | 0.09911 | extracted mult, other cells schematic |
| ratio_mismatch | >= 0.097, <= 0.103 |  | 0.09843 to 0.1002 (20 samples) |  |  | extracted mult, other cells schematic |
| cutoff_wide | >= 32500, <= 67500 | Hz | 5.039e+04 | 4.21e+04 | 6.055e+04 | extracted mult, other cells schematic |
| cutoff_narrow | >= 3250, <= 6750 | Hz | 4999 | 4182 | 6000 | extracted mult, other cells schematic |
| q_wide | >= 0.6, <= 0.85 |  | 0.7253 | 0.7295 | 0.7147 | extracted mult, other cells schematic |
| q_narrow | >= 0.6, <= 0.85 |  | 0.6962 | 0.7047 | 0.6704 | extracted mult, other cells schematic |
| thd_wide | <= -50 | dBc | -103 | -93.82 | -108.5 | extracted mult, other cells schematic |
| thd_narrow | <= -50 | dBc | -94.36 | -78.03 | -102 | extracted mult, other cells schematic |
| wake_wide_ready | <= 5 | us | 3.901 | 3.901 | 3.9 | extracted mult, other cells schematic |
| wake_wide_diff | <= 2 | mV | 3.922e-05 | 0.0001425 | 8.433e-05 | extracted mult, other cells schematic |
| wake_wide_cm | <= 20 | mV | 0.002891 | 0.02493 | 0.00198 | extracted mult, other cells schematic |
| wake_narrow_ready | <= 5 | us | 3.901 | 3.901 | 3.9 | extracted mult, other cells schematic |
| wake_narrow_diff | <= 2 | mV | 0.0001276 | 6.972e-05 | 0.0001127 | extracted mult, other cells schematic |
| wake_narrow_cm | <= 20 | mV | 0.0348 | 0.03425 | 0.04323 | extracted mult, other cells schematic |
| active_current | <= 1.1 | mA | 0.7309 |  |  | extracted mult, other cells schematic |
| powerdown_current | <= 2 | uA |  |  | 1.328 | extracted mult, other cells schematic |
| function_pass_typ | >= -1, <= 1 | dB | -0.02214 |  |  | extracted mult, other cells schematic |
| function_stop_typ | <= -30 | dB | -39.98 |  |  | extracted mult, other cells schematic |
| function_pass | >= -1, <= 1 | dB | -0.02214 | -0.1005 | -0.0158 | extracted mult, other cells schematic |
| function_stop | <= -30 | dB | -39.98 | -43.13 | -36.36 | extracted mult, other cells schematic |
| ota_dm_pm | >= 45 | deg | 73.9 | 78.25 | 68.54 | extracted mult (probe variant), other cells schematic |
| ota_cm_pm | >= 45 | deg | 60.38 | 64.17 | 55.02 | extracted mult (probe variant), other cells schematic |
| mult_pm | >= 45 | deg | 63.16 | 65.83 | 62.33 | extracted mult (probe variant), other cells schematic |
| noise | <= 250 (stretch) | uV | 916.7 | 951.7 | 916.4 | extracted mult, other cells schematic |
| model_cutoff_wide | <= 3 | % | 0.324 | 0.249 | 0.456 | model against extracted mult, other cells schematic |
| model_cutoff_narrow | <= 3 | % | 0.118 | 0.082 | 0.249 | model against extracted mult, other cells schematic |
| logic_failures | <= 0 |  | 0 |  |  | RTL and mapped netlist, Icarus |
| logic_unknowns | <= 0 |  | 0 |  |  | RTL and mapped netlist, Icarus |
| flow_violations | <= 0 |  | 0 |  |  | routed sequencer, OpenROAD |
| flow_setup_slow | >= 0 | ns | 8.841 |  |  | routed sequencer, OpenROAD |
| flow_hold_slow | >= 0 | ns | 0.4243 |  |  | routed sequencer, OpenROAD |
| flow_setup_fast | >= 0 | ns | 9.526 |  |  | routed sequencer, OpenROAD |
| flow_hold_fast | >= 0 | ns | 0.1452 |  |  | routed sequencer, OpenROAD |
| ratio_mismatch_60 | >= 0.097, <= 0.103 |  | 0.09842 to 0.1003 (60 samples) |  |  | extracted mult, other cells schematic |
| ratio_mismatch_hot_low_supply | >= 0.097, <= 0.103 |  |  |  | 0.09803 to 0.09954 (20 samples) | extracted mult, other cells schematic |
| ratio_mismatch_hot_low_supply_60 | >= 0.097, <= 0.103 |  |  |  | 0.09801 to 0.09977 (60 samples) | extracted mult, other cells schematic |
| memory_noise | <= 0.5 (stretch) | nA | 4.029 | 2.901 | 7.139 | schematic (multiplier's probe variant) |
| wake_noiref | <= 0 |  | 0 | 0 | 0 | extracted mult, other cells schematic |
| headroom_wide | >= 0.2 | V | 0.2461 | 0.2279 | 0.208 | schematic (multiplier's probe variant) |
| headroom_narrow | >= 0.2 | V | 0.2419 | 0.2426 | 0.2131 | schematic (multiplier's probe variant) |
| wake_wide_diff_mismatch | <= 2 | mV | 0.3488 to 3.876 (10 samples) |  |  | extracted mult, other cells schematic |
| wake_narrow_diff_mismatch | <= 2 | mV | 2.864 to 21.83 (10 samples) |  |  | extracted mult, other cells schematic |
| offset_wide | <= 10 | mV | 0.7806 to 7.847 (10 samples) |  |  | extracted mult, other cells schematic |
| offset_narrow | <= 10 | mV | 0.7839 to 7.221 (10 samples) |  |  | extracted mult, other cells schematic |

Noise and memory_noise are stretch rows and gate nothing. memory_noise is an estimate, the noise on the memory gate while it is diode-connected in hold, from .noise, times the memory's transconductance (7.3 uS at typ): 4.03 nA at typ, 2.90 nA at slow and 7.14 nA at fast, against the bound of 0.5 nA in Matkap architecture ("DC error and the return-current memory"). The operating points of the benches without the sequencer are reached by ngspice's transient ramp (optran), and the sign-off notes that such a point may leave a node floating or unsettled; each of these benches prints op_drift_mv, the largest move of its slow nodes over the last 5 us of a 10 us run from that point. No separate check for floating nodes was run. In the stability bench of that run, mult_pm, the least margin of the multipliers' inner loops, is 63.2, 65.8 and 62.3 degrees at typ, slow and fast (the s-side copy follower), with the narrow copy at 62.7 degrees or more and the follower at 84.0 degrees or more, and the loop through the multipliers at the summing nodes has no unity crossing: its largest gain is -4.36, -2.54 and -8.60 dB at typ, slow and fast (second integrator, narrow range). The OTAs cross unity at 12.5 MHz to 13.3 MHz. The powerdown bench read its 1.33 uA at fast 2 us to 4 us after en fell, 1.30 uA from vddl and 0.026 uA from vdd, and 0.027 uA with vddl absent. ratio_mismatch_hot_low_supply, ratio_mismatch_60 and ratio_mismatch_hot_low_supply_60 are rows of the project's own beside the specification's ratio_mismatch: the first takes its 20 mismatch samples at ff with bcs passives, 3.0 V, vddl 1.08 V and 100 C, the crossing where the 5 kHz range's copy and follower lag most, the other two take 60 samples at typical and at that crossing, and each row of 60 shares its first 20 runs with the row of 20.

### Simulation cost

`.ci/run` prints its wall time and the CPU time of the processes that it started. In the CI run of commit e5d8a1f on this machine's 8 cores they were 3167 s and 396.4 CPU-minutes, against 1854 s and 222.5 CPU-minutes in the run of commit 698087c. Most of the growth is the ac bench, whose 123 runs (191.5 run-minutes) hold 60 mismatch samples at typical and 60 at ff, 3.0 V, 100 C for the rows ratio_mismatch_60 and ratio_mismatch_hot_low_supply_60, and the stability bench, which since then cuts its loops in the drawn extraction instead of the schematic (44.7 run-minutes for its 3 runs). The time of the same run differs from one CI run to the next on this machine: the run of commit 2a72d92 took 259 s for its longest ac run, this one 130 s. The aim is 30 minutes and about 150 CPU-minutes, and the ceiling is 200 CPU-minutes, so that a machine with 2 cores finishes within the 120 minutes that CI allows. Both are missed, and ci_time stands in `signoff/pending`. Split over 2 cores, 396.4 CPU-minutes would take about 198 minutes, well over the limit.

Each lever below was timed by single runs of `signoff sim` before it was adopted, and the bench printed the same figures within the tolerance given in its commit message.

| Lever | Bench | Before | After |
|---|---|---|---|
| one operating point per mode, shared by the injection runs as nodesets on all 525 nets of matkap_core | stability | 806 s at typ | 259 s at typ |
| bias nodes pulled in power-down, window 2 us to 4 us after en falls, clock started after the run with vddl absent | powerdown | 1,149 s at fast (CI run of f6f54e2) | 699 s at fast |
| wide window of 40 us fitted by least squares, 1 us step limit, three nodes saved | function | 942 s at typ | 779 s at typ |

These were tried and not adopted, each with its failure note: six faster operating points for the ac bench (a 100 ns step, a supply ramp, a 20 us pseudo-transient, the drift check first with a 2.5 us pseudo-transient after it, nodesets on all 981 nets with the extracted multiplier's nets taken from `signoff extract`, and a drift check run by uic from the sweep's own point), a truncation tolerance of 20, breakpoints ahead of rising clock edges only and KLU in the wake benches, and the pulls held on while bias_ok is low in wake_noiref, whose run time turned out to be its clock burst. thd_narrow now takes a 50 ns pseudo-transient step, because 200 ns stopped at fast once the pulls were added. The 56 transistors of the power-down pulls add to every bench. The next lever is the multiplier drawn compact. Its extraction holds 135 transistors and about 2,400 capacitors against 80 transistors in its schematic, and before the pulls an ac run at typical took 88 s extracted and 55 s on the schematic.

The table sums, for each bench of `signoff/matkap.toml`, the time from the start to the end of each of its runs in the CI run of commit e5d8a1f, 8 runs at a time, one ngspice thread each (total 385 minutes), as `tclsh scripts/run_cost.tcl` prints it from the run folders. The last column is the target of each bench. The targets add up to 140 run-minutes and leave about 10 CPU-minutes of the 150 for the planted faults, the multiplier's sign-off, the build and the tests.

| Bench | Runs | Sum of run times | Longest run | Target |
|---|---|---|---|---|
| ac | 123 | 191.5 min | 130 s | 28 min |
| stability | 3 | 44.7 min | 904 s | 10 min |
| function | 3 | 34.5 min | 712 s | 26 min |
| wake_narrow | 3 | 24.4 min | 506 s | 16 min |
| wake_wide | 3 | 16.4 min | 342 s | 11 min |
| wake_noiref | 3 | 15.9 min | 332 s | 9 min |
| settle_narrow | 10 | 14.5 min | 94 s | 9 min |
| settle_wide | 10 | 13.5 min | 86 s | 9 min |
| powerdown | 1 | 9.0 min | 541 s | 6 min |
| model | 3 | 5.1 min | 112 s | 5 min |
| noise | 3 | 4.3 min | 100 s | 3 min |
| thd_narrow | 3 | 4.0 min | 86 s | 2 min |
| thd_wide | 3 | 3.7 min | 81 s | 3 min |
| headroom | 3 | 2.2 min | 47 s | 1.5 min |
| flow | 1 | 0.8 min | 48 s | 1 min |
| supply | 1 | 0.4 min | 25 s | 0.4 min |
| mult_noise | 3 | 0.1 min | 2 s | 0.1 min |
| logic | 1 | 0.0 min | 1 s | 0 min |

## Running it

On a fresh machine with the tools listed under "Using the project", two commands do all the set-up. `bash .ci/run typ` installs what is missing, builds every netlist and the layout, runs every bench at the typical corner and prints the table of results. `bash .ci/run` installs and builds in the same way and runs the tests, as CI does: the measurement tests, then the sign-off of every configuration.

## Model, logic and flow

`model/matkap_model.sv` is a real-number SystemVerilog model of the whole IP for chip simulations, with the sequencer's RTL inside. Each of its two integrators is w0/s with a zero for the multiplier's loss angle, as the Tow-Thomas state equations read, and the hold mode is one fast pole to the filter's DC point. The `model` bench, a command bench (`scripts/model_bench.tcl`), simulates at each corner the multiplier's `mult_ac` circuit extracted (Ceq and its loss angle in each range), the OTA's open loop (gain and unity-gain frequency), the biquad's rppd resistors, the bias block (time to bias_ok) and the whole filter's .ac in each range and in hold. It computes the model's cutoff, Q, gain and lag per range from the blocks, runs the model in Icarus with a stepped sine around each cutoff, reads the -3 dB points from the tones and compares them with the filter's .ac. `doc/datasheet.md` gives the figures.

The `logic` bench (`scripts/logic_bench.tcl`) runs two Icarus simulations. `benches/logic/logic_tb.sv` is a self-checking testbench around the model and its sequencer, with its own reference of the sequence: en raised and dropped at several phases of the clock and in every state, range changed in every state, bias_ok low at enable, dropping in hold and glitching for one cycle, rst_n in every state, az falling one cycle before hold, and ready never before the counted cycles. `benches/logic/reset_tb.sv` resets the Yosys-mapped netlist with X and random inputs and counts unknown outputs. The `flow` bench (`scripts/flow.tcl`) runs the sequencer through the kit's stock OpenROAD flow with the configuration in `flow/`, then times the routed block at the slow and the fast Liberty corner, one corner at a time, with a 5 % derate, and counts routing, DRC and antenna violations.

Four faults are planted as `[[fault]]` entries, each a patch in `tests/cases/` whose first lines say that it is a deliberate test bug: the range level shifter's outputs swapped (caught by ratio), RQ drawn at the length of R (caught by q_wide), hold falling with az in the sequencer (caught by logic_failures), and a layout fault of the multiplier in `signoff/mult.toml`.

`make record` runs a 5 ms telemetry record through the model, with the block figures of the typical corner: a 200 mV current-sense signal with regulator ripple and a 12 kHz load swing, a load step to 600 mV and back, and a change from the 50 kHz range to the 5 kHz range at 2.5 ms. `make plots` draws the datasheet's plots from their benches' runs (see the datasheet).

## Layout of the multiplier

`layout/mult.tcl` draws the multiplier in Magic from the kit's sg13g2 device generators, each device placed at explicit coordinates and wired by Metal1 stubs to Metal2 tracks with Metal3 lines between them (`make layout` writes `build/layout/mult.gds`). The 54 rhigh units and their dummies sit in one row of 57, ordered so that R2, the wide R1 and the narrow R1 share the row's centre as centroid, the narrow R1 in the middle. C and Cf are eight units of one MIM, interleaved as `C Cf Cf C / Cf C C Cf`. The copy followers and their sinks are split into halves in the order N W F F W N about one centre, and the follower amplifier's fold sinks MA5 and MA6 into halves in the order A B B A. Each copy follower's body is tied to its own source, so they sit side by side in separate wells rather than in one. The twelve power-down switches sit at the right ends of the NMOS and PMOS bias rows, with taps of their own. Substrate ties surround the cell, and in each NMOS row every tie runs the row's full height, so that the far end of a 16 um device stays within the 20 um of LU.b. `signoff run signoff/mult.toml` checks its DRC, its LVS against `build/lvs/mult.spice` and ceq_ratio of its extracted netlist over 20 mismatch samples.

![Multiplier layout](doc/mult_layout.png)

The picture is drawn from the GDS by `doc/mult_layout.tcl` (`make picture`).

The specification asks for a script of the project's own that measures LU.b and the wide-line spacing. That script is not written. The sign-off's DRC runs the kit's KLayout deck on the drawn multiplier, but the deck's LU.b flags an N+ area only when no part of it lies within 20 um of a substrate tie. A far part of a long device therefore passes it, and CI does not measure LU.b part by part.

The layout key of the multiplier is set in `signoff/matkap.toml`, so the filter benches simulate the four multipliers as Magic extracts them (capacitance only, about 2,400 parasitic capacitors each), without the schematic's wire-load estimates, and the filter's sign-off also runs DRC and LVS on the drawn multiplier. The stability bench runs a probe variant of the same extraction, which `make probes` writes from the netlist of `signoff extract`. It finds each device to cut by its nets (the gate of MN5 is the one on yn whose drain is on xn) and moves every coupling under 0.5 fF to ground at both of its nets, so each net keeps its total capacitance, because the 1,872 small couplings made each sweep eight times slower. The headroom bench reads VDS and VDSsat of named devices, and the mult_noise bench the memory's transconductance, so both run the multiplier's schematic under the name of its probe variant, which the sign-off does not replace. In single runs of `signoff sim` at typical on this machine, the ac bench took 88 s with the extracted multipliers and 55 s with the schematic.

## Crossings

`make crossings` runs the block benches once at the crossings of the specification's ranges, from `crossings/crossings.toml`, which CI does not run, and writes `build/crossings/results.md`. The figures below come from that target's single runs of `signoff sim` at commit a0b3516, with the multiplier extracted from its layout (the headroom bench runs its schematic, see the layout section) and every other cell from its schematic. All 36 runs reached their end.

| Crossing (MOS, passives, vdd, vddl, temperature) | lshift delay | bias branches | OTA gain, crossover, margin | mult_ac factors, ceq_ratio | ac cutoffs, ratio, Q wide and narrow | wake_wide |
|---|---|---|---|---|---|---|
| ss, wcs, 3.6 V, 1.32 V, 0 C | 2.67 ns | 10.18 uA | 87.8 dB, 12.9 MHz, 61 deg | 2.050, 20.28, 0.1011 | 42.0 kHz, 4.19 kHz, 0.0998, 0.73 and 0.71 | |
| ff, bcs, 3.0 V, 1.08 V, 100 C | 3.34 ns | 10.19 uA | 84.1 dB, 12.1 MHz, 50 deg | 2.060, 20.20, 0.1020 | 60.2 kHz, 5.97 kHz, 0.0992, 0.71 and 0.67 | |
| ff, wcs, 3.0 V, 1.08 V, 0 C | 2.75 ns | 10.14 uA | 87.2 dB, 13.4 MHz, 62 deg | 2.050, 20.29, 0.1011 | 42.0 kHz, 4.19 kHz, 0.0997, 0.73 and 0.71 | |
| ss, bcs, 3.6 V, 1.32 V, 100 C | 3.21 ns | 10.23 uA | 85.3 dB, 11.7 MHz, 50 deg | 2.059, 20.17, 0.1021 | 60.2 kHz, 5.98 kHz, 0.0993, 0.71 and 0.67 | |
| ss, wcs, 3.6 V, 1.08 V, 0 C | 4.70 ns | 10.18 uA | 87.8 dB, 12.9 MHz, 61 deg | 2.050, 20.28, 0.1011 | 42.0 kHz, 4.19 kHz, 0.0998, 0.73 and 0.71 | ready 3.90 us, diff 7.3e-05 mV |
| ff, bcs, 3.0 V, 1.32 V, 100 C | 2.71 ns | 10.19 uA | 84.1 dB, 12.1 MHz, 50 deg | 2.060, 20.20, 0.1020 | 60.2 kHz, 5.97 kHz, 0.0992, 0.71 and 0.67 | ready 3.90 us, diff 7.6e-05 mV |

Every level shifter held its output low with vddl absent, and its static current stayed at 1.5 nA or less. Each of the wakes at the two crossings with the supplies apart raised ready and settled. The table was not run again after the narrow copy's compensation and the follower amplifier's fold sinks changed (design review, M3 to M5), so its mult_ac and ac columns describe the circuit of commit a0b3516. The cutoff ratio under mismatch at the crossing ff, bcs, 3.0 V, 1.08 V, 100 C is a row of the sign-off since, ratio_mismatch_hot_low_supply.

The headroom bench ran at the slow and fast corners with vcm at the ends of its range:

| Corner, vcm | headroom wide | headroom narrow |
|---|---|---|
| slow, 0.9 V | 0.148 V | 0.151 V |
| slow, 1.1 V | 0.270 V | 0.267 V |
| fast, 0.9 V | 0.109 V | 0.114 V |
| fast, 1.1 V | 0.217 V | 0.217 V |

With vcm at 0.9 V the headroom rows are missed: the cascode at S (MA8) and, at slow, the memory's cascode (MC) keep less than 0.2 V. That case stands in `signoff/pending` as headroom_vcm_low (see the failure note on the multiplier headroom at fast).

## Using the project

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice, xschem, Magic, Yosys, Icarus Verilog, OpenROAD and tclsh, with the IHP SG13G2 PDK in `$PDK_ROOT` and OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`). Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists every leaf cell from xschem, writes the probe variants, maps the sequencer to std cells and draws the multiplier, into `build/` |
| `make test` | the known-answer tests of the project's own measurements |
| `make crossings` | the block benches at the crossings of the specification's ranges, outside CI |
| `make picture` | draws `doc/mult_layout.png` from the layout |
| `make plots` | runs the benches behind the datasheet's plots at their corners and draws them into `doc/` (needs ImageMagick) |
| `make record` | the telemetry record through the model, drawn into `doc/record.png` |
| `make flow` | the sequencer's OpenROAD flow by hand, into `build/flow` |
| `make typ` | the main job: runs every bench at the typical corner and prints the table of results; it exits non-zero while a row is missed |
| `make check` | the tests: runs `make test`, then `signoff run` on every configuration in `signoff/` |
| `bash .ci/run` | what CI runs: installs what is missing, then `make check`, then prints `signoff/pending`, its wall time and its CPU time |
| `bash .ci/run typ` | installs what is missing, then `make typ` |

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (ota, mult with rswitch and tgate, lshift, bias) |
| `xschem/gen/` | Tcl drafting scripts that place every leaf schematic from its device table (`tclsh xschem/gen/CELL.tcl`); rerun one after editing its table |
| `spice/` | hand-written levels: integrator, biquad, matkap_core, matkap |
| `rtl/` | the sequencer |
| `model/` | the real-number model and its telemetry record testbench |
| `flow/` | the OpenROAD flow configuration and constraints of the sequencer |
| `layout/` | the Magic script of the multiplier |
| `crossings/` | the configuration of the crossings |
| `tests/` | the measurement tests (`tclsh tests/run.tcl`), with their inputs and the patches of the planted faults in `tests/cases/` |
| `scripts/` | Yosys mapping, Verilog to SPICE, the make targets and the results table |
| `benches/` | ngspice testbenches, one per bench of `signoff/matkap.toml`, the measurement scripts that they source in `benches/fixtures/`, the model bench's decks and testbench in `benches/model/` and the logic testbenches in `benches/logic/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review and the design failures |

The multiplier, rswitch and the hand-written SPICE levels are written by hand. The sequencer netlist `build/seq/matkap_seq.spice` is generated by `scripts/verilog_to_spice.tcl` and is never committed.
