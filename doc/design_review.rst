Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked through a concrete
case. The table gives the fix that the design carries and the bench or run that
covers it. A second set of cases from a later reading of the plan follows, and
the last table records the changes that the multiplier needed once it was
simulated.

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
       ``thd_wide`` and ``thd_narrow`` benches print the worst VDS - VDSsat of
       the multiplier's saturated devices over the whole run, from rest to
       the peaks of the 1.0 Vpp tone.
   * - DR2
     - A multiplier that returns sC V(p) into n whatever V(n) does gives the
       OTA a feedback factor of 40 to 400 and negative phase margin.
     - serious
     - The follower amplifier is a differential difference amplifier that
       forces V(a) - V(n') = V(p) - V(n), where n' is the other summing node
       of the same OTA (M2 below).
     - ``stability`` bench (ota_dm_pm, and mult_n_pm_deg for the loop through
       the multipliers at n). The loops inside the multiplier are listed under
       mult_pm in ``signoff/pending``.
   * - DR3
     - Summing-node conductance over the OTA bandwidth adds a fixed
       capacitance to each Ceq and moved the ratio by 2.3 % with a 2 MHz OTA.
     - serious
     - The OTA reaches 14.5 MHz or more at every corner. The follower
       amplifier bandwidth is scaled with the range so that both ranges see
       the same phase error (see M1 below).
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
     - ``function`` and ``ac`` benches; mult_pm listed as pending.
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
     - Logic bench, listed as not built.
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
