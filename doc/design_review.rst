Design review of the plan
=========================

These are the faults found in the plan before any circuit was drawn, each worked as a concrete case at
the worst corner with real loads. Each finding names the test or run that now covers it. The cases D1 and
D2 came from a later reading of the plan. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first plan decided inside INJ with OUTR stepped by 32 units and OUTS by the trial code, so the
       hold pair sat about 150 mV above the (VCM, VTGT) pair. The two PMOS pairs' gm ratio of 0.25 to 1.4
       across corners moved the trip point from 60 mV to between 14 and 240 mV.
     - high
     - Only OUTS moves, by (code - 32) LSB. A replica hold pair samples VCM and VTGT through the same
       switches onto equal capacitance, so all four comparator gates end a search within about 30 mV of one
       common mode. Still open in the column: OUT's auto-zero level puts OUTR about 35 mV above REFR, and
       the trip then grows with the target. F1 later closed it with source followers in front of the
       pairs.
     - ``comparator`` bench (row ``comparator_trip``, every corner), ``dark_trim``, ``dark_trim_seeds``
   * - R2
     - TG's overlap and channel lift FD by 0.1 to 0.2 V while TG is high, which clips OUT at its floor. A
       0.5 us TG pulse with SHS connecting at 3.1 us left 1.4 us against 1.6 us of slewing and settling.
     - high
     - TG runs from 2.5 to 2.7 us, SHS tracks from 2.45 us, and settling is budgeted from TG's falling
       edge with the full hold load (tau <= 220 ns).
     - ``settle`` bench (row ``settling``), which prints when OUT leaves its floor
   * - R3
     - 100 abs(dCDS / (8 dCOL) - 1) compares the amplifier with the COL step it saw, so charge left in the
       photodiode went unnoticed. The 2 N1 line also drove OUT past its ceiling at 1.62 V.
     - high
     - A reference line puts N_ref straight onto FD with TG idle and gives k = dCOL_ref / N_ref. The
       figure is 100 abs(N_out / N - 1) with N_out = dCDS / (8 k), and 2 N1 moves COL by at most 60 mV.
     - ``read_typ``, ``read_corners``, and the planted fault ``cin_four_units`` (gain 4). Since G1 the
       reference is read once COL has settled, and ``k_change_pct`` is printed beside it.
   * - R4
     - The pfet follower's threshold is near 0.8 V at ss and 0 C, so with VRST = 0.40 V COL sits at 1.3 to
       1.4 V and leaves 0.2 to 0.3 V for a cascoded source budgeted at 0.40 V.
     - high
     - VRST comes from a DC sweep at ss_cold, the cascoded source stays saturated with 0.25 V across it,
       V_PIN is 0 V in the benches, and FD stays inside [V_PIN + 0.1 V, VRST - reset feedthrough].
     - ``read`` bench row ``source_margin`` (at least 50 mV, every corner), ``read_corners``, and since G4
       the project row ``fd_window`` for FD's lower bound
   * - R5
     - A trim range of 1.25 times the largest offset seen in one run per corner ignores mismatch at the
       worst corner. A 120 mV mean with 15 mV sigma puts the largest of 1,000 draws 19 mV past +-150 mV.
     - medium
     - The range covers the worst corner's mean plus 3.5 sigma of the 20 seeds plus the residual, checked
       before the LSB is frozen. If that needs an LSB above 5 mV, the offset is reduced where it arises.
     - ``trim`` bench (``dark_untrimmed_mv`` at every corner, ``dark_spread``), ``model_trim`` (every
       corner, with the share of the 1,000 drawn codes at 0 or 63 printed as ``trim_railed_pct``)
   * - R6
     - 25 um^2 comparator inputs give 7 mV of 3 sigma offset, and one-sided truncation up to one LSB with
       2 mV of kickback sums to 14 mV against +-12 mV.
     - high
     - Input devices of at least 50 um^2, a half unit that turns truncation into rounding, DAC units at
       least 2 um square, and the 1.2 pF hold node carried into the settling load.
     - ``dark_trim_seeds`` (20 seeds), ``comparator_trip``, ``model_trim`` (every corner), and the
       comparator's offset printed by the model bench (``comparator_sigma_mv`` with its parts)
   * - R7
     - A noisy 1 Tohm DC helper from FD to VRST adds about 1.2 e- rms through the CDS window, and one
       weaker than ngspice's gmin leaves FD near ground.
     - medium
     - DC helpers in ``.noise`` and ``.ac`` benches are noiseless (``noisy=0``) and stronger than gmin.
       The bench prints FD's DC level and the helper's corner frequency.
     - ``noise`` bench (row ``read_noise``), with its printed contributors and DC levels
   * - D1
     - The half unit stepped with INJ in the search and in every read, so the search calibrated it out and
       the residual stayed one-sided (0 to -1 LSB). With a 5 mV LSB the budget became 13 mV.
     - high
     - The half unit has its own control, ``half``, which the search logic holds low through the search
       and raises with INJ once ``done`` is set.
     - ``trim`` bench (``dark_err_mv``), ``dark_trim_seeds``
   * - D2
     - The trim range was sized at the benches' 60 mV target, while the VTGT pin allows 0 to 100 mV. A
       part whose untrimmed output is -80 mV needs +180 mV at a 100 mV target and runs out of code.
     - high
     - The plates rest at code 16 outside INJ, so the DAC reaches 47 LSB (about 220 mV) above the
       untrimmed level and 16 LSB below it, with the LSB kept at 4.7 mV.
     - ``trim`` bench at targets of 0 and 100 mV (row ``dark_trim_targets``, every corner)

