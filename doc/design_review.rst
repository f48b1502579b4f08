Design review results
=====================

The twin TIA with CSDA on SKY130 follows the architecture, which was
reviewed once before any design work. A second set of cases was raised later
from the architecture and the specification, and a third from a review of the
SKY130 twin TIA itself. Each review table gives the failing case, the fix, and the
test or sign-off run that covers it in this project. A part that is not built
yet is marked open, and you can find its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With gm Rf near 1 a TIA's gain nulls between two temperatures that both pass (34 dBOhm at ss, 1.62 V, 50 C).
     - serious
     - zt is held at five temperatures at every corner and printed in the expected sense.
     - The zt row in ``signoff run`` (25 points on the extracted cell), and ``tests/test_ac_sense.py`` with flipped and nulled cells and the deck's sense against ``ZT_SENSE`` of the topology. ``wood size`` holds gm Rf >= 3 in both TIAs and the projected transimpedance above 1 mOhm at all 25 points (gm_rf_l, gm_rf_d and sense in ``wood/optimise/objective.py``), and ``tests/test_objective.py`` compares gm Rf with the device bench and the string's DC run.
   * - 2
     - The seed bandwidth of equation (1) was six times optimistic where ro is not small against Rf.
     - serious
     - Seed from (1+A)/(2 pi CinT (Rf+ro)) and print equation (1) beside it.
     - ``wood seed`` sizes from the loaded formula and prints equation (1) beside it. ``tests/test_seed.py`` holds the seed TIA's bandwidth within 30 % of ngspice on both kits (SKY130 799.7 against 818.7 MHz, SG13G2 801.3 against 806.7 MHz, in ``blocks/twin_tia/seed_KIT.md``).
   * - 3
     - The CSDA limits bandwidth at ss, 1.62 V, -40 C, where its current density is fixed by the self-bias.
     - serious
     - RL between the CSDA drains sets gain and pole by a resistance.
     - RL is in ``topology.py``. The bw and zt rows in ``signoff run`` still miss at this corner (``twin_tia_sky130:spec:bw``, ``spec:zt``).
   * - 4
     - The CSDA output was unloaded in the benches.
     - serious
     - ``load_ff`` (30 fF) on out in every bench.
     - Every deck in ``blocks/twin_tia/benches`` and the loop bench.
   * - 5
     - ngspice draws mismatch afresh at every reset.
     - serious
     - ``setseed`` before every reset in the optimiser's runner.
     - ``wood/spice/batch.py``. ``tests/test_batch.py`` shows that one seed gives equal cmrr in two trials and two seeds differ, and that a sample reached after another trial draws what a fresh run at that seed draws.
   * - 6
     - Rf drawn in several pieces but simulated as one reads 50 % low.
     - serious
     - The topology declares each resistor as the drawn string of pieces.
     - ``topology.py``, the netlist writer and ``tests/test_netlist.py``, and the resistor-string check of schematic against extracted DC resistance in ``tests/test_rstring.py`` (figures in ``doc/twin_tia_sky130_signoff.md``).
   * - 7
     - CMRR scored on 8 samples passes where 30 fresh samples fail.
     - serious
     - Score the same 30 samples over five temperatures and gate the layout on ``wood mc``.
     - The cmrr_mismatch row in ``signoff run``, and ``wood size``, which scores the same 150 samples (``tests/test_objective.py`` counts them against the locked file). ``wood mc`` is open (``wood:mc``).
   * - 8
     - A failed corner vanished in the reducer through NaN ordering.
     - serious
     - Every figure must appear once at every point, or the trial is infeasible.
     - ``wood/spice/batch.py`` and ``wood/optimise/reduce.py``. ``tests/test_batch.py`` covers a deck that prints nothing, an empty figure, a figure printed twice, NaN in the first, middle and last trial, -INF, a failed operating point and a run that stops early. ``tests/test_reduce.py`` puts NaN, None and both infinities in every place and leaves out each point in turn, for both senses.
   * - 9
     - Command benches found devices by exact net names and missed extracted pieces.
     - serious
     - Match base net names, trace strings piece by piece, fail on no match or two.
     - ``wood/benches/loop.py`` and ``tests/test_loop.py`` on a netlist in the extracted style under ``tests/cases``, and pm printed by ``signoff run`` on the extracted cell at all 25 points. The dcgain bench is open (``cherry_hooper_*``).
   * - 10
     - A locked wildcard pending row hid regressions.
     - serious
     - One pending row per specification row and fault.
     - ``signoff run`` compares ``signoff/pending`` with the lock on every run.
   * - 11
     - rf_halved could not fail zt while the CSDA gain keeps 22 dB of margin.
     - serious
     - RL makes the CSDA gain a sizing variable, and the fault stands as a listed miss if the margin stays above 6 dB.
     - The rf_halved fault in ``signoff run`` (``tests/faults/rf_halved.patch``), a listed miss (see the checks and faults of the project below).
   * - 12
     - A planted code fault ran the installed console script.
     - moderate
     - Fault tests run as ``python -m pytest`` from the copy root.
     - ss_dropped and minmax_swapped in ``signoff/twin_tia_sky130.toml`` run ``python3 -m pytest`` with ``tests/test_cli.py::test_wood_runs_from_this_tree``.
   * - 13
     - No release could be cut while SG13G2 and Cherry-Hooper rows stand.
     - moderate
     - A release needs an empty pending list.
     - ``signoff/pending``.
   * - 14
     - CMRR referred to the source current reads 3 dB high.
     - moderate
     - Refer both transimpedances to the current at the diodes.
     - ``blocks/twin_tia/benches/cmrr.sp`` divides by v(pole), the common current at each diode.
   * - 15
     - Commands took no seed, kit or block.
     - moderate
     - Every command takes ``--kit`` and ``--block``, and bad input exits with one line.
     - ``wood signoff``, ``wood seed`` and ``wood.spice.netlist`` (``tests/test_netlist.py`` and ``tests/test_seed.py`` with ``nokit``, unknown blocks and bad specs). ``wood size`` refuses an unknown engine, kit or block and a count below 1 (``tests/test_size.py``), and its seed defaults to 1 and is logged. The commands of ``wood mc``, ``wood layout`` and ``wood views`` are open.
   * - 16
     - CI planned at 30 minutes on 8 cores could pass 60 on 2.
     - moderate
     - Budget 20 minutes on 8 cores and 55 on 2.
     - The CI log prints the time of ``make test``. Second review case S3 gives the measured times.
   * - 17
     - Six names of ddnwpsub read 8 % low.
     - moderate
     - Evaluate the whole subcircuit.
     - ``wood/photodiode.py`` walks the whole ddnwpsub subcircuit, its corner diode and its ``xd`` expressions included. ``tests/test_photodiode.py`` holds it within 2 % of ngspice AC on both kits (264.39 fF at 0.6 V on SG13G2, 22.18 fF of it in the corner diode).
   * - 18
     - Kept plots grow memory by 22 MB a trial.
     - moderate
     - ``destroy all`` after each trial.
     - ``wood/spice/batch.py`` ends every trial with ``destroy all``.
   * - 19
     - ``.lib`` loading took 7 to 10 s a run.
     - moderate
     - Explicit includes, one file at a time.
     - ``wood/kits/sky130.py``.
   * - 20
     - The supply current at ff is 79 times that at ss cold.
     - moderate
     - idd stays a stretch row.
     - The idd row in ``signoff run``.
   * - 21
     - The diode capacitance was taken at 0.9 V, not at the trip point.
     - moderate
     - The seed uses the computed trip point.
     - ``wood seed`` takes the capacitance at the trip point of an inverter with its input tied to its output (0.9006 V on SKY130, 0.6000 V on SG13G2 at tt, 27 C).

