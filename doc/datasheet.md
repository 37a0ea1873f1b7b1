# Matkap datasheet

Matkap is a fully differential second-order low-pass filter for one rail of a server processor's power-telemetry channel, on IHP SG13G2. It sits between a current-sense amplifier and the telemetry ADC. A pin selects a 50 kHz cutoff for power capping or a 5 kHz cutoff for energy reporting, and a 1.2 V sequencer wakes the filter within 5 us of enable, so you can duty-cycle the channel between telemetry windows.

The filter is an active-RC Tow-Thomas biquad. Its two integrating capacitances are floating capacitance multipliers, each a grounded MIM C = 5 pF and a floating MIM Cf = 5 pF with a current copy of ratio R2/R1 between them:

    Ceq = C (1 + R2/R1) = 10 pF (50 kHz range) or 100 pF (5 kHz range)

R2 and R1 are units of one rhigh array, so the 10:1 ratio of the cutoffs rests on resistor matching and the MIM ratio Cf/C, while the absolute cutoff rests on rppd and MIM and is not trimmed.

## Block diagram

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

R = Rin = 316 kOhm and RQ = 237 kOhm (rppd, typical). Each OTA is a two-stage Miller OTA with resistive common-mode feedback, and each integrator holds two multipliers, one from each OTA output to the opposite summing node.

## Pins

| Pin | Direction | Domain | Description |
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
| vdd | supply | | 3.0 V to 3.6 V |
| vddl | supply | | 1.08 V to 1.32 V, the sequencer and the level-shifter inputs |
| vss | supply | | ground |

## Connecting Matkap

Drive inp and inn from a source of 1 kOhm or less per side, with their common mode at vcm. The input resistors are 316 kOhm, so a higher source resistance lowers the DC gain by its ratio to Rin.

vcm drives gates only. Take it from the ADC's reference or a divider with a small capacitor, anywhere from 0.9 V to 1.1 V. At 0.9 V the multiplier's cascode at S keeps less headroom than the specification's 0.2 V (see Limitations), so 1.0 V or above is preferred.

iref must sink 10 uA to vss with an output resistance of 10 MOhm or more. bias_ok, and so ready, stays low while iref is below about 3 uA, so a missing reference leaves the filter in hold rather than releasing it with no bias.

clk is a free-running 10 MHz clock at vddl levels. The sequencer gates it internally, so it can keep running in power-down. rst_n resets the sequencer asynchronously and can be tied high once the supplies are up.

Load each output with the ADC's input of 2 pF per side, as the benches do. A heavier load slows the second OTA and is not covered by the results below.

## Operation

### Wake-up

Raise en with the clock running. After en is synchronized (two cycles), the sequencer raises pd_n, hold and az together. In hold each multiplier shorts its follower to the capacitor node, its return-current memory is connected as a diode and stores the DC error of the return path, and every biquad resistor gets a switched copy of a third of its value in parallel, so the outputs settle to the filter's DC point with a time constant of about 0.4 us. After 30 cycles, and once bias_ok has been high for 20 of them, az falls and the memories hold their gate charge. hold falls one cycle later, and ready rises 5 cycles after that. With a 10 MHz clock ready rises 3.9 us after en. The memories' junction leakage rises steeply with temperature, so near 100 C the stored levels drift while ready is high, and under mismatch the output's DC level moves with them.

```
clk     _|~|_|~|_|~|_|~|_|~|_ ... _|~|_|~|_|~|_|~|_ ... _|~|_|~|_
en      __|~~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~
pd_n    ________|~~~~~~~~~~~~ ... ~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~
hold    ________|~~~~~~~~~~~~ ... ~~~~~~~~~|_______ ... __________
az      ________|~~~~~~~~~~~~ ... ~~~~|____________ ... __________
ready   _____________________ ... _________________ ... __|~~~~~~~
                |<--- 30 cycles --->|<1>|<-- 5 --->|
```

### Range change

Change range at any time. In power-down the new range is taken at the next wake. Outside power-down a change of the synchronized range drops ready and restarts the hold, which also refreshes the memories for the new range, and ready rises again about 3.8 us after the change. The output follows the filter's DC point through the hold, so a live input is not lost, but do not read the output while ready is low.

### Power-down

Lower en. The sequencer returns to power-down on the next cycles, pd_n falls, and the level shifters cut the reference and pull every bias node of the bias block, the OTAs and the multipliers to its rail. The outputs are then no longer driven. The supply current is at its power-down level 2 us after en falls, where it is measured.

## Performance