Review of the first landing
===========================

The whole column of the first landing was read as at a design review, with its own sign-off run and
short runs of its benches. The plan was revised where it was wrong, and a later reading of the revised
plan added F9 to F13. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss_cold and ss_hot the search ran to code 63 and 62 and the dark output landed 87 and 85 mV
       above its target. The hold pair sits at OUT's auto-zero level, 23 to 35 mV above the replica
       pair, and each StrongARM pair's tail was the clocked switch, so near threshold the hold pair had
       2.4 times less gm than the replica pair.
     - high
     - Each hold pair now drives the StrongARM through lvt source followers with tails mirrored from
       I_REF, so the decision no longer depends on the pairs' common-mode gap. The comparator bench
       bisects a held differential at OUTR = VCM + 0, 35 and 80 mV and targets of 0, 60 and 100 mV.
     - ``comparator_trip`` (45 cases), ``dark_trim``, ``dark_trim_targets``, and ``dark_trim_seeds``
   * - F2
     - TG's low level equalled the well's pinning level, so the off TG leaked 0.6 pA at ff_hot and the
       well lost about 40 e- a line. The settling row missed by 40 times there.
     - high
     - TG swings from VTGL (-0.4 V) to VTGH (1.0 V) through its own level-shifting driver. The loss
       through the barrier at ff_hot is 1.1 e- per ms.
     - ``retention`` bench (project row ``well_retention``, every corner), ``settling``
   * - F3
     - TG lifted FD by up to 0.58 V and the column source left saturation at ss_cold (-70 mV).
     - high
     - TG's high level is VTGH = 1.0 V, the column current is 3 uA in three units with two cascode
       units each, and VRST is 0.30 V, from one sweep at ss_cold (``doc/pixel_voltages.md``).
     - ``source_margin`` at every corner
   * - F4
     - Settling was read against a drifting final value, so FD's leakage at ss_hot read as 5.6 mV.
     - medium
     - The figure is abs(D(TG + 2 us) - D(TG + 7 us)) with D = OUT_lit - OUT_dark at the same timing,
       and each line's drift is printed.
     - ``settling``. Open at ff_hot in the last sign-off run (1.20 mV, extracted core, RST's low rail at
       0 V), because the reset switch's subthreshold leak depends on FD's level. G4 and G5 take it up with
       VRSL at -0.05 V and C_FD of about 3.1 fF. In the pixel sweep on the extracted core the settling
       indicator at ff_hot fell from 0.45 mV to 0.003 mV with 2 fF added on FD. Now covered by
       ``settling`` at every corner and the crossing run (``make crossings``).
   * - F5
     - The noise bench's 1 Tohm helper lost to FD's leakage at ff_hot (FD at 0.048 V), and the shot
       noise of that leakage was not in the estimate.
     - medium
     - FD hangs on a 2.5e15 H inductor from a source at its post-reset level, found by a reset in the
       same deck. The leakage's shot noise, I T_CDS / q, is added and printed, and the bench shows that
       .noise carries only a small part of it (``fd_shot_ratio``).
     - ``read_noise``, with ``fd_dc_v``, ``fd_leak_a`` and ``noise_leak_e`` printed
   * - F6
     - Lit lines lost 2 to 4.6 % of their charge, and 17 to 29 e- stayed for the next line.
     - medium
     - TG's low and high levels and the column source changed with F2 and F3. The read bench prints the
       lag into the next dark line (``lag_pct``). The lag itself was not reduced (4 to 12 %). Its cause,
       TG's fall giving a lit line's charge back to the well, was found in G3, and C_FD of about 3.1 fF
       is the fix (G5).
     - ``read_corners``, and since G3 the project row ``lag`` (``read.lag_pct`` at most 3 %, every
       corner)
   * - F7
     - The sign-off run took 40 minutes on 8 cores before the layout and the model.
     - medium
     - The time steps of the read and trim benches were compared with shorter ones and kept, and an
       earlier search was tried and dropped because the dark level at ss_cold had not settled
       (``doc/failures.md``). The sign-off run stays under 200 CPU-minutes without dropping a run.
     - the wall and CPU time printed at the end of ``.ci/run``
   * - F8
     - Releasing CAL_EN cleared the trim, and the README did not say so.
     - low
     - The README's pin table says what releasing CAL_EN does.
     - the logic bench's release case
   * - F9
     - A TG swing from -0.3 V to VDD put 2.28 V across thin-oxide driver devices at ff.
     - high
     - The TG driver swings between VTGL and VTGH only, so its largest device voltage is 1.4 V (retention
       bench) to 1.71 V (read bench at ss_cold, while its latch flips).
     - ``tgdrv_vmax_v``, printed by the read and retention benches
   * - F10
     - One remedy at a time could not meet the whole-line source row at ss_cold.
     - high
     - TG's high level, the follower current, the source's cascodes and VRST were swept together at
       ss_cold (``doc/pixel_voltages.md``).
     - ``source_margin`` and ``read_corners`` at every corner
   * - F11
     - A retention bench could measure a junction instead of the barrier.
     - medium
     - TG's well side has no junction area and the bench runs at gmin = 1e-15 S. The kit's BSIM4 card
       still keeps the gate-edge part of that junction, so the figure is TG's own drain current and the
       junction's share is printed beside it.
     - ``retention`` bench (``tg_junction_e_per_ms``, ``well_count_loss_e_per_ms``)
   * - F12
     - Extrapolating a line along its own drift cancels slow tails of the step.
     - medium
     - The dark-referenced difference of F4, with no extrapolation.
     - ``settling``
   * - F13
     - With FD's leakage shot noise added, a model of five parameters would read 25 to 48 % low at 70 C.
     - medium
     - FD's leakage, from the operating point of the model bench's block deck, is the model's sixth
       parameter, and I T_CDS / q is in both the estimate and the model. Since G2 it comes from the front
       end's own deck (``benches/model/front_end.sp``).
     - ``model_noise`` at every corner (``model.model_leak_e`` printed)