Checks and faults of the project
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Item
     - What it covers
     - Status
   * - ``make check-guard``
     - The p+ substrate ring round every device, as the README describes it.
     - Passes on the built cell and fails on the drawn test cases (``tests/test_guard_ring.py``).
   * - in_out_short
     - A metal wire from inl to out must fail lvs.
     - Caught by lvs (the ports inl and out are shorted).
   * - guard_ring_gap
     - A 1 um gap in the ring must fail ``make check-guard``.
     - Caught, with the gap's place in um.
   * - rf_halved
     - Halved Rf pieces must fail the zt row.
     - Caught. With Rf halved, zt falls to 57.8 dBOhm at ss_rlow, -40 C (signoff run on commit 1d3ab5e).
   * - dark_rf_open
     - The dark TIA's Rf removed must fail the cmrr row.
     - Caught on cmrr_tt_ff, because the whole cmrr row already fails at ss. With rfd removed, cmrr falls to about -6 dB at every point.
   * - areamodel bench
     - The area model of ``wood/area.py`` against the bounding box of the built cell (area_model row, 25 %).
     - Met at 1.417 % on SKY130 (cell 2021.8 um2, signoff run on commit 1d3ab5e). The hand sums of one resistor piece and one transistor are in ``tests/test_area.py``. SG13G2 waits for its layout.
   * - photodiode capacitance
     - The model-card capacitance against ngspice AC of the same subcircuit at the same bias, within 2 %.
     - ``tests/test_photodiode.py`` on both kits at two biases at tt and at two other corners.
   * - seed cross-checks
     - The seed TIA's bandwidth and the seed's input noise against ngspice at tt, 27 C, within 30 %.
     - ``tests/test_seed.py`` on both kits. The figures are in the README and in ``blocks/twin_tia/seed_KIT.md``.
   * - ss_dropped
     - The objective with no ss point must fail its own test.
     - Caught by ``tests/test_objective.py`` in the patched copy.
   * - minmax_swapped
     - The reducer with min and max swapped must fail its own test.
     - Caught by ``tests/test_reduce.py`` in the patched copy.
   * - SG13G2 faults
     - rf_halved on zt and dark_rf_open on cmrr, on the schematic.
     - dark_rf_open is caught. rf_halved is a listed miss (68.9 dBOhm with the fault). in_out_short and guard_ring_gap wait for the SG13G2 layout.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Result
     - Fix
     - Covered by
   * - S1
     - CMRR under mismatch was held only at tt. On the hand point the nominal CMRR at ss_rhigh, 85 C is 32.1 dB, and 30 fixed-seed samples there reach 29.7 dB on the schematic (``signoff sim ... cmrr --schematic``), while all 150 samples at tt pass. The case holds, at a corner other than ss cold, where the nominal CMRR already fails.
     - held
     - A project row, cmrr_mismatch_corners, runs the 30 samples at every corner at its own temperature. The optimiser and ``wood mc`` must score the same points.
     - The cmrr_mismatch_corners row in ``signoff run`` (``twin_tia_sky130:spec:cmrr_mismatch_corners``), and ``wood size``, which scores the same 150 samples.
   * - S2
     - The piece count of a string is a design variable that ``alterparam`` cannot change.
     - held
     - The optimiser groups each batch by its piece counts and writes a netlist for each group.
     - ``wood/optimise/objective.py``. ``tests/test_objective.py`` scores a batch of two trials with 2 and 3 Rf pieces, and ``tests/test_rstring.py`` shows that the simulated DC resistance follows a changed count.
   * - S3
     - The CI budget covered one twin TIA run, but four configurations are planned.
     - held as a planning case, with measured times lower than the case assumed
     - Budget the sign-off runs together and size the benches to that. The benches use one AC point for cmrr and one transient of three PRBS periods for the eye.
     - With the SKY130 twin TIA as the only configuration, ``.ci/run`` on a clean clone took 5.9 min on 8 cores (commit 336f330, ``make test`` 342 s) and 14.3 min on 2 (``taskset -c 0,1``, commit 4a1b420, ``make test`` 850 s, of which the sign-off spec check took 722 s and its faults 48 s). That leaves about 40 min on 2 cores, within the architecture's CI budget of 55 min, for the three configurations not built yet.