The table gives every row of the specification and of the project at the sign-off's typical, slow and fast corners, which span 3.0 V to 3.6 V and 0 C to 100 C. The rows that are missed are listed again under Limitations. The table was printed by `tclsh scripts/results_table.tcl` from the sign-off's `values.csv` of the CI run of commit e5d8a1f (`.ci/run` on a clean clone with an empty HOME, 2026-12-26). In every bench the four multipliers are simulated as Magic extracts them from the drawn layout, and every other cell from its schematic with estimated wire loads, except in the headroom and mult_noise benches, which name the multiplier's devices and run its schematic. The stability bench cuts its loops in the extraction, with the couplings under 0.5 fF moved to ground. The logic and flow benches run once, and their figures are listed under typ. A typical-corner cell with a range gives the least and greatest of its mismatch samples.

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

### Frequency response

![Magnitude response of both ranges at the three corners](response.png)

Both ranges at the typical, slow and fast corners, from the whole filter's .ac in the `model` bench (extracted multiplier, other cells schematic), single runs of `signoff sim` by `make plots` on commit d4904f5. The cutoff moves about -16 % and +20 % at the slow and fast corners, the untrimmed spread of rppd and MIM, while the ratio of the two cutoffs is 0.0991 to 0.0993 at the three corners, 0.0984 to 0.1003 over 60 mismatch samples at typical and 0.0980 to 0.0998 over 60 samples at ff, bcs, 3.0 V, 100 C (CI run of commit e5d8a1f, multiplier extracted). In the 5 kHz range the response rises again above about 300 kHz, to a peak of -35.9 dB at 1.59 MHz at typical (-39.0 dB at 1.66 MHz at slow, -29.5 dB at 1.2 MHz at fast), where the multiplier's copy loop runs out of gain and Ceq falls. Band-limit the input, or let the ADC's own anti-alias filter take that band, if signals near 1 MHz can reach the input.

### Wake-up

![Wake-up of both outputs with ready](wake.png)

Both outputs of the 50 kHz and the 5 kHz range with zero input, and ready, from the wake_wide and wake_narrow benches at typical (extracted multiplier, other cells schematic, the mapped sequencer at vddl), single runs of `signoff sim` by `make plots` on commit d4904f5. The supplies ramp up at 0 us and en rises at 0.3 us. The outputs rise to vcm when pd_n rises, settle in hold, and ready rises at 4.2 us, 3.9 us after en. The four output traces lie on top of each other, because with zero input the outputs of both ranges sit at vcm.

### Distortion

![Output spectrum at one fifth of each cutoff](thd.png)

The output spectrum for a 1.0 Vpp differential sine at 10 kHz in the 50 kHz range and at 1 kHz in the 5 kHz range, from the thd_wide and thd_narrow benches at typical (extracted multiplier, other cells schematic), single runs of `signoff sim` by `make plots` on commit d4904f5. Each bin is the projection of the differential output on a multiple of half the tone over the THD window of two periods, so the bins between the harmonics show the floor of that projection (about -100 dBc in the 5 kHz range).

### Noise

The integrated output noise up to 100 kHz in the 50 kHz range, estimated from .noise with the multipliers extracted, is 917 uV at typ, 952 uV at slow, 916 uV at fast in the CI run of commit e5d8a1f, against the specification's stretch figure of 250 uV, which gates nothing. The five largest contributors at typical are bias mirrors of the multipliers of the second integrator and of the first, from which the noise reaches the summing nodes through the copy and return paths. The noise bench prints them by their extracted names, and the table gives the schematic names, labelled by reading each extracted device's nets and size (MB1 sets vbp and MB12 sets vbpd, both 1.2/4 um NMOS).

| Rank | Multiplier | Device | Output noise |
|---|---|---|---|
| 1 | xbq.xi2.xmp | MB1 | 271.4 uV |
| 2 | xbq.xi2.xmn | MB1 | 271.4 uV |
| 3 | xbq.xi2.xmp | MB12 | 259.9 uV |
| 4 | xbq.xi2.xmn | MB12 | 259.9 uV |
| 5 | xbq.xi1.xmn | MB1 | 197.1 uV |

The return-current memory's sampled noise current is estimated by the mult_noise bench from .noise of the memory gate in hold times the memory's transconductance: 4.03 nA at typ, 2.90 nA at slow, 7.14 nA at fast, against the 0.5 nA of the plan's memory error budget (a stretch row).

### Power-down current

The powered-down current at the fast corner (ff, 3.6 V, 100 C) with the 10 MHz clock running is 1.33 uA against the specification's 2 uA, in the CI run of commit e5d8a1f: 1.30 uA from vddl (the sequencer's leakage and its clock gate) and 0.026 uA from vdd. It is averaged over 20 whole clock cycles 2 us to 4 us after en falls, once every bias node is at its rail. With vddl absent the filter draws 0.027 uA. The active current is 0.731 mA at 3.3 V, typical.