Review of the model and the trim
================================

The model's first runs at every corner were read as at a design review, against the 20 mismatch seeds
of the trim bench. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - R6 sized the comparator's inputs for 3 sigma of 5 mV, but its follower bias units (one 4/1 um pfet
       on vbp each) pass 0.9 of their threshold error to the followers, and the latch adds its own. The
       model put the offset at 6.9 mV sigma at tt and 10.7 mV at ff_hot, and the worst of its 1,000 drawn
       columns 23 to 38 mV from the target. The 20 seeds of the trim bench spread by 6.4 mV.
     - high
     - Fixed by cancelling the offset rather than shrinking it. Transmission gates between the hold
       nodes and the follower gates let the search run a second pass with each pair's two nodes swapped,
       reading that answer inverted, and the logic keeps the rounded mean of the two codes. Over 20 seeds
       of the comparator bench the two states' trips are nearly opposite and their mean lies within
       0.11 mV of zero. The six attempts with larger devices before it are recorded in
       ``doc/failures.md``.
     - ``model_trim`` (every corner), ``dark_trim_seeds``, ``comparator_trip``, the fault
       ``dac_msb_swap``, the logic bench's thresholds of both signs, and ``make comparator-seeds``
       (``doc/comparator_seeds.md``)
   * - M2
     - At ss_cold TG barely opens from its 1.0 V high level, so the held dark level moves by 0.42 V per
       volt of TG's threshold and its mismatch spread is 5.7 mV sigma, against 0.4 to 0.5 mV at the other
       corners. A range sized at tt would leave codes at the rails there.
     - medium
     - None needed: the drawn codes at ss_cold stay far from 0 and 63 (``trim_code_min`` and
       ``trim_code_max`` in the model bench).
     - ``model_trim`` with ``trim_railed_pct`` and ``trim_code_min`` and ``trim_code_max`` printed
   * - M3
     - The comparator bench strobes once after a fresh sample, so kickback that builds up on the floating
       hold pair over the six decisions of a search is not seen there. The larger comparator of M1 passed
       all 45 of its cases and still failed the search at ss_hot. The comparator bench also holds one swap
       state through a run, while the search turns the inputs over between its two passes.
     - medium
     - No new bench. The whole search, with both passes and the turn between them, is judged by the trim
       bench at every corner and target, which caught that failure. The model bench runs the comparator
       bench in both states at every corner.
     - ``dark_trim`` and ``dark_trim_targets`` at every corner