Review of the SKY130 twin TIA
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Sizing values were not checked, so wn = -40, nf = 0 and other bad values were written or crashed the writers.
     - Every value is checked against the kit, and a bad one stops the writers with one line naming the file, key and value (README, Sizing file).
     - ``tests/test_sizing.py``
   * - R2
     - ``make layout`` passed on a stale GDS after a Tcl error.
     - The GDS and parameter file are removed before Magic runs, and Magic's output is searched for errors.
     - ``tests/test_layout_build.py``
   * - R3
     - The loop bench ignored the loop's sign, so a positive-feedback loop printed 232.6 deg.
     - The bench refuses a loop whose loop gain has a real part of 0 or less at the lowest frequency, or a margin outside 0 to 180 deg. The twin TIA's own margin at tt, 27 C is compared with an open-loop run broken at the inverter end of Rf, with a replica of the Rf string, diode and gate load on the inverter output.
     - ``tests/test_loop.py`` (``test_positive_feedback_fails``, ``test_margin_out_of_range_fails``, ``test_bench_refuses_positive_feedback`` on ``tests/cases/loop_positive.spice``, and ``test_margin_agrees_with_open_loop_break`` within 3 deg)
   * - R4
     - The guard-ring check passed 1 to 3 missing contacts in a row on a straight side.
     - Straight sides are held to one cut pitch (0.34 um for licon) and corners and junctions to twice the contact inset plus a pitch (1.28 um).
     - ``tests/test_guard_ring.py`` (1, 2 and 3 missing licon and every other licon on drawn sides, 1 to 3 missing in the built cell, and cases just inside and just past both bounds). One licon missing next to a corner still passes, a listed miss (``test_licon_missing_next_to_corner_fails``).
   * - R5
     - The guard-ring check never looked at mcon.
     - The mcon along the ring are checked as the licon are, on their own pitch (0.36 um) and corner bound (1.32 um). A short gap is named by its direction along the ring, so a 0.01 um li1 gap reads as the top side.
     - ``tests/test_guard_ring.py`` (no mcon, missing mcon on a side and past each bound, all 525 mcon removed from the built cell, and the 0.01 um li1 gap)
   * - R6
     - The tree test compared the package with a root derived from the package.
     - Compare with the test file's own tree.
     - ``tests/test_cli.py`` (``test_tree_check_catches_another_tree`` runs the check against a package from another tree and expects it to fail)
   * - R7
     - Two pytest runs in one tree raced on signoff's extraction folder.
     - Each run extracts into its own folders.
     - ``tests/test_rstring.py`` (``test_two_runs_in_one_tree_do_not_meet``)
   * - R8
     - The resistor-string end node depended on the hash seed.
     - The end net with the shortest name is chosen, and names of equal length are ordered by name. The string tracer builds its net groups in name order.
     - ``tests/test_rstring.py`` (``test_tied_end_names_give_one_value`` on ``tests/cases/rstring_tie.spice`` under PYTHONHASHSEED 1 to 8)
   * - R9
     - The eye bench judged only a relative opening, so a 1.5 uV swing gave 70 %, and a bit rate of nan or inf crashed it.
     - The swing floor and the setting checks of the eye post script (README, Benches).
     - ``tests/test_eye.py``
   * - R10
     - ``tests/test_ac_sense.py`` only asserted that zt was below 60 dBOhm, where the README gives exactly -60 dBOhm.
     - Assert -60 dBOhm.
     - ``tests/test_ac_sense.py``

