Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked through a concrete
case. The table gives the fix that the design carries and the bench or run that
covers it. A second set of cases from a later reading of the plan follows, and
a table records the changes that the multiplier needed once it was
simulated. The first cut was then reviewed as built (F1 to F12), the revision
that answered it was reviewed before design (RA to RE), and the work orders for
the corners and the layout were read for faults between them (W1 to W5). The
second revision as built was reviewed in turn (G1 to G11), then the third
revision before design (T1 to T5) and its work orders (O1 to O9). Rows whose
fix comes in later work say so. Every
figure here was measured on a run named beside it, or in the README's results
table.

.. list-table:: Findings on the first plan
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A plain PMOS flipped voltage follower needs its input at
       VDD - abs(VGS1) - abs(VGS2) + 0.3 V or more, so with s and a near
       1.0 V its input device sits in triode at 3.0 V and at 3.6 V.
     - serious
     - The input device's drain is folded into a grounded NMOS cascode
       (MF3, MW3, MN3 in the multiplier).
     - Rows headroom_wide and headroom_narrow of the project's own: the
       ``headroom`` bench prints the worst VDS - VDSsat of the multiplier's
       saturated devices over the whole run, from rest to the peaks of a
       1.0 Vpp tone at f0/5, on the multiplier's schematic (the extracted
       netlist renumbers its devices).
   * - DR2
     - A multiplier that returns sC V(p) into n whatever V(n) does gives the
       OTA a feedback factor of 40 to 400 and negative phase margin.
     - serious
     - The follower amplifier is a differential difference amplifier that
       forces V(a) - V(n') = V(p) - V(n), where n' is the other summing node
       of the same OTA (M2 below).
     - ``stability`` bench (ota_dm_pm, and mult_n_pm_deg for the loop through
       the multipliers at n). The loops inside the multiplier are measured
       by the same bench as mult_pm (F6, F7 below).
   * - DR3
     - Summing-node conductance over the OTA bandwidth adds a fixed
       capacitance to each Ceq and moved the ratio by 2.3 % with a 2 MHz OTA.
     - serious
     - The OTA's unity-gain crossover with its real load is printed by the
       stability bench at every corner (13.0 MHz to 13.8 MHz by double
       injection at the OTA inputs, in single runs at typ, slow and fast).
       The follower amplifier bandwidth is scaled with the range so that
       both ranges see the same phase error (see M1 below).
     - ``ac`` bench, ratio row at every corner; ``stability`` prints each
       loop's crossover.
   * - DR4
     - Shorting p to n in hold left the filter at the OTA offsets, and the
       copy offset then settled with the 45 us time constant.
     - serious
     - Hold shorts s to a in each multiplier and leaves the filter at its own
       DC point. The plain capacitor Cf (M1) keeps both OTAs integrating in
       hold, so the hold capacitor Ch of the plan is not fitted.
     - ``wake_wide`` and ``wake_narrow``, and their rows of 10 mismatch
       samples. Both mismatch rows are missed and listed in
       ``signoff/pending``: the copy offsets move the DC output after ready.
   * - DR5
     - Twelve flops clocked at 10 MHz draw 2.3 uA from vddl at the fast
       corner in power-down.
     - serious
     - A clock gate stops the clock to all but the en synchronizer.
     - ``powerdown`` bench with the mapped sequencer and the clock running.
   * - DR6
     - A free-running 10 MHz clock makes the function bench cost more than
       the whole CI budget.
     - serious
     - Benches with logic use burst clocks; the powerdown bench alone keeps
       its clock running (case 5 below).
     - CPU time of each transient bench, recorded in the README.
   * - DR7
     - rppd rises with temperature, so the cutoff falls 1.4 % at 100 C.
     - moderate
     - No design change.
     - cutoff rows at every corner.
   * - DR8
     - With vddl absent a cross-coupled level shifter has no defined state,
       and a high pd_n would draw 0.6 mA.
     - moderate
     - The level shifter pulls its output low while vddl is missing.
     - ``powerdown`` bench case with vddl at 0 V.
   * - DR9
     - A range change with a live input released ready with the output far
       from settled.
     - moderate
     - Hold tracks the input during a range change.
     - ``function`` bench prints range_change_error_mv.
   * - DR10
     - With iref absent ready still rose by count.
     - moderate
     - bias_ok comes from a copy of iref, and hold ends only after it has
       been high for 20 cycles.
     - ``wake_noiref`` bench and its row of the project's own.
   * - DR11
     - The returned-current phase figure of the plan was not reachable.
     - moderate
     - Replaced by loop phase margins.
     - ``stability`` bench.

.. list-table:: Cases from the second reading
   :header-rows: 1
   :widths: 6 40 34 20

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - 1
     - The loop from n through the multiplier back into n crosses unity far
       above the follower bandwidth in the narrow range and oscillates.
     - Held. Seen at 3 MHz in a block run at typical. Fixed by M1.
     - ``function`` and ``ac`` benches; mult_pm in the ``stability`` bench.
   * - 2
     - Input pairs (p, n) and (a, vcm) see the full signal and saturate.
     - Held for the plan. The pairs are (p, a) and (n', n), so each sees the
       loop error or the OTA's own input error.
     - ``thd_wide`` and ``thd_narrow``.
   * - 3
     - A range change during hold or settle gives ready with an unsettled
       filter.
     - Held. Every change of the synchronized range outside power-down
       restarts the hold.
     - The ``logic`` bench's range changes in power-down, hold, settle and
       ready.
   * - 4
     - The wake rows can pass with a large settling error in the narrow range.
     - Held. The wake benches run 300 us past ready in the narrow range and
       report the largest deviation from the final value from ready onward.
     - ``wake_narrow``.
   * - 5
     - A powerdown bench with a stopped clock misses the clock-gate current.
     - Held. The powerdown bench wakes the filter, lowers en with the clock
       running and averages over whole cycles.
     - ``powerdown``.

.. list-table:: Changes after simulation
   :header-rows: 1
   :widths: 6 40 34 20

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - M1
     - Above the follower bandwidth the multiplier looks like a conductance
       k gm with the lag of the s node and the copy followers. The loop from n
       back into n oscillated at 3 MHz in the narrow range with 1 pF across
       the element, in a block run with the transistor multiplier.
     - A plain MIM Cf of 2.5 pF is placed across each multiplier, so
       Ceq = Cf + C R2/Rc with C = 7.5 pF, Rc = R2 (wide) and R2/13 (narrow).
       The ratio stays 10 by the resistor ratio and the MIM ratio Cf/C. The
       follower amplifier runs at about an eighth of its wide current in the
       narrow range.
     - ``ac`` and ``function`` benches.
   * - M2
     - Under mismatch a DC current of a few hundred nA flows into each summing
       node and lifts both nodes up to 50 mV off vcm. The (vcm, n) pair of the
       follower amplifier runs at 0.4 uA in the narrow range and was steered
       to its limit, so 9 of 20 mismatch samples lost the narrow range (ratio
       up to 0.563).
     - The reference gate of each follower amplifier is tied to the other
       summing node of the same OTA, so a common-mode shift cancels. The
       stability bench breaks the four sense gates of the second integrator
       differentially, because the two summing nodes are now cross-coupled.
     - ``ac`` bench, ratio_mismatch row (20 samples).
   * - M3
     - Drawn, the narrow copy loop sits near the s-side one, and the loop
       through the summing nodes peaks at +8.8 dB, ringing at 1.6 MHz.
     - The narrow copy's bandwidth is set well below the s-side copy's, with
       CY3 and CY1 as in M4.
     - ``stability`` on the drawn extraction, mult_pm.
   * - M4
     - With CY3 of 0.80 pF the narrow copy lags at 5 kHz: cutoff ratio
       0.096995 under mismatch at ff, 3.0 V, 100 C.
     - CY1 falls to 54 fF, CY3 to 0.41 pF.
     - ratio_mismatch_hot_low_supply, ``stability``.
   * - M5
     - At 5 kHz the fold sinks MA5, MA6 carry 7 times the pairs' current;
       their mismatch steered one follower 0.1 V off balance, ratio 0.0967.
     - MA5, MA6 of 32 by 4 um, split A B B A.
     - ratio_mismatch_60, ratio_mismatch_hot_low_supply_60.

.. list-table:: Review of the first cut
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The element was Cf + C R2/Rc with C = 7.5 pF and Cf = 2.5 pF, a
       factor of 1.33 and 13.3 of C against 2 and 20.
     - serious
     - Cf = C = 5 pF from one MIM unit of 1.25 pF, R2 and the wide R1 of 19
       rhigh units, the narrow R1 of 16 units as 4 by 4.
     - ``mult_ac`` prints factor_wide, factor_narrow and ceq_ratio.
   * - F2
     - The return mirror's bias cancellation left about 100 nA in each
       summing node, and the DC output spread from -119 mV to +168 mV under
       mismatch.
     - serious
     - A return-current memory (MS fixed and degenerated, MM small and
       cascoded on 2.5 pF) stores the error in hold; az opens its switch one
       clock cycle before hold falls. offset_wide is met; offset_narrow is
       missed in one of 10 samples, because the memory starts cold at each
       wake and has not settled when az falls (failure note on the wake
       under mismatch with the return-current memory). It stays pending
       after three attempts.
     - Rows offset_wide and offset_narrow from the clock-free wake benches.
   * - F3
     - 2 of 10 wide-range wake samples stopped with "timestep too small".
     - serious
     - Gear integration in the mismatch wake benches.
     - Every sample of every row runs to its end.
   * - F4
     - Powered-down current read 3.55 uA at fast.
     - serious
     - Clock gate enabled from en, one counter; the bench read after the
       shutdown tail. The tail was later removed at its cause (G3), and the
       bench reads 2 us to 4 us after en falls.
     - powerdown_current at fast.
   * - F5
     - MA8 and its fold sink shared the trough of s, headroom -0.09 V at
       fast.
     - serious
     - Fold sinks from a low-density diode, tail part mirrored separately,
       cascode biases from high-density diodes over rhigh. Once the headroom
       was read over the whole run, 0.193 V at fast (MA8 and MN4) was mended
       by a lower vbca, narrower shunts and a lower vpc (failure note on the
       multiplier headroom at fast). At vcm of 0.9 V the row is still missed
       and listed as pending.
     - headroom_wide and headroom_narrow at every corner; the headroom bench
       at vcm of 0.9 V and 1.1 V at slow and fast by ``make crossings``.
   * - F6, F7
     - ota_cm_pm and the multiplier's inner loops were not measured, and the
       stability bench held its own biquad.
     - serious
     - Probe variants of the cells' schematic netlists, written by
       ``scripts/probe.tcl``; the bench includes the levels in ``spice/``.
     - ota_cm_pm and mult_pm at every corner.
   * - F8
     - Operating points were reached by ngspice's fallback.
     - moderate
     - optran with the memory in its preset state; each such bench prints
       how far its slowest node moved at the end of the settling run.
     - The operating-point benches.
   * - F9
     - Output noise of 855 uV, mostly flicker noise of the copy path's bias
       devices.
     - moderate
     - Every bias source of the copy and return paths is degenerated by
       rhigh.
     - ``noise`` prints its five largest contributors, ``mult_noise`` the
       memory's sampled noise (an estimate from .noise).
   * - F10
     - 67 mV at ready after a range change with live tones.
     - moderate
     - Hold moves the S-side follower's gate to a (RA), and the resistor
       copies speed up hold (RB).
     - ``function`` prints range_change_error_mv and the output 300 us after
       the change.
   * - F11
     - The table claimed 14.5 MHz for the OTA.
     - moderate
     - DR3 now quotes the crossover that the stability bench measures.
     - This document.
   * - F12
     - CI took 1670 s of its 1800 s.
     - moderate
     - The mismatch wake rows use clock-free wakes; the powerdown bench runs
       only as long as its tail needs.
     - ``.ci/run`` prints its wall and CPU time.

.. list-table:: Review of the second revision
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RA
     - In hold the S-to-A switch carries C's current, so the narrow copy
       stores part of a live tone.
     - serious
     - In hold the S-side follower's gate moves from s to a by a gate-only
       switch (XGS1, XGS2), so the stored current is the offset alone.
     - range_change_error_mv and the offset 300 us after a range change.
   * - RB
     - With Cf = 5 pF the hold-mode decay time is 2.4 us.
     - serious
     - Every biquad resistor gets a switched rppd copy of a third of its value
       in hold. The wake rows under mismatch are still missed after three
       attempts, by the memory's settling (see F2), and stay pending.
     - wake_wide_diff_mismatch, wake_narrow_diff_mismatch; the hold
       configuration of the stability bench.
   * - RC
     - A sampled memory has no DC solution, and gmin left 6 uA in the
       summing nodes.
     - serious
     - Benches that start from an operating point use the preset state (az
       high, hold low), where the memory gate sits at the replica vmn.
     - Each operating-point bench states its memory state.
   * - RD
     - A one-unit narrow R1 gives a 2 % sigma ratio per multiplier.
     - serious
     - The narrow R1 is 16 units at the centre of the array.
     - ratio_mismatch, and ceq_ratio of the drawn multiplier.
   * - RE
     - The memory samples its own and its sources' noise.
     - serious
     - The fixed degenerated sink carries the bias; the memory is a 7 uS
       device on 2.5 pF.
     - ``mult_noise`` prints the estimate (4.0 nA rms at typical in the
       narrow range, above the plan's 0.5 nA; most of it is the copy
       followers' noise over R1 above 100 kHz).

.. list-table:: Review of the work orders
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The specification asks for a script of the project's own that
       measures LU.b and the wide-line spacing.
     - serious
     - None for the script. The kit's deck, which the sign-off's DRC runs,
       flags an N+ area under LU.b only when no part of it lies within 20 um
       of a tie, so it does not cover every part. The ties of each NMOS row
       run the row's full height, which keeps the far ends of the 16 um
       devices within 20 um. The README states the deviation.
     - drc of ``signoff/mult.toml`` for the kit's deck. LU.b part by part
       is not checked in CI.
   * - W2
     - A circuit fault in the drawn multiplier no longer reaches the
       extracted netlist that the benches simulate.
     - serious
     - The circuit faults sit in cells that stay schematic, and the faults are
       rerun after the layout key is set.
     - The faults check of the CI run.
   * - W3
     - The crossings moved vddl with vdd and never tried 1.08 V with 3.6 V.
     - serious
     - Two crossings with the supplies apart, each with the level-shifter
       bench and one wake of the whole filter.
     - ``make crossings``, recorded in the README.
   * - W4
     - Clocked bursts dominate CI time.
     - serious
     - Clock-free wakes for the mismatch rows; the locked wake rows keep the
       mapped sequencer. With the multiplier extracted the CI run of commit
       8832855 still took 2129 s and 266.1 CPU-minutes, against 30 minutes
       and about 150, and stands in ``signoff/pending`` as ci_time (failure
       note on the CI time with the extracted multiplier).
     - ``.ci/run`` prints wall and CPU time.
   * - W5
     - The measurement tests left out every worst-picker, and a loop with no
       unity crossing read as 180 degrees.
     - serious
     - A phase-margin reader that finds no crossing prints the loop's largest
       gain beside its margin.
     - The stability bench, and ``tests/test_least.tcl`` and
       ``tests/test_loopgain.tcl`` with unequal margins in both orders.

.. list-table:: Review of the second revision as built
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - Narrow range, worst mismatch sample at typical: when hold falls s dips
       by about 80 mV, the copy followers' nodes ring at about 2 MHz for
       1.5 us, the summing nodes' common mode moves 60 mV to 110 mV off vcm,
       and the output is 15.6 mV from settled at ready.
     - serious
     - Comes in later work: a release in steps that keeps s still while r is
       joined to n, damping of the path that rings, and a memory preset near
       its working point (Matkap architecture, "Wake-up under mismatch").
       Until then the three rows stay in ``signoff/pending``.
     - wake_wide_diff_mismatch, wake_narrow_diff_mismatch, offset_wide and
       offset_narrow over 10 samples, with the release charge and the summing
       nodes' common mode printed by the settle benches.
   * - G2
     - CI cost 277 CPU-minutes (a run on this machine) to 313 (a loaded
       run), so a machine with 2 cores would need about 140 minutes, over
       CI's 120.
     - serious
     - The stability bench solves each mode's point once and shares it (see
       O4); the powerdown bench reads 2 us to 4 us after en falls and starts
       its clock after the run with vddl absent; the function bench fits a
       shorter wide window by least squares under a 1 us step limit. No exact
       and faster operating point was found for the ac bench (six ways,
       failure notes on the faster operating point of the ac bench and on
       Newton from the narrow range's shared point), and no
       saving that keeps the figures for the wake, settle and thd benches.
       The CI run of commit e5d8a1f took 3167 s and
       396.4 CPU-minutes, with the stability bench on the drawn
       extraction and 100 more ac runs (1854 s and 222.5 in the run of
       698087c), so the ceiling of 200 is still missed and ci_time stays
       pending. The compact
       layout of the multiplier is the next lever.
     - ``.ci/run`` prints its wall and CPU time; the README's cost table.
   * - G3
     - The bias nodes of the OTAs and the multipliers float in power-down
       and discharge as 1/t, so the powerdown bench read 0.62 uA of tail from
       vdd 9.5 us after en fell, and its run was CI's longest.
     - serious
     - Every bias node of the OTA (ib, cmfb and cmr to vss, pb to vdd) and of
       the multiplier (ib, vbn2, vbca, vbnd, vbcf, vbcm, vmn and dref to vss,
       vbp, vpc, vbpd and dp to vdd) is pulled to its rail in power-down by a
       0.5 um by 0.5 um switch from the pd level shifter, and the
       multiplier's layout draws them. The memory gate gets none (T1). The
       bench reads 2 us to 4 us after en falls. At fast it reads 1.33 uA, 0.026 uA of it from
       vdd (CI run of commit e5d8a1f).
     - powerdown_current at fast, with its vdd and vddl parts.
   * - G4
     - In the narrow range the response rises again to -25.9 dB at 1.59 MHz
       at typical (-24.1 dB at fast), and no row bounds it.
     - moderate
     - Comes in later work: rows of the project's own on the largest gain
       from 10 f0 to 10 MHz, with the ringing path of G1 as the first
       suspect.
     - stopband_wide and stopband_narrow from the ac bench.
   * - G5
     - The memory's loop in hold has a high-impedance node at r and its gate
       capacitance behind two switches, and no bench measures its margin.
     - moderate
     - Comes in later work: the stability bench breaks it in its hold pass.
     - mult_pm.
   * - G6
     - At vcm of 0.9 V the cascode at s keeps 0.109 V (fast) and 0.148 V
       (slow) of the 0.2 V of headroom, with no design attempt recorded.
     - moderate
     - Comes in later work, with rows of the project's own at vcm of 0.9 V
       and 1.1 V (see O5). Listed as headroom_vcm_low in ``signoff/pending``.
     - The headroom bench at vcm of 0.9 V and 1.1 V at every corner.
   * - G7
     - Output noise is 916 uV at typical against the stretch figure of
       250 uV. The largest contributors are the undegenerated bias devices
       MB1 and MB12 of each multiplier.
     - moderate
     - Comes in later work: degenerate and enlarge MB0, MB1 and MB12 (O3
       replaces the bias-line low-pass of the finding).
     - ``noise`` with its five largest contributors.
   * - G8
     - The README calls the multiplier's schematic hand-written, while a
       script drafts it from a hand-written device table.
     - minor
     - Comes in later work: the README says which schematics are drafted by
       a script and which files are written by hand.
     - Reading.
   * - G9
     - The drawn multiplier is 78,648 um² with 2.8 pF of wiring, larger than
       the plain 100 pF MIM of 66,667 um² that it replaces.
     - serious
     - Comes in later work: a compact layout with devices under the MIM
       where the kit allows, and a row of the project's own at 20,000 um².
     - mult_area in ``signoff/mult.toml``.
   * - G10
     - ceq_ratio of the drawn multiplier reaches 0.1027 under 20 samples
       against 0.103, because its factors are 2.05 and 20.2.
     - moderate
     - Comes in later work, after O1. Until then a redraw that takes
       ceq_ratio out of the lock trims Cf at once.
     - ceq_ratio in ``signoff/mult.toml``.
   * - G11
     - Under mismatch the differential output from vdd reaches -18.8 dB in
       the narrow range near 1 MHz (review run, four samples, typical).
     - serious
     - Comes in later work: the path is found and repaired, and a row of the
       project's own bounds it at -40 dB.
     - supply_rejection over 10 samples at typical.

.. list-table:: Review of the third revision
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The memory works at about 1.0 uA, while vmn is a replica of 1.5 uA,
       so a preset at vmn lands about 0.5 uA off and then slews for about
       1.3 us, which a 4.5 us ready cannot afford.
     - serious
     - Comes in later work: vmn from a replica of the return path, a strong
       preset switched on only while it acts, and a hold loop of about
       10 uS. The memory gate gets no power-down pull, because each wake
       stores it anew and a pull would only add junction leakage to it.
     - wake_*_diff_mismatch and offset_* over 10 samples.
   * - T2
     - In a stepped release that frees s while r is cut from n, r reaches a
       rail in about 10 ns and dumps 50 fC to 115 fC into n at the join.
     - serious
     - Comes in later work: r is joined to n while the S-side copy still
       senses a, so r never floats.
     - The release charge printed by the settle benches.
   * - T3
     - One clock cycle between release steps is shorter than s takes to
       settle.
     - moderate
     - Comes in later work: the steps are spaced by the charge that each may
       pass (about 50 fC).
     - As T2.
   * - T4
     - The cost levers of the plan reach about 190 CPU-minutes at best, and
       later work adds cost.
     - serious
     - Each change was timed with one run before it was adopted, and the
       README keeps a target for each bench beside its measured cost. The
       targets add up to 150 CPU-minutes. The CI run of commit e5d8a1f took
       396.4 CPU-minutes, above the ceiling, and ci_time stays pending.
     - ``.ci/run``'s CPU time; the README's cost table.
   * - T5
     - The ac, stability, noise and headroom benches start from the preset
       state, in which the summing nodes sit up to 104 mV off vcm (narrow,
       s2, typical).
     - moderate
     - Comes in later work: the replica of T1 fixes the state, and these
       benches print the summing nodes' common mode.
     - The operating-point benches.

.. list-table:: Review of the work orders of the third revision
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - Centring ceq_ratio at 0.100 takes the worst of ratio_mismatch's 20
       samples to about 0.0966, because the filter's ratio sits about 1.9 %
       below the multiplier's (Q of 0.721 and 0.696 in the two ranges).
     - serious
     - Comes in later work: the Q difference between the ranges is removed
       at its cause first, then the filter's ratio is centred within 1 % of
       0.100 at every corner.
     - ratio, ratio_mismatch, q_wide, q_narrow and ceq_ratio.
   * - O2
     - The noise bench runs with az high, so the memory gate is joined to vmn,
       a state that the filter never runs in after a wake.
     - serious
     - Comes in later work: .noise in the state of operation, with the gate
       held by a DC path that is silent in band.
     - ``noise`` with its five largest contributors.
   * - O3
     - A bias-line low-pass fights the power-down pulls and cannot reach the
       stretch figure, because flicker noise integrates as the logarithm of
       the band.
     - serious
     - Comes in later work: the noise is lowered at its source by rhigh
       degeneration and larger bias devices. The power-down pulls of this
       revision sit on the bias nodes themselves, so no filtered node is
       left behind a resistor.
     - ``noise`` and powerdown_current.
   * - O4
     - The stability bench's loops cannot be measured on one integrator,
       which has no operating point alone.
     - serious
     - The bench keeps the whole biquad. It solves each mode's point once by
       the pseudo-transient and loads it as nodesets on all 525 nets of
       matkap_core, from which every injection run starts Newton. At typical
       the run fell from 806 s to 259 s, and no loop's margin moved by more
       than 0.02 degree (failure note on the operating point shared by the
       injection runs).
     - ota_dm_pm, ota_cm_pm and mult_pm at every corner.
   * - O5
     - Taking the worst of vcm 0.9 V, 1.0 V and 1.1 V as the figure of the
       met headroom rows would send them back to the pending list.
     - serious
     - Comes in later work: the met rows stay as they are, and rows of the
       project's own, headroom_wide_vcm and headroom_narrow_vcm, take vcm of
       0.9 V and 1.1 V through the ``at`` key.
     - headroom_wide_vcm and headroom_narrow_vcm.
   * - O6
     - The stop-band rows reach 10 MHz, while the ac bench sweeps to 5 MHz.
     - minor
     - Comes in later work, with the stop-band rows: the sweep goes to
       10 MHz, and the change is timed.
     - stopband_wide and stopband_narrow.
   * - O7
     - The planted faults patch code that the work orders change.
     - minor
     - The power-down ports moved the context of the rq_length and
       range_swap patches, and the layout fault's patch follows the new
       layout script. Each still applies and is caught. The logic fault is
       rewritten with the release in steps, in later work.
     - The faults check of the CI run.
   * - O8
     - A release in steps needs about three controls beyond hold and az,
       while the settle benches drive four controls at fixed counts.
     - minor
     - Comes in later work: each new control gets a level shifter of its own,
       and the settle benches drive every control at the sequencer's counts.
     - wake_*_diff_mismatch and offset_*.
   * - O9
     - Pulls driven from pd do not act while iref is absent and pd_n is
       high, so they cannot define the nodes behind wake_noiref's 340 s runs.
     - minor
     - The trace found the run time in the 42-cycle clock burst (3,980 of
       4,780 time points at typical), not in the bias state. With iref absent
       the reference pin's 10 MOhm biases the core in weak inversion, and its
       bias nodes settle within 3 us. Holding the pulls on while bias_ok was
       low took 228 s against 226 s, so no change was made (failure note on
       the run time of the wake with iref absent).
     - wake_noiref's run time in the README's cost table.