Review of the third landing
===========================

The third landing's netlists, benches and figures were read as at a design review, with short runs of
its benches on the extracted core, and the revised plan (pixel voltages, the model's inputs and the
correlated multiple sampling of later work) was read against the specification. No limit of the
specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The read bench took the reference line's COL step 0.28 us after the charge ended, while COL was
       still 1.87 mV short, so k read about 7 % low and every electron count was inflated. At tt the
       printed charge error was 0.17 % while the lit line's true error was 6.9 % (read bench, extracted
       core before the FD plate).
     - high
     - The reference is read about 1.3 and 2.3 us after the injection ends, with the drift taken from
       the 1.5 us before it, and k is printed at both instants with their change (137.3 and 137.4 uV/e-,
       0.06 % at tt). The cg bench reads its own reference the same way, with TG idle in that line.
     - ``read_typ`` and ``read_corners`` with the true figures, and ``k_change_pct`` printed by the read
       bench
   * - G2
     - The amplifier's noise densities were back-solved from the noise bench's own OUT spectrum, so
       ``model_noise`` could not catch even a x4 error in the front end's density. The total still
       agreed within 1 to 2 % (model bench, extracted core).
     - high
     - Every model input comes from a deck of its own block (``benches/model/front_end.sp``,
       ``amplifier.sp``, ``hold.sp``) and T_CDS from the line timing. The amplifier block's density has
       a pole of its own. A x4 front-end density now moves the model by 38 % at tt, and the model agrees
       with the estimate within 0.8 % at every corner (extracted core before the FD plate).
     - ``model_noise`` at every corner, and ``test_four_times_the_front_end_density_moves_the_model`` in
       ``tests/test_model.py``
   * - G3
     - FD rested at 0.155 V because RST's fall from VDD pulls it down 145 mV. A lit line, whose FD sits
       lower, gives back 0.42 e- more per mV of FD's drop at tt and 0.85 at ss_cold as TG falls, and the
       next line reads it. The pixel sweep put the lag at 8.3 % and the charge error at -9.7 % at ss_cold
       (extracted core, nothing added on FD).
     - high
     - About 2 fF drawn on FD as a metal plate in the core (C_FD about 3.1 fF), from the pixel sweep.
       Above 2 fF a slower TG fall or a lower RST rail moved the lag by a few tenths of a percent at
       most, so TG's driver is unchanged.
     - ``read_typ``, ``read_corners``, and the project row ``lag`` (``read.lag_pct`` at most 3 %, every
       corner)
   * - G4
     - At ff_hot the off reset switch leaked 3.6 fA into a dark FD and 34 fA into a lit one, and the
       settling figure read 1.20 mV (settle bench, extracted core, RST's low rail at 0 V). RST's fall
       couples FD down, so a low rail far below ground takes FD under V_PIN + 0.1 V at ss_cold, and VRST
       cannot rise to make up for it without costing the column source its margin.
     - high
     - RST's driver has its own low rail, VRSL at -0.05 V, sized from the leak, and RST's coupling is
       counted in FD's window.
     - ``settling`` at every corner, the crossing run (``make crossings``, ``doc/crossings.md``), and the
       project row ``fd_window`` (``read.fd_min_v`` at least V_PIN + 0.1 V = 0.1 V, every corner)
   * - G5
     - A smaller C_FD raises the conversion gain but makes the lag and the leakage drift worse, because
       both scale with FD's swing per electron. With nothing added on FD the pixel sweep gave an 8.3 % lag
       at ss_cold and a settling indicator of 0.45 mV at ff_hot (extracted core).
     - medium
     - C_FD is set by the lag and the leak. With 2 fF added the sweep gave a 2.3 % lag and a -3.1 %
       charge error at ss_cold and 0.003 mV at ff_hot (``doc/pixel_voltages.md``).
     - the pixel sweep (``make pixel-sweep``), ``read_corners``, ``settling``, ``read_noise``
   * - G6
     - In the correlated multiple sampling mode a hold node of about 134 units holds 59 hold units, 63.5
       DAC units and about 11 units of comparator, next stage and wiring. Split into four banks of hold
       units with the DAC on the joined node, 56 % of the node stays there. If it tracks OUT with the
       first unit the weights are 0.67, 0.11, 0.11 and 0.11 and white noise falls to 0.70 of CDS, not
       0.50. If it is reset, the CMS gain is 8 x 0.44 = 3.5 and N_out reads 56 % low, and with the
       replica pair reset alike the search lands 34 mV from a 60 mV target. T0 = 0.25 us is about 1.25
       closed-loop time constants at ss_hot, so neighbouring samples still correlate (about 0.3).
     - medium
     - Equal weights by construction. The DAC's top plates are spread over the four banks of each node
       (bit 5 in halves on units 2 and 3, bit 4 on unit 4, bits 3 to 0 and the half unit on unit 1), and
       unit 1, which is the joined node that the comparator and the next stage see, carries 10 hold units
       against 16, 16 and 17, so it holds a quarter with its own load. Every capacitor of a node is
       sampled again in each line, so the CMS gain is the sum of the weights, 1 by charge conservation.
       The noise estimate and the model take the printed weights and instants, and the model the
       amplifier deck's loop pole.
     - ``banks`` bench (weights and gain at every corner, row ``cms_weights``), ``cms_read``,
       ``cms_dark_trim``, ``cms_noise_ratio``, ``cms_model_noise``, and the planted fault
       ``cms_unit_unjoined``
   * - G7
     - The 35 trim runs are about half of CI's CPU time, and the same coverage in CMS mode would add
       about 80 CPU-minutes on the developers' machines, the CMS read about 20 more.
     - low
     - CMS trims in CI at the five corners (``cms_dark_trim``, ``cms_cal_time``). signoff runs the
       mismatch seeds 1 to N only, so the two extreme seeds cannot run alone, and the 20 seeds with the
       0 and 100 mV targets in CMS mode are ``make cms-trim-seeds`` (``doc/cms_trim_seeds.md``). The
       seeds row stands in ``signoff/pending`` with that reason.
     - the wall and CPU time that ``.ci/run`` prints, and ``make cms-trim-seeds``
   * - G8
     - The drawn core is 73 um wide (73 x 140 um), wider than a column strip.
     - medium
     - Open. It is not fixed in this round, because the pitch-matched core is not drawn yet.
     - Nothing yet
   * - G9
     - The read bench ran at the default gmin of 1e-12 S while FD holds about 1 fF, so FD drooped by
       0.28 mV/us at tt (read bench, extracted core). That cancels between lines of the same FD level but
       not between lines of different FD level.
     - medium
     - gmin at most 1e-15 S in the decks that hold FD, the well or inn, now with the read and cg benches.
       The trim bench still runs at the default, and its figure compares dark lines of one level.
     - ``fd_droop_mv_per_us`` printed by the read bench (0.06 mV/us at tt, extracted core before the
       FD plate)
   * - G10
     - In auto-zero every hold switch is open, so the unity-feedback loop crossed at 29 to 37 MHz, near
       the folding poles: 38 to 44 deg.
     - high
     - A 1.1 pF gate capacitor joins OUT while AZ is high.
     - ``phase_margin_autozero``, ``phase_margin_autozero_core``
   * - G11
     - A CAL_EN one clock too late for INJ's end waited nearly four lines: 40.0026 us in CMS mode.
     - medium
     - An end up to 20 clocks before CAL_EN counts.
     - ``cal_time_phase_cds``, ``cal_time_phase_cms``, ``cms_cal_time_phase``
   * - G12
     - RST_N rising with CAL_EN cleared the record of a window's end, so the search waited nearly four
       lines: 39.998 us in CMS mode.
     - low
     - A first end 180 clocks or more after CAL_EN counts the window before it too.
     - ``cal_time_phase_reset_cds``, ``cal_time_phase_reset_cms``, ``cms_cal_time_reset``