### Crossings of the operating ranges

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges, outside CI. The figures come from that target's single runs of `signoff sim` at commit a0b3516, with the multiplier extracted (the headroom bench runs its schematic) and every other cell from its schematic. All 36 runs reached their end.

| Crossing (MOS, passives, vdd, vddl, temperature) | lshift delay | bias branches | OTA gain, crossover, margin | mult_ac factors, ceq_ratio | ac cutoffs, ratio, Q wide and narrow | wake_wide |
|---|---|---|---|---|---|---|
| ss, wcs, 3.6 V, 1.32 V, 0 C | 2.67 ns | 10.18 uA | 87.8 dB, 12.9 MHz, 61 deg | 2.050, 20.28, 0.1011 | 42.0 kHz, 4.19 kHz, 0.0998, 0.73 and 0.71 | |
| ff, bcs, 3.0 V, 1.08 V, 100 C | 3.34 ns | 10.19 uA | 84.1 dB, 12.1 MHz, 50 deg | 2.060, 20.20, 0.1020 | 60.2 kHz, 5.97 kHz, 0.0992, 0.71 and 0.67 | |
| ff, wcs, 3.0 V, 1.08 V, 0 C | 2.75 ns | 10.14 uA | 87.2 dB, 13.4 MHz, 62 deg | 2.050, 20.29, 0.1011 | 42.0 kHz, 4.19 kHz, 0.0997, 0.73 and 0.71 | |
| ss, bcs, 3.6 V, 1.32 V, 100 C | 3.21 ns | 10.23 uA | 85.3 dB, 11.7 MHz, 50 deg | 2.059, 20.17, 0.1021 | 60.2 kHz, 5.98 kHz, 0.0993, 0.71 and 0.67 | |
| ss, wcs, 3.6 V, 1.08 V, 0 C | 4.70 ns | 10.18 uA | 87.8 dB, 12.9 MHz, 61 deg | 2.050, 20.28, 0.1011 | 42.0 kHz, 4.19 kHz, 0.0998, 0.73 and 0.71 | ready 3.90 us, diff 7.3e-05 mV |
| ff, bcs, 3.0 V, 1.32 V, 100 C | 2.71 ns | 10.19 uA | 84.1 dB, 12.1 MHz, 50 deg | 2.060, 20.20, 0.1020 | 60.2 kHz, 5.97 kHz, 0.0992, 0.71 and 0.67 | ready 3.90 us, diff 7.6e-05 mV |

Every level shifter held its output low with vddl absent, and its static current stayed at 1.5 nA or less. Each of the wakes at the two crossings with the supplies apart raised ready and settled. The table was not run again after the narrow copy's compensation and the follower amplifier's fold sinks changed, so its mult_ac and ac columns describe the circuit of commit a0b3516. The cutoff ratio under mismatch at ff, bcs, 3.0 V, 1.08 V, 100 C is the sign-off row ratio_mismatch_hot_low_supply (Performance).

The headroom bench ran at the slow and fast corners with vcm at the ends of its range:

| Corner, vcm | headroom wide | headroom narrow |
|---|---|---|
| slow, 0.9 V | 0.148 V | 0.151 V |
| slow, 1.1 V | 0.270 V | 0.267 V |
| fast, 0.9 V | 0.109 V | 0.114 V |
| fast, 1.1 V | 0.217 V | 0.217 V |

With vcm at 0.9 V the headroom rows are missed: the cascode at S (MA8) and, at slow, the memory's cascode (MC) keep less than 0.2 V. That case stands in `signoff/pending` as headroom_vcm_low (see the failure note on the multiplier headroom at fast).

## Real-number model

`model/matkap_model.sv` is a real-number SystemVerilog model of the whole IP for chip simulations, with the IP's pins (real inputs and outputs for the analog ones) and the sequencer's RTL inside. Each integrator is w0/s with a zero that stands for the multiplier's loss angle, and the hold mode is a fast pole that takes the output to the filter's DC point. Its parameters come from block simulations at the corner you simulate: the multiplier's Ceq and loss angle from its `mult_ac` circuit, extracted, the OTA's gain and unity-gain frequency, the rppd values and the filter's hold-mode pole. The `model` bench of `signoff/matkap.toml` computes them, runs the model with a stepped sine around each cutoff, and compares its -3 dB points with the whole filter's .ac at the same corner. Each run leaves the parameters in `parameters.svh` of its run folder, as defparam lines that a testbench can include beside its instance `dut` of the model (`model/record_tb.sv` shows how).

