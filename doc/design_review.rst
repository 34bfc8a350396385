Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete
failing case, and the plan was fixed before any block was sized. A second
reading of the plan added cases S1 to S4. Cases V1 to V7 come from a
review of the first closed loop as built, its benches and one whole sign-off
run, with the row benches rerun at crossings of the corners. Cases N1 to N5
come from a reading of the plan for the drawn tank and the noise budget;
N3 was withdrawn (below the table). Cases H1 to H3, C1 and J1 come from a
review of the calibrated loop as built, with the row benches run at points
of the specification's range that neither CI nor the crossings visited,
cases P1 to P5 from a reading of the plan for the regulated tank, and cases
K1 to K6 and Q1 to Q5 from a review of the sign-off over the range and a
second reading of the regulator's plan. The last column
names the test or run that covers each case. Where that part is not built yet, it gives the key
of ``signoff/pending`` under which the case is carried.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bandwidth rule ignored the ripple pole and the PFD delay. The
       first-cut pump and filter gave 2.5 to 2.6 MHz at typical, and a Kp 25 %
       low gave 1.52 dB of peaking.
     - high
     - Loop re-centred on the sampled third-order loop: Ip 320 uA, R 20 kOhm,
       Cp 0.475 pF, Ii 24 uA, Cint 20 pF. Spread budget Ip R Kp within 20 %
       and zero ratio 0.75 to 1.33.
     - ``tests/test_linear.py`` (Cp = 0 and wc/wz = 6.09 gives -3 dB at
       1.161 wc). Rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking``
       of bench ``model`` at every corner, from the sampled loop at each
       post-search operating point, and ``tests/test_model.py`` (the model's
       own jitter transfer equals the sampled loop's, and a doubled Ip shows
       in its bandwidth). Fault ``lf_prop_short_resistor`` must fail
       ``bandwidth_low``.
   * - R2
     - The whole transistor loop may not fit 30 minutes a corner.
     - high
     - Cost measured first on a 20 ns slice. Settling run on a behavioural
       oscillator and dividers where the transistor run is too long. Bench
       ``cycles`` always runs the whole transistor deck.
     - ``doc/loop_cost.md`` (ms per step at tt), bench ``cycles`` with rows
       ``cycles_count`` and ``cycles_correction`` at every corner, bench wall
       times in the CI log.
   * - R3
     - A mid-rail vi preset left 28 MHz to settle, which does not settle below
       25 ps in 2 us.
     - high
     - Code and vi preset from the fitted oscillator to within 2 MHz, with a
       300 ps phase error, over 2.5 us.
     - Bench ``loop`` (row ``lock_typical``), which presets vi for exactly
       2 MHz above the target, with the model started the same way printed
       beside it (row ``model_agreement``) and plotted in
       ``doc/lock_transient.png``.
   * - R4
     - One count over 512 cycles is 7.8 MHz, so the search residual could
       exceed 0.2 V at slow.
     - high
     - Neighbour comparison over 4096 cycles and the step rule S/2 + 2 counts
       within 0.75 Ki 0.2 V.
     - Logic-bench cases ``search_*`` (expected code, vi within 0.2 V of
       centre at lock) and ``tests/test_control.py`` (a target one count off
       mid-step takes the nearer neighbour, in both orders). Row
       ``search_centre`` of bench ``model`` over 33 references from 121.875
       to 128.125 MHz at three temperatures at every corner.
   * - R5
     - Preset residual, window and drift left too little room for the ramps.
     - high
     - Window 0.4 V to vdd - 0.4 V, residual 0.15 V, Ki sized on measured
       drift with 20 % to spare.
     - Rows ``integral_cover``, ``ramp_unlocks``, ``ramp_slips`` and
       ``ramp_code_changes`` of bench ``model`` at every corner, with
       ``ramp_headroom`` printed. See also S1.
   * - R6
     - Nothing could turn the pumps off, so the proportional path pulled the
       search count. ``chop``, ``presetb`` and the detector bias had no source.
     - high
     - ``cp`` has ``en``. ``lf_int`` makes its own complement of ``preset``.
       ``duty_det`` has ``ib``.
     - ``benches/pump_off.sp`` (vp and vi move under 5 mV over 1000 reference
       cycles with the oscillator 25 MHz off). Every logic-bench case asserts
       that ``cp_en`` is low through the search, never high with ``preset``,
       and low after ``cal_fail``.
   * - R7
     - A count lock detector could not see a slipping loop.
     - medium
     - Running fb minus ref count, never reset, flag at 2. ``vi_mon`` feeds
       loss of lock.
     - Logic-bench cases ``offset_10mhz`` (it catches the planted fault that
       clears the difference every window), ``slips_lost``, ``slips_extra``,
       ``vi_high`` and ``vi_low``. Row ``ramp_slips`` counts slips from the
       model's phase error, and ``ramp_unlocks`` steps ``control.LockDetector``
       on the model's own counts and flags.
   * - R8
     - The duty bench could not replay the detector and left out the stages
       that set the duty.
     - medium
     - Duty bench from 4 GHz through ``cml_div2``, ``cml2cmos``, driver and
       detector, with the detector settled at each decision.
     - Bench ``duty``: rows ``duty_trimmed`` and ``duty_trimmed_mismatch``
       at every corner, with the comparator's settled input printed at each
       decision. ``make duty-review`` runs it on copies with a +30 mV
       comparator offset and the divider skewed 2 % either way, recorded in
       "Duty bench on patched copies".
   * - R9
     - The jitter budget had no margin at slow.
     - medium
     - Ip doubled and R halved, shares re-allocated.
     - Rows ``jitter`` and ``jitter_typical`` of bench ``model`` at every
       corner, from the noise budget (an estimate from .noise and the ISF),
       and the noise budget note.
   * - R10
     - The tank swings above the thin-oxide rating at fast.
     - medium
     - Amplitude held near the start-up floor, stress reported.
     - Row ``oxide_stress`` of bench ``vco`` at every corner.
   * - R11
     - A dead oscillator could pass the count checks, since the first CML
       divider can free-run.
     - low
     - Search fails on a count that does not change with code. ``cycles``
       counts on the tank.
     - ``cycles_count`` counts oscillator cycles on the tank nodes. The
       divider's self-oscillation frequency is printed by
       ``benches/cml_div2.sp``. Logic-bench case ``dead_oscillator`` has the
       divider free-running at the target frequency and must end in
       ``cal_fail``.
   * - S1
     - ``vi_mon`` trips 0.1 V inside the window, so at 1.71 V a ramp that the
       drift budget accepts raises a loss-of-lock flag while still locked.
     - high
     - Budget drift plus 20 % to ``vi_mon``'s worst trip points, comparator
       offset included, and use the trips measured at each corner in the
       model's ramps.
     - ``benches/vi_mon.sp`` prints the trips at each corner. Bench ``model``
       measures the trips and releases at -40, 27 and 125 C on the bias
       cell's ``ib_mon`` and uses them in ``integral_cover`` and the ramps.
   * - S2
     - Search, ramps and bandwidth judged at 125 MHz alone can miss a
       reference that puts the target half a bank step from a code centre.
     - high
     - Run the model's search, both ramps and the bandwidth over 121.875 to
       128.125 MHz in steps well under a bank step over 32, worst figure
       reported.
     - Bench ``model``: 33 references in 0.195 MHz steps, three temperatures,
       the worst of each row printed.
   * - S3
     - The polarity of ``duty_hi`` with ``chop`` high was undefined between
       detector and logic, so a chopped search could run backwards.
     - medium
     - ``duty_det`` restores polarity after the comparator, so ``duty_hi``
       high means duty above 50 % in both chop states.
     - ``benches/duty_det.sp`` (both chop states at 49 % and 51 %). Bench
       ``duty`` (``polarity_errors``) judges every decision on the whole
       forwarded-clock path whose clock lies 1 % clear of 50 %, codes 0 and
       31 in both chop states among them. Logic-bench cases
       ``duty_offset_high`` and ``duty_offset_low`` trim to within one code
       of 50 % with a comparator offset of either sign.
   * - S4
     - The band search rejects a reference at 3.9 or 4.1 GHz that only the
       end code reaches with vi off centre.
     - medium
     - Accept an end code when the target lies within half the adjacent
       measured step beyond it. Search must succeed at 121.875 and
       128.125 MHz at every corner and temperature end.
     - Logic-bench cases ``search_*`` at 121.875 and 128.125 MHz on the slow
       (125 C) and fast (-40 C) tuning and on sets 20 % beyond them, and
       ``tests/test_control.py`` at both end codes. Rows ``search_centre``
       and ``search_out_of_range`` of bench ``model`` run the search at
       every corner, at -40, 27 and 125 C, over the reference sweep. With
       the complementary varactor code 0 holds 4.1 GHz at fast and 125 C,
       and ``search_centre`` is met at every corner. The ``vco`` bench judges
       the band at -40 and 125 C as well as at each corner's temperature.
   * - V1
     - The oscillator fit was not the whole deck's oscillator. The bench fed
       the tail from an ideal 100 uA reference through a bench mirror, so the
       whole deck ran 4.6 MHz (tt) and 31.8 MHz (slow) below the fit, and 50
       to 70 MHz at cold crossings with high passives.
     - high
     - The oscillator is characterised with its tail and first CML divider
       on the bias cell, vp and vi on ``lf_prop`` and ``lf_int``, and the top
       level's wire estimates on its nets. f(vi) is fitted out past the vi
       monitor's trips and never extrapolated.
     - Row ``fit_agreement`` (``cycles.warm_error_mhz`` within 5 MHz) at
       every corner.
   * - V2
     - The frequency followed the tail current. The constant-gm tail rose
       74 % from -40 to 125 C at tt, and at a hot crossing with low passives
       the whole deck ran 198 MHz below the fit with 1.43 V of amplitude.
     - high
     - The tail has its own reference in the bias cell, vdd/2 across
       ``res_high_po``, within 8 % from -40 to 125 C, with a 12.5 kHz filter
       on the tail's gate for the reference's noise (550 kHz at first, which
       the noise budget showed too high). Amplitude regulation was
       weighed and gave more drift on the same code.
     - Row ``gm_margin`` at every corner, ``vco.startup_ns`` (start-up from
       rest at the end codes) at every corner, and the drift table of the
       failure note on the tail current (``python3 -m tomvara.oscillator``).
       Row ``integral_cover`` and the ramp rows of bench ``model``, met on
       the complementary varactor (see V7).
   * - V3
     - At a cold crossing the settling run held a flat -28 ps against the
       25 ps hold limit, and at a cold crossing with high passives the whole
       deck counted one correction of the wrong sign.
     - medium
     - The pumps' switch pairs barely conducted at cold and low supply, and
       a deliberate skew in their drivers hid it at tt. The PMOS pair has its
       own well on the steering node, the NMOS pair is low-Vt, and the
       drivers are sized over every corner and crossing. The integral pump's
       zero-charge offset at ss, 1.71 V, -40 C went from -30.8 ps to -1.4 ps,
       and it stays within -1.4 to +16.0 ps over the corners and crossings.
       Mismatch still spreads it by 8 to 16 ps sigma (up to +44.3 ps over
       ten samples at slow), which no fix covers yet.
     - Row ``static_phase_error`` of bench ``pump`` (stretch) at every
       corner, and the table of the failure note on the static phase offset
       at cold and low supply. The settling run at ss, 1.71 V, -40 C holds
       7.8 ps at worst, read from its waveforms because the bench stops on a
       bias-cell warning there. ``cycles`` at the crossings is not rerun yet
       (pending key ``crossings``).
   * - V4
     - The settling run undershoots to -30 ps where the linear loop from the
       measured gains gives -57 ps.
     - medium
     - Cause found. At the integral pump's zero the proportional pump still
       delivers about -11 fC a cycle, which pulls the oscillator 1.4 MHz
       down at tt and leaves less of the 2 MHz preset error for the loop to
       remove. The linear loop with that pull gives -36 ps. A second,
       smaller cause is the pumps' gain within 10 ps of zero, 1.3 to 1.4
       times the gain over 60 ps. The model must carry each pump's offset
       charge and the charge curve near zero. The proportional offset is not
       mended.
     - ``tests/test_pump.py`` (an offset charge acts as a frequency pull),
       the figures ``settling_undershoot_ps`` and
       ``settling_undershoot_no_offset_ps`` of bench ``pump``, and the pump
       notes. Row ``model_agreement`` of bench ``loop``, whose model carries
       each pump's measured currents and offset charge.
   * - V5
     - Settling was not shown. The phase still crept from -30 to -8 ps over
       2 us of the settling run.
     - low
     - The drift over the hold window is printed beside the hold error.
     - Figure ``hold_drift_ps`` of bench ``loop`` (the change of a straight
       line fitted to the last 32 cycles' phase error) at every corner.
   * - V6
     - The top level's wiring estimate on outp and outn was 8 fF a side, low
       for a spine that reaches the pair, both varactors and 30 MIM units.
     - medium
     - Estimate from a floorplan of the tank, 79 fF a side, half of it the
       pair's drain fingers beside their sources. The bank is re-centred on
       it without the fixed MIM.
     - Rows ``tuning_low``, ``tuning_high`` and ``band_overlap`` of bench
       ``vco`` at every corner with the estimate in the top level, and the
       tank floorplan note. The extracted tank is not built yet (pending key
       ``tank-layout``).
   * - V7
     - On one code the oscillator drifted about six bank steps from -40 to
       125 C in the whole deck. The integral varactor had about 88 MHz from
       centre to a monitor trip, so its range ratio was near 0.3, or 0.57
       with a flat tail current.
     - high
     - Large varactor and Cint both doubled first, which doubled the range
       and the varactor's own drift with it. The fix is a complementary
       varactor: 11 inversion fingers a side with their gates on vi beside 11
       accumulation fingers with their wells on vi and their gates coupled to
       the tank by MIMs and biased at 5/7 of vosc. Their drifts cancel, the
       drift on one code falls from 145 to 22 to 47 MHz, and Cint goes to
       28 pF with the lower Ki to keep the zero's ratio.
     - Row ``integral_cover`` and the ramp rows of bench ``model`` at every
       corner, the table of the failure note on the integral range (sixth
       attempt), and ``make hold`` on transistors (``doc/hold.md``).
   * - N1
     - The model bench could cost 30 to 40 minutes a corner if its fits ran
       on the whole top level, and each fault that fails a model row reruns
       it at every corner.
     - high
     - The fits run on the oscillator with its bias cell, tail, first
       divider and loop filters (``tomvara/fits.py``), two ngspice runs at
       once, never on the whole deck. The ISF's kicks ride on one
       transient. Budget 10 minutes a corner.
     - The CI log's wall time of each bench at each corner. With the
       oscillator's transients cut to 9 ns and the 27 C bank split over the
       fit workers, the bench alone took 506 s at tt, but 969 to 1000 s a
       corner in the CI run on e513d6e with every core busy, over the budget.
       With the parallel fingers merged it took 421 to 456 CPU-s a corner in
       the stopped two-CPU run on f4aa2d1 (CI cost note, section Runs),
       within this budget but over the architecture's 5 CPU-minutes a
       corner (pending key ``model-time``).
   * - N2
     - The first wording of ``integral_cover`` measured the range from the
       post-search vi and added half a step again, counting the search
       residual twice, and the fit stopped 0.3 V from centre while the trips
       sit 0.38 to 0.42 V out.
     - high
     - The range runs from the centre to the monitor's trip in the drift's
       direction at the end temperature, over half the larger neighbouring
       step plus the drift. f(vi) is fitted out to 0.45 V from centre at
       1.8 V, past both trips.
     - ``tests/test_model_bench.py`` (a known answer, and the trip taken in
       the drift's direction). Row ``integral_cover`` of bench ``model``.
   * - N4
     - Re-sizing after the tank is drawn can break fault patches written
       against the old cells and leave the logic bench's parameter sets and
       the crossings stale.
     - medium
     - Every patch is applied to a copy and caught in each CI run; the
       parameter sets are written again from the extracted tank's runs by
       their generator; the crossings of the changed blocks are run again.
     - The four faults of the two sign-off configurations (``tail_ratio``,
       ``lock_difference_cleared``, ``lf_prop_short_resistor`` and the
       tank's ``bank_switch_fingers_swapped``), each reported caught by
       ``signoff run``. ``tests/cases/logic_sets.json`` with its generator
       ``tools/logic_params.py``, and the logic bench's 36 cases. The
       crossings record, run again whole on the extracted tank.
   * - N5
     - Capacitance-only extraction leaves out the spines' series
       resistance, which can take 15 to 21 % off the tank's Q where
       ``gm_margin`` had 16 % to spare at slow.
     - medium
     - The extraction stays capacitance only. ``layout/spine_resistance.py``
       computes each spine's resistance from the drawn shapes and the kit's
       sheet and via resistances (0.093 Ohm nominal, 0.130 Ohm at the high
       sheet values), and every bench that holds the tank adds it as the
       named resistors ``rspinep`` and ``rspinen`` at the high values.
     - ``tests/test_layout.py`` (the resistance on known shapes). Rows
       ``gm_margin`` of bench ``gm`` and ``tank_gm_margin`` of the tank's
       own sign-off at every corner, with the resistors in.

   * - H1
     - At tt, 1.71 V, -40 C the operating point was non-physical (the bias
       cell's ``resistor_top`` at -584 V, the first divider's ``ip`` and
       ``in`` at 86.8 V, 58.8 mA from vdd) and every oscillator transient
       aborted within 20 ps. The start-up ``.ic`` on outp and outn also
       drove 18.9 mA through the coil in every operating point.
     - high
     - ngspice's first Newton solve, with no stepping and no warning, landed
       on a root where the kit's xhigh_po model has a negative resistance
       (failure note on the false operating point). The bias cell has no
       second state. ``spice.run`` now checks the starting point of every
       deck: a node outside -0.3 V to vdd + 1.2 V or a supply current over
       twice its budget stops the deck before its analyses, and the deck is
       run once more with ``.option noopiter`` (gmin stepping), then with
       source stepping, which the short-resistor fault's false root at tt
       needs (failure note on that fault). The block decks of
       ``make`` go through the same runner (``tools/block.py``). The
       oscillator decks, the ``vco_tank`` block deck among them, start from
       a differential current pulse and hold no ``.ic`` on the tank.
     - ``tests/test_spice.py`` (a node at -584 V named, a supply over budget,
       garbled and missing output) and ``tests/test_block.py``. Bench
       ``vco`` at ``tt_1v71_cold``: fmin 3.844, fmax 4.344 GHz. ``make
       CORNER=tt_1v71_cold vco_tank``: the check names the bias cell's
       resistor at -584 V and the rerun oscillates at 4.321 GHz. The
       vertices of the crossings record.
   * - H2
     - The supply is a tuning input. At ff, 1.89 V, 125 C with low passives
       ``tuning_high`` was 4.098 GHz (4.163 GHz at 1.71 V), about
       -360 MHz/V on code 0.
     - high
     - The oscillator supply regulator, a tail set from a supply-independent
       reference, and the band judged at both temperature ends. Not built
       yet.
     - ``supply_pushing`` and ``regulator_psrr``, not built (pending key
       ``ldo``). ``tuning_high`` at the vertices in the crossings record
       (pending key ``crossings``).
   * - H3
     - The duty search ended on code 0 at ff, 1.89 V, 125 C and on code 31 at
       tt, 1.71 V, -40 C, before mismatch.
     - medium
     - The trim is five binary pull-up and pull-down legs on the driver's
       stage 3 in place of switched capacitors on node b: the code sets the
       stage's drive ratio, so code 16 drifts as an ordinary inverter does
       (failure note on the trim's drift, section Fix). The duty bench's
       first run is 16 ns, which the restart check needs at ss, 1.71 V,
       -40 C (failure note on the duty bench's first run).
     - Bench ``duty`` at the 12 vertices and four crossings, and the
       ``duty_det`` block deck there, recorded in the crossings record of the
       duty bench; ``duty_trimmed_mismatch`` at tt, slow and fast.
   * - C1
     - CI could not land on a two-core machine: 70 minutes on 8 cores, about
       285 CPU-minutes, against 120 minutes on two cores.
     - high
     - Cheaper oscillator points (a pulse start from the deck's own operating
       point, a shorter read window, the calibration inside each point
       deck), a 20 ps pump step with a tight charge tolerance, a shorter
       PFD deck, the cycles bench as one transient, the noise budget's tail
       runs in one transient, worker pools from the usable CPUs and capped
       at the one core signoff grants a run, node sets for the duty
       detector, a looser charge tolerance for the pump's spur runs alone,
       the settling run at a 100 ps largest step, identical parallel
       fingers run as one instance with ``m`` (and ``mult`` in the mismatch
       samples), no zero search in the model's and loop's pump fits, and the
       block decks beside the IP's sign-off at the lowest priority. Each cut
       checked against the figures before it.
     - The CPU table that ``.ci/run`` prints (``tools/ci_cost.py`` and
       ``tests/test_ci_cost.py``), and the CI cost note with the runs on two
       and eight CPUs. Open under the pending key ``ci-time``: the run on
       two CPUs is in the CI cost note, section Runs.
   * - J1
     - The noise budget's tail term moved 6 % at fast when the oscillator's
       read window went from 15 to 9 ns (jitter 1.325 to 1.396 ps).
     - medium
     - Every run length and read window of the budget is one setting, and
       ``benches/model.py --convergence`` doubles each in turn and fails on a
       move of 2 % or more. The kick fit's recovery tails are 0.2 and 0.6 ns
       on a baseline of order 8 (failure note on the ISF kick fit), the
       kicks start at 10 ns, where the oscillator has settled at slow, and
       the pumps' noise deck takes 8 points a decade. Every row then holds at
       tt and fast; at slow the pair's row still moves 9 % with the kicked
       run's step halved: open under the pending key ``noise-convergence``.
     - The convergence records of the noise budget note; the third, on the
       present code, at tt, slow and fast.
   * - P1
     - ``supply_pushing`` could not be met with a perfect regulator, because
       the tail is vdd/2 across res_high_po and pushes 83 to 249 MHz/V
       through the amplitude.
     - high
     - The bias cell gains ``vref``, a bandgap that does not follow vdd, and
       the tail's set point moves to ``vref``. Built; the pushing figure
       waits for the tank on vosc.
     - ``supply_pushing`` (pending key ``ldo``).
   * - P2
     - 30 dB at 10 MHz on 200 pF at 120 mV of dropout is out of reach (an
       ideal device's output resistance is under 275 Ohm there).
     - high
     - At least 200 mV across the pass device at 1.71 V, the decoupling
       sized from its measured output resistance, 20 dB binding and 30 dB as
       a stretch row. Built: 291 mV at ss, 1.71 V, -40 C, 800 pF of MOS
       decoupling.
     - Rows ``regulator_psrr`` and ``regulator_psrr_target`` in bench
       ``ldo``.
   * - P3
     - Re-sizing the proportional path moves every corner alike and cannot
       narrow the bandwidth's spread (1.74 to 1 today).
     - high
     - On vosc both varactors' bias points follow vosc alone, which holds
       over corners, so the spread fell without a change to the proportional
       path: 1.65 to 2.16 MHz over corners and temperatures with the
       complementary varactor, a span of 1.31 against the 1.6 asked for
       (model benches on baad429). The slope study kept vosc flat (failure
       note on the integral range, fifth attempt).
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` of bench
       ``model`` at every corner and temperature.
   * - P4
     - Buying the pair's margin with tail current can break the jitter row at
       fast, where the tail's term is 1.32 of 1.396 ps.
     - high
     - The accumulation device's loss was measured first: on the copy with
       11 and 11 fingers it adds about 0.2 % to the tank's loss, and fingers
       of half the width moved the margin at slow from 3.232 to 3.237. The
       margin came from the tail instead, one finger more (33 against 32),
       which leaves the jitter at fast at 0.79 ps.
     - Rows ``gm_margin`` and ``tank_gm_margin`` at slow, row ``jitter`` at
       fast, and the failure note on the integral range (sixth attempt).
   * - P5
     - A reference filtered below 10 kHz settles in tens of microseconds,
       while the sequencer waits 1 us for the bias.
     - medium
     - A start-up bypass of the filter, the wait sized from an enable
       transient at ss, 1.71 V, -40 C, and vosc's settling in the model's
       cold start. The bypass and the wait are built (2048 cycles against
       vosc's 23.2 us at worst); the model's cold start is next issue.
     - The logic bench's check that no count window opens before vosc has
       settled, in every case; the regulator's block deck (regulator note,
       section Enable transient); pending key ``ldo`` for the model.
   * - K1
     - The ``static_offset`` block deck failed at ff, 1.89 V, 125 C with the
       low passives ("singular matrix" at the bias cell's set point), and no
       pending row said so.
     - medium
     - The V/R divider moved to res_high_po, so the set point keeps a DC
       path while its foot switch is still off during the operating point's
       source stepping (failure note on the bias set point's DC path).
     - The ``static_offset`` deck at all 16 points with the bias and
       regulator decks on c04adc6, every run met (bias cell note, section
       Static offset deck over the range).
   * - K2
     - Three conventions placed a size's reason beside the wrong device for
       a reader (``duty_det``'s 190 fF reason stood over a resistor).
     - low
     - One convention in every cell: the device's own line after ``$``, or
       the line before where the reason is long. Comments only, no size,
       device or net changed.
     - The netlists with comments stripped are unchanged; the tank's LVS
       matches and ``tank_gm_margin`` stays 4.74 / 3.18 / 6.50.
   * - K3
     - The tail device's own flicker set the jitter (tail and bias 1245 of
       1325 fs at fast).
     - high
     - ``xtail`` and ``xref`` at L 1 um with the overdrive kept, 448 um2 of
       tail gate against 40, the 32:1 ratio kept; the tail's set point from
       the bandgap; the noise budget splits the tail term by source.
     - Row ``jitter`` at every corner (0.643, 0.507 and 0.903 ps at tt,
       slow and fast on c04adc6, the model bench alone, against 0.872,
       0.532 and 1.395 ps), and the noise budget note's tables before and
       after.
   * - K4
     - The range has no single record.
     - medium
     - One ``make crossings`` on one commit with the tank on vosc, the
       earlier records removed.
     - ``doc/crossings.md``: every block deck and row bench at the 16 points
       on b41ead0, every run met but the pump deck's up/dn mismatch at
       0.25 V (pending key ``crossings``).
   * - K5
     - The pumps were characterised at a reference of their own.
     - low
     - One reference constant in ``tomvara/operating.py`` for every bench
       and fit; the noise budget names the carrier its floor was given for.
     - ``tests/test_pump.py`` finds the 128.125 and 121.875 MHz periods in
       the pump deck (failure note on the pumps' reference).
   * - K6
     - ``make lock`` failed at once on a fresh clone.
     - medium
     - The tank's drawing and extraction are file targets, and every target
       that simulates the oscillator depends on the extraction.
     - ``tests/test_make.py`` runs ``make -n lock`` on a copy with no
       build folder; ``make lock`` on a fresh clone of c964ee9 ran to the
       end (hold error 10.49 ps) (failure note on make lock on a fresh
       clone).
   * - Q1
     - With the wells on vosc the varactors' gates move 0.2 to 0.55 V
       toward depletion, by a different amount at each corner.
     - high
     - The varactor characterised with its wells on vosc (edge at 0.40 to
       0.70 V of vi), then the rest points, Cint, Cp and the monitor's trips
       referred to vosc: vi at 0.4225 of vosc (0.60 V) in a window of 0.25
       to 0.95 V, vp at 0.331 of vosc (0.47 V), where the small varactor's
       gain moves least with temperature, and R at 17.0 kOhm. The pump cell's
       drivers and dummy follower re-balanced for the lower outputs (failure
       notes on the varactors on vosc and on the pump's lower window).
     - ``make vosc-study`` on 68fa0f6; ``make vi_mon`` (trips 0.954 and
       0.248 V at tt, slow and fast); rows ``bandwidth_low``,
       ``bandwidth_high`` and ``peaking`` in the model bench; row
       ``static_phase_error`` in the pump bench.
   * - Q2
     - Supply pushing has paths that bypass vosc: the bank switches' gates
       on vdd and ``vref``'s own line sensitivity.
     - high
     - ``vref`` from a bandgap, 0.22 mV over 1.71 to 1.89 V. The bank's
       switches driven by inverters on vosc (``bank_drv``), which costs the
       pair's margin 0.14 at code 15 at slow. With vosc ideal the tail's
       reference was left as the largest path (13.5 MHz/V at fast), so its
       mirror moved to L 1.5 (bias cell note, section Tail reference).
     - Row ``supply_pushing`` (5.36, 4.26 and 1.24 MHz/V at tt, slow and
       fast, the ``vco`` bench on f2ca3f6) with the ideal and vdd-tied
       figures beside it; rows ``gm_margin`` and ``tank_gm_margin`` at slow.
   * - Q3
     - A temperature slope put into the reference reaches the tail, and a
       reference's process spread can leave under 200 mV across the pass
       device at ss, 1.71 V, -40 C.
     - high
     - The reference is flat (a bandgap) and any slope goes into the
       regulator's feedback ratio only (none yet). The ``ldo`` bench runs
       each corner at its temperature and at -40 and 125 C.
     - Bench ``ldo`` (``dropout_min_mv`` 291 mV at ss, 1.71 V, -40 C,
       ``vosc_min_v`` and ``vosc_max_v`` within 1.406 and 1.448 V over eight
       points; regulator note, section Results).
   * - Q4
     - A loop bandwidth of several MHz fails either the pushing row or the
       phase margin with the oscillator off.
     - high
     - A decoupling-dominant loop (800 pF of MOS gate, crossover 11 to 17 MHz
       with the oscillator on and 1.1 to 1.9 MHz off), the divider's 150 uA
       as the minimum load, 505 to 803 uA of quiescent current.
     - Rows ``regulator_psrr`` and ``regulator_phase_margin``, and
       ``psrr_dc_db`` (at least 50.6 dB) in bench ``ldo``.
   * - Q5
     - The noise step's held runs would rail the regulator's loop, and the
       tail's noise reaches vosc through the regulator's output impedance.
     - medium
     - vosc held by a source in the held runs, the kicked run and the tail
       step. The regulator runs on the bias cell with the oscillator's
       current as its load, and its ``.noise`` on vosc reaches the phase
       through df/dvosc, measured with vi and vp moved with vosc as Cint and
       lf_prop's divider move them. The ratio of the tail's path through
       Zout to its path through df/dI is kept with the budget's details.
     - Row ``regulator`` in ``noise_budget.json`` and the noise budget note;
       row ``jitter`` at every corner.

N3 was raised as a -41 dBc reference spur from the proportional pump's
25 ps offset. The arithmetic gives about -59 dBc instead, because the ripple
pole at 16.8 MHz lies far below the reference, so the spur is judged by the
pump bench alone (rows ``reference_spur`` and ``reference_spur_mismatch``).