Review of the sizing tool
-------------------------

A third review ran ``.ci/run`` on a clean clone of 5cb41ef, ran the README's sizing
command on SG13G2, probed ``wood seed`` and ``wood size`` with bad input,
interruptions and planted mutations, and held the seed's equations against the paper
and the kits' model cards. Its findings on the plan about screened trials and run
identity, 22 to 24, are listed with it, and N1 was found while the mismatch samples
were moved into shared processes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The noise deck with its output node misspelt (``noise v(nowhere)``) printed ``in_rms_na = 0`` with no error, so the trial was feasible and signoff would have passed the row.
     - Each deck prints a figure only where it measured one, and a ``not printed`` line in its place otherwise: zero output noise (ngspice makes the missing node and integrates exactly 0 there), no response at 1 MHz, a failed bw measure, zero common or differential response, idd not above 0. The objective drops a positive figure (in_rms_na, bw_mhz, idd_ma, pm_deg, rf_ohm, the gmrf gm figures) that reads 0 or below and names it.
     - ``tests/test_bench_guard.py``: every deck with its output misspelt and held at 0 V, the supply moved off the cell, a failed bw measure, the objective just past 0 both ways, and on a copy with ``noise v(nowhere)`` both ``wood size`` (in_rms_na in the trial's problems) and ``signoff sim ... noise`` (no figure, exit 1). The decks' figures are unchanged on both kits (``signoff sim`` before and after, byte-identical).
   * - T2
     - A bad ``--storage`` or ``--seed -1`` emptied the last run's log, left its ``best_sizing.toml`` and ended in a traceback with exit 1.
     - Every option and input is checked, and the objective built, before any write. Each run has its own folder named by block, kit, engine, method and seed, with a header ``run.toml``. ``best_sizing.toml`` is removed at the start and written at the end, and names its log.
     - ``tests/test_resume.py`` (``test_a_bad_option_keeps_the_last_run``: eight bad options, the folder's bytes unchanged; the run folder name and the header)
   * - T3
     - A ``variables.toml`` without a group ran the whole budget with every trial not drawn, and a misspelt ``[guard]`` key gave a band of 0 without a word, so the ``*_tt_ff`` rows ran with no band.
     - The variables are checked against the groups and keys that ``topology.py`` needs, and every scored row must have a band. ``X_tt_ff`` takes the band of X.
     - ``tests/test_space.py`` with the ``tests/cases/variables_*.toml`` inputs, and a ``wood size`` run on a copy that stops with one line and writes nothing
   * - T4
     - SIGTERM left asked Optuna trials running in the storage, and SIGINT ended in a 37-line traceback.
     - Both signals fail the asked trials, stop ngspice (``batch.terminate_all``), keep the log to the last finished batch, print one line and exit 130 or 143.
     - ``tests/test_resume.py`` (real signals to a ``wood size`` child on each engine, no trial left running), ``tests/test_batch.py`` (a stop from another thread)
   * - T5
     - A run could not be resumed, and joining a shared study with the same seed simulated the earlier points again.
     - ``--resume`` replays the engine from trial 1 with the same seed and answers logged trials from the log.
     - ``tests/test_resume.py`` (a run of 8 stopped after 4 and resumed writes the log of an uninterrupted run, on every engine; a resume after an edit of ``variables.toml`` and other differences is refused)
   * - T6
     - A deck that loops forever stalled the whole run.
     - ngspice's iteration limits are written into every batch deck at their default values, and each process runs under a stall guard of 300 s. The unfinished trials of a stopped process run again one by one, so only the stalled trial fails.
     - ``tests/test_batch.py`` (``tests/cases/batch_stall.spice`` with trial 0, 1 or 2 of 3 looping, a lone stalled trial, a stalled child process). 670 batch logs of 8 trials on both kits were byte-identical before and after.
   * - T7
     - Five mutations passed every test of their file: the top grid value dropped, a finger width read as the total, the upper value taken on a tie, an unscored margin read as 0, and the TIA ring sized by the taller row.
     - Tests with grid ends written out, the seed's first trial from its own file, an exact tie, an unscored constraint in both orders, and unequal n and p heights in both orders.
     - ``tests/test_space.py`` and ``tests/test_area.py`` apply each mutation, as a patch under ``tests/faults/mutation_*.patch``, to a copy and expect its tests to fail.
   * - T8
     - The seed's input noise used equation (2), which holds for gm Rf >> 1, at gm Rf = 4.34 and 3.70, so its TIA noise was 23 and 27 % low in rms.
     - The TIA noise is referred through the exact transimpedance, (gm Rf/(gm Rf - 1))^2 times equation (2) in power, with equation (2) printed beside it.
     - ``tests/test_seed.py``: a small-signal TIA in ngspice (``tests/cases/seed_noise_small_signal.spice``) matches the exact referral within 2 % and lies 1.885 times above equation (2) in power; the seeds' noise is within 30 % of the noise bench (SKY130 200.0 against 187.8 nA, SG13G2 249.8 against 239.4 nA).
   * - T9
     - ``--jobs`` and the tests took ``os.cpu_count()``, which reads 8 under ``taskset -c 0,1``.
     - The default is the cores the process may run on (``os.sched_getaffinity``).
     - ``tests/test_resume.py`` (``test_jobs_default_to_the_cores_this_process_may_run_on``)
   * - T10
     - A batch below an engine's population and a start point off the grid were changed without a word.
     - Both are printed.
     - ``tests/test_resume.py`` (``test_a_batch_below_the_population_is_raised_and_said``, ``test_each_move_of_the_start_point_is_printed``)
   * - T11
     - The SG13G2 area model counted a gate-contact head that the SG13_dev PCell does not draw (4.148 against 3.89 um2 for a 2-finger nmos).
     - The head is kept, because the PCell leaves every gate without a contact and the cell must add one. The difference is named in the test that compares model and PCell.
     - ``tests/test_area.py`` (24 units drawn with the PCells in KLayout, and the rppd piece). Fingers below 0.30 um are drawn wider than the model counts, a listed miss (``test_sg13g2_narrow_fingers_against_the_pcells[0.29]``).
   * - T12
     - The sign-off report read "area_model not measured", and the README called the SKY130 photodiode card by a name that usually means the p+ to n-well diode.
     - The report gives the area model's error, and the README says which junction the card holds.
     - ``doc/twin_tia_sky130_signoff.md``, README
   * - 23
     - A resumed run could not repeat an uninterrupted one, because the samplers keep their state in memory.
     - Resume replays the engine from trial 1 with the same seed, and the header stores the total budget.
     - As T5.
   * - 24
     - Runs were named by kit, engine, sampler and seed only, so two blocks shared a run, and a resume after an edit of the search space read old indexes as new sizes.
     - The run folder carries the block, and the header holds the totals, the start file and the hashes of the search space, limits and rows. A resume refuses any difference.
     - As T2 and T5.
   * - 22
     - A screened trial could rank above a measured one. Trial 136 of the 200-trial SG13G2 run, measured, falls short by 0.124 in all, and a trial screened out for a nominal bw of 375 MHz would fall short by only 0.113 with the nominal cmrr margin as its mismatch stand-in.
     - Each mismatch row of a screened trial takes the lesser of the nominal cmrr margin and the margin of the row that screened it. A screened trial is never feasible, and every fully run trial ranks ahead of every screened one, so a screened trial is the best sizing only when every trial was screened.
     - ``tests/test_screen.py`` (the review case gives a shortfall of 0.225 against the measured 0.124, where the nominal stand-in alone gave 0.1125; equal nominal margins with sample cmrr of 0, 20 and 45 dB; every row just inside and just outside its band in both senses; a feasible trial is never screened), ``tests/test_size.py`` (no engine ends on a screened trial)
   * - N1
     - On SKY130 the batch runner's mismatch samples never matched signoff's: a size written as a ``.param`` expression on a device line draws other samples (one ``w={40.4}`` moved sample 4 at tt from 38.97 to 37.42 dB), so none of the 150 tt samples of the parametric netlist equalled ``signoff sim ... cmrr --schematic --samples 30``. SG13G2 was not affected.
     - The samples of a trial run on its netlist written with numbers, 30 samples a process, each with ``setseed`` before every ``reset`` and no ``.option seed``.
     - ``tests/test_objective.py`` (all 150 tt samples against ``tests/fixtures/signoff_cmrr_samples_sky130.csv``, and the SG13G2 test at 275 points unchanged), ``tests/test_batch.py`` (one seed twice gives equal Rf, two seeds differ, in one process)

Review of the sizing steps
--------------------------

The plan's review of the sizing steps raised two findings, 25 and 26, against the
sizing-quality work. Both are built, and the runs that measured them are named in each
row. N2 was found while the seed's cell bandwidth was checked against ngspice, and it is
open. The sizing runs themselves are recorded in ``doc/sizing_quality.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 25
     - The guard bands of the mismatch rows were 1 dB, sized to nothing measured, while the extracted cell draws its mismatch afresh. On the committed SKY130 cell, ``signoff run signoff/twin_tia_sky130.toml --only spec --seed 11`` put the worst of 30 samples at tt, 0 C 1.20 dB below the objective's schematic draw, and the worst of cmrr_mismatch_corners at ff_rhigh, -40 C 2.10 dB below it. Extraction cost up to 14.0 % of the bandwidth (tt, 85 C), where the bw band was 20 MHz (5 %).
     - The bands of cmrr_mismatch, cmrr_mismatch_corners and bw are now 1.5 dB, 2.5 dB and 70 MHz, the largest drop over both kits and both new seeds rounded up to 0.5 dB, and the bw loss applied to a schematic figure (400/(1 - 0.140) - 400 = 65.1 MHz, rounded up to 10 MHz). No band was lowered. A point is checked with two new seeds before it is committed.
     - ``doc/guard_bands.md`` (signoff runs at the default seed and seeds 11 and 12 on both kits, commit 9908223), ``bench/guard_spread.py`` and ``tests/test_guard_spread.py``
   * - 26
     - Each MOS group had one length for its n and p devices. At ss_rlow, -40 C the SG13G2 nfet drives most current per um at 0.5 um and the pfet at 0.2 um (gate and drain at 0.54 V), and the SKY130 pfet's threshold rises with length while the nfet's falls, so one length cannot serve both, and a study without that lever could call the slow corners out of reach.
     - ``ln`` and ``lp`` in every MOS group of the sizing files, ``variables.toml``, the netlist writers and the area model. A sizing file with one ``l`` in a MOS group is refused with one line. The seed picks each type's length at the weak corner (README, Seed, step 1).
     - ``tests/test_netlist.py``, ``tests/test_sizing.py``, ``tests/test_space.py``, ``tests/test_area.py`` (distinct lengths reach each device type, one ``l`` is refused, the area grows with ``lp`` alone). The committed SKY130 netlist, GDS (``strmcmp``) and area figure are unchanged, and ``tests/cases/sizing_sky130_split_lengths.toml`` (tia 0.2/0.15, csda_pair 0.3/0.15, csda_tail 0.55/0.45 um) passes DRC and LVS with an area model error of 1.4 %.
   * - N2
     - The seed's CSDA two-port (``csda_ports``) is measured at 1 MHz, where the common source nodes ps and ns drop out, so its pole never includes them. On SKY130 its response dips to 0.766 of the low-frequency gain near 1.5 GHz and rises again, so the pole search ends on its 1 THz bound at every scale, and the stack budget (README, Seed, steps 5 and 6) picks the SKY130 stack on that bound (tails 0.2 of the pairs at 0.3 um, pole scale 0.0458). The drawn SKY130 CSDA falls 3 dB at 502.9 MHz, under its 566.2 MHz target. The cell's predicted bandwidth was 1673 MHz against 498.7 MHz simulated.
     - The cell's bandwidth in the seed report now comes from an AC run of the drawn CSDA and a TIA loaded by it (479.8 MHz against 498.7 MHz on SKY130, 544.0 against 553.5 MHz on SG13G2), checked at 30 %. The stack choice itself is not changed yet, because that changes ``seed_sky130.toml``. It is open for the SKY130 slow-corner work, where the seed is sized again.
     - ``tests/test_seed.py`` (the cell's bandwidth on both kits, the loaded TIA's pole, the first 3 dB fall of two poles in both orders and just past the level)
   * - N3
     - At 1.62 V, which the locked corners give ss only, the CSDA tails' thresholds (1.80 V at tt, -40 C) exceeded the supply.
     - Each CSDA device at its lowest-threshold length, named devices only. bw_low_supply stays pending.
     - ``*_low_supply`` rows, ``tests/test_devices.py``.
   * - N4
     - Extraction took 24 % of bw, which missed at tt_rhigh, -40 C and warm ss; noise missed at tt_rlow, 1.62 V, -40 C.
     - p tail 0.23 um, n tail 0.6 um, RL 10 um, wider TIA and pairs.
     - ``*_tt_rcorners`` rows.