The figures of the `model` bench in the CI run of commit e5d8a1f (model against the filter with the multiplier extracted):

| Corner | Range | Model cutoff | Transistor cutoff | Error | Model f0 | Model Q | Lag | Wake |
|---|---|---|---|---|---|---|---|---|
| typ | 50 kHz | 50223 Hz | 50386 Hz | 0.32 % | 48578 Hz | 0.754 | 0.0650 us | 3.85 us |
| typ | 5 kHz | 4993 Hz | 4998 Hz | 0.12 % | 4953 Hz | 0.751 | 1.16 us | 3.84 us |
| slow | 50 kHz | 41993 Hz | 42098 Hz | 0.25 % | 40461 Hz | 0.754 | 0.0648 us | 3.85 us |
| slow | 5 kHz | 4179 Hz | 4182 Hz | 0.08 % | 4114 Hz | 0.751 | 1.16 us | 3.86 us |
| fast | 50 kHz | 60268 Hz | 60543 Hz | 0.46 % | 58835 Hz | 0.755 | 0.0752 us | 3.85 us |
| fast | 5 kHz | 5985 Hz | 6000 Hz | 0.25 % | 6077 Hz | 0.751 | 1.40 us | 3.87 us |

f0 and Q are those of the model's pole pair before the integrators' zeros. The zeros stand for the multiplier's loss angle (1.39 degrees at 50 kHz and 2.10 degrees at 5 kHz at typical, from mult_ac), which damps the response near the cutoff, so the Q seen at the output falls from the pole pair's 0.75 to about the 0.72 that the ac bench reads. The wake time is the model's, from en to ready, and the hold-mode pole (TAU_HOLD) is read from the filter's .ac in hold: 0.375 us at typ, 0.452 us at slow, 0.308 us at fast.

![Telemetry record through the model](record.png)

The record above is `make record`: 5 ms of a rail's current-sense signal through the model with the block figures of the typical corner (a 200 mV load with 20 mV of 500 kHz regulator ripple and a 40 mV swing at 12 kHz, a step to 600 mV at 1 ms and back at 3.5 ms), with the range changed from 50 kHz to 5 kHz at 2.5 ms. The 50 kHz range passes the 12 kHz swing, as power capping needs, and the 5 kHz range averages it away for energy reporting. Around the range change ready is low for about 3.8 us while the sequencer repeats the hold. Such records are too long for the transistor benches, so they are made with the model only.

## Layout

![Multiplier layout](mult_layout.png)

The multiplier is drawn by `layout/mult.tcl` from the kit's Magic device generators. Its 54 rhigh units and their dummies sit in one common-centroid row, the MIM units of C and Cf are interleaved on one centroid, and the copy followers and their sinks are split about one centre. The benches simulate all four multipliers as Magic extracts them (capacitance only). The OTAs, the bias block, the level shifters, the switches and the sequencer are not drawn and are simulated from their schematics with estimated wire loads.

## Limitations

These rows are missed and stand in `signoff/pending` with their reasons and best figures:

| Row | Limit | Figure | Cause |
|---|---|---|---|
| wake_wide_diff_mismatch | 2 mV | 0.349 mV to 3.88 mV over 10 samples | the return-current memory starts cold at each wake and has not settled when az falls |
| wake_narrow_diff_mismatch | 2 mV | 2.86 mV to 21.8 mV over 10 samples | the same, with the narrow range's larger copy gain |
| headroom at vcm of 0.9 V | 0.2 V | 0.109 V at fast, 0.148 V at slow | the trough of S is too low for the cascode at S and its fold sink together |
| noise (stretch) | 250 uV | 917 uV at typ, 952 uV at slow, 916 uV at fast | flicker noise of the multipliers' bias mirrors |
| memory_noise (stretch) | 0.5 nA | 4.03 nA at typ, 2.90 nA at slow, 7.14 nA at fast | the memory's sampled thermal noise, an estimate from .noise |

The two mismatch rows of the wake had three recorded attempts each (the first cut, the drawn multiplier and a fold that follows the tail). Their figures are from the CI run of commit e5d8a1f. The fix that the failure note on the wake under mismatch proposes, a preset of the memory once the bias is up and a faster memory loop, changes the wake-up sequence and is not built.

The 5 kHz range's stop band rises to -35.9 dB at 1.59 MHz at typical and -29.5 dB at 1.2 MHz at fast (see Frequency response). No row of the specification bounds the stop band beyond ten times the cutoff, where function_stop holds.
