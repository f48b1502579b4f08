# Wood

Wood sizes an inductorless optical receiver front end that sits behind an on-chip differential n-well photodiode, lays the cell out and hands it to sign-off. The first block is the twin inverter TIA with a complementary self-biased differential amplifier (CSDA), designed on SKY130 and on SG13G2, after C. Hermans and M. S. J. Steyaert, "A High-Speed 850-nm Optical Receiver Front-End in 0.18-um CMOS" (Section III, Fig. 4).

## The twin TIA

| Port | Direction | Description |
|---|---|---|
| inl | input | cathode (n-well) of the illuminated junctions |
| ind | input | cathode (n-well) of the dark junctions |
| out | output | CSDA output, single ended, drives 30 fF |
| vdd | supply | 1.62 V to 1.98 V on SKY130 (1.8 V nominal), the range of its sign-off corners, and 1.2 V on SG13G2. On SKY130 bw fails at ss from -40 C up to 50 C with high resistors and up to 27 C with low resistors, and noise and cmrr fail at ss at -40 C. At -40 C bw fails at tt for any supply under 1.76 V (1.74 V with typical resistors) and at ff for any supply up to 1.70 V, and at 0 C at tt for any supply under 1.68 V |
| vss | supply | ground and substrate |

Each TIA is a CMOS inverter with a feedback string Rf of poly resistor pieces (res_high_po on SKY130, rppd on SG13G2). The CSDA is the Bazes amplifier with a load string RL between its two drain nodes (vb and out). The transimpedance is positive in the sense of the benches, so out rises when photocurrent is drawn from inl into the illuminated diode. The photodiode is not part of the cell. The benches build each junction from the locked geometry (5 fingers of 3 um by 50 um) with the `photodiode` subcircuit that the sign-off configuration includes: `benches/photodiode_sky130.inc` uses the kit's card `sky130_fd_pr__model__parasitic__diode_pd2nw`, and `benches/photodiode_sg13g2.inc` uses ddnwpsub. Despite its name, that SKY130 card is not the p+ to n-well diode of a p device (`sky130_fd_pr__diode_pd2nw_05v5`). It holds the n-well junction: its sidewall and grading parameters are those of the kit's p-substrate to n-well card (`sky130_fd_pr__model__parasitic__diode_ps2nw`), and its area capacitance is 9e-5 F/m2 against that card's 9.155e-5 F/m2. (The comment above the card in `libs.tech/combined/continuous/models_diodes.spice` calls it the n-well to isolated p-well diode.) SG13G2 has no plain n-well to substrate diode model, so the n-well to substrate junction of its isolation box (ddnwpsub) is the nearest one that the kit gives.

## Set-up and use

You need Python 3.11, ngspice, Magic, KLayout, the sky130A and ihp-sg13g2 PDKs under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | installs the package, writes the netlist, draws the layout and runs `signoff run signoff/twin_tia_sky130.toml` |
| `make test` | installs the package and its test tools, draws the layout, runs the guard-ring check and pytest, then signs off both kits and prints `signoff/pending` |
| `make netlist` | writes the schematic netlist (`KIT=sg13g2` for SG13G2) |
| `python -m wood seed --kit KIT --spec specs/twin_tia.toml` | writes the seed point and its report (see Seed) |
| `python -m wood size --kit KIT --engine optuna --trials 200` | searches the sizing of least area that meets the specification at every corner (see Size) |
| `python -m wood layout --kit sky130 [--sizing FILE]` | draws a sizing to `build/gds/twin_tia.gds`, prints its size against the area model and writes its picture (see Layout) |
| `make layout` | runs `wood layout` on the committed sizing (`SIZING=FILE` draws another) |
| `python -m wood mc --runs 30` | runs 30 fixed-seed mismatch samples at every corner and temperature and prints the yield of every binding row (see Mismatch yield) |
| `make mc-full` | extracts the SKY130 cell and runs `wood mc --runs 30 --extracted` on it, a long run outside CI |
| `make check-guard` | runs the guard-ring check on the built GDS |
| `make clean` | removes `build/` and `runs/` |

`make test` is the project's test command, and pytest shows the progress lines of each test as it runs. `make layout` removes the old GDS first, keeps Magic's output in `build/layout/twin_tia_sky130.magic.log`, and fails when Magic reports an error or writes no GDS. If you run the layout script by hand, point `WOOD_LAYOUT_PARAMS` at the parameter file that `wood.layout.params` writes. `python -m wood signoff --kit sky130 --block twin_tia` builds and then runs `signoff run` with its output and exit status untouched. On SG13G2 (`--kit sg13g2`) the cell is not laid out yet, so it writes the netlist only and every row is held on the schematic.

| File | Contents |
|---|---|
| `blocks/twin_tia/topology.py` | devices, nets, resistor strings and dummies |
| `blocks/twin_tia/sizing_sky130.toml`, `sizing_sg13g2.toml` | the sizing points |
| `blocks/twin_tia/twin_tia_sky130.spice`, `twin_tia_sg13g2.spice` | the schematic netlists, written by `wood.spice.netlist` |
| `blocks/twin_tia/seed_sky130.toml`, `seed_sg13g2.toml` and their `.md` reports | the seed points, written by `wood seed` |
| `specs/twin_tia.toml` | the seed's margins and device shapes |
| `blocks/twin_tia/benches/` | the ac, noise, cmrr and eye decks, with `fixture.inc` (supply, load and photodiode junctions) and `prbs7.inc` |
| `blocks/twin_tia/layout/twin_tia_sky130.tcl` | the Magic script that places and wires the cell |
| `wood/layout/sky130.tcl` | the kit's Magic drawing library, with rule values read from Magic's sky130 ruleset and device generators |
| `signoff/twin_tia_sky130.toml`, `twin_tia_sg13g2.toml` | the sign-off configurations |
| `doc/hand_sizing.md` | the hand calculation of the sizing point |
| `doc/twin_tia_sky130_signoff.md` | the sign-off figures of the extracted cell |
| `doc/twin_tia_sg13g2_signoff.md` | the SG13G2 hand point and its figures on the schematic |
| `doc/design_review.rst` | the findings of the design reviews and what covers them |
| `doc/guard_bands.md` | the spread of the mismatch rows under fresh draws, the bandwidth lost to extraction, and the guard bands they support |
| `doc/matching.md` | the kits' Pelgrom coefficients and the predicted cmrr spread against signoff's samples |
| `doc/sizing_quality.md` | the SG13G2 sizing runs of every engine and the random baseline |
| `doc/supply_drop.md` | the mirrored CSDA wiring, the supply drop at the transistor sources and the extracted supply current |
| `doc/mc.md` | the `wood mc` guide, its cmrr and Rf spread against signoff and the hand sizing, and the yield of `make mc-full` |

## Sizing file

The netlist and layout writers check every value of the sizing file against the kit before they write anything.

| Value | SKY130 | SG13G2 |
|---|---|---|
| every value | a finite number above 0 | a finite number above 0 |
| counts (`nf`, `pieces`) | whole numbers | whole numbers |
| MOS lengths (`ln` of the n devices, `lp` of the p devices) | 0.15 um or more | 0.13 um or more |
| finger width (`wn` or `wp` over `nf`) | 0.42 um or more | 0.15 um or more |
| resistor piece width (`piece_w`) | 0.35, 0.69, 1.41, 2.85 or 5.73 um | 0.5 um or more |
| resistor piece length (`piece_l`) | 0.5 um or more | 0.5 um or more |

Any other value stops the writer with one line that names the file, key and value, and nothing is written.

Each MOS group (`tia`, `csda_pair`, `csda_tail`) gives the lengths of its n and p devices apart, as `ln` and `lp`, because the slow corner needs both levers (the nfet's threshold falls with length on both kits, while the pfet's rises on SKY130 and falls more slowly on SG13G2). A sizing file that still gives one `l` in a MOS group is refused with a line that names the file and the group and asks for `ln` and `lp`, so an old file is never read as one of them.

Every MOS device is the kit's standard device of its type: sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 on SKY130, sg13_lv_nmos and sg13_lv_pmos on SG13G2. A sizing file or `variables.toml` that names a threshold (`vtn`, `vtp`) is refused like any other unknown key.

## Seed

`python -m wood seed --kit sky130 --spec specs/twin_tia.toml` (or `--kit sg13g2`) sizes the twin TIA and its CSDA from the hand equations and writes the seed point that the optimiser starts from, `blocks/twin_tia/seed_KIT.toml`, with its report `blocks/twin_tia/seed_KIT.md`. Both are generated files, so you run the command again rather than edit them. The rows' limits and the load come from the locked limits, and the spec holds only the seed's margins and the device shapes. The seed is sized from tt equations and then takes the two steps that the slow, cold corner (ss_rlow, -40 C) and mismatch ask for: the stack budget of the CSDA and the matching of the devices that set cmrr. The remaining corners are left to the optimiser.

| Option | Default | Meaning |
|---|---|---|
| `--kit` | sky130 | sky130 or sg13g2 |
| `--block` | twin_tia | the block folder under `blocks/` |
| `--spec` | (required) | the seed spec, `specs/twin_tia.toml` |
| `--output` | the block's folder | where the seed and its report are written |
| `--work` | `build/seed/KIT` | the ngspice run folders |

A missing or garbled spec, an unknown kit or block, or a failed simulation stops the command with one line and exit status 2, and nothing is written. The report prints the terms of each step.

1. Each device type takes, from the spec's list of lengths, the length that drives the most current at ss_rlow, -40 C with gate and drain at half that corner's supply. The TIAs and the CSDA pairs use these n and p lengths.
2. The TIA devices are swept at Vds = VDD/2 at tt, 27 C, at ss_rlow and at ff_rlow (current density, gm/Id, gm, gds, cgg and fT per um of width).
3. The p to n width ratio is the ratio of their currents at VDD/2. An inverter with its input tied to its output gives the trip point at tt and at ss_rlow, -40 C, and the photodiode capacitance at the tt reverse bias comes from the kit's model cards.
4. Rf and the inverter width are solved together, so that the TIA's own transimpedance (A Rf - ro)/(1 + A) carries its share of zt and the loaded bandwidth (1 + A)/(2 pi CinT (Rf + ro)) reaches the stage target. Equation (1) of Hermans and Steyaert (Section III), A/(2 pi CinT Rf), is printed beside it as its limit for ro << Rf. The inverter is then widened where gm Rf at ss_rlow, -40 C (gm at that corner's trip point, Rf at its resistor corner) falls below the spec's `gm_rf_weak`.
5. The stack budget. A unit CSDA with its pairs at the step 1 lengths and both inputs at the weak-corner trip point is run at ss_rlow, -40 C for every tail length and tail-to-pair width ratio of the spec. Those whose tails both keep the spec's `tail_headroom` across drain and source are run again at tt. Under a common-mode input both TIA outputs move together, and vb and out follow each other, so the cell's cmrr is the CSDA's differential gain over its common-mode gain, and the common-mode gain depends on neither RL nor the scale. Each candidate's gain is the larger of the split's and the common-mode gain times the cmrr row plus the spec's `cmrr_db`. The candidate whose least scale for that gain and the output pole has the least gate area is taken. Rf keeps the split's share, so zt rises above its target with the gain.
6. The chosen CSDA is scaled: the least scale whose output pole into `load_ff` keeps the two stages in cascade where two equal poles at the stage target would put them at tt, and at `bw_weak` times the bw row at ss_rhigh, -40 C (the weak-corner devices with the high resistors, the TIA's pole there from the same loaded formula), with RL set for the tt gain at each scale. It is then widened, if needed, until the predicted input noise is within the spec's share of the noise row, or within the row itself when the TIAs alone exceed the share.
7. The noise of each TIA is referred to its input through the TIA's own transimpedance. Rf feeds current forward against gm, so both terms of equation (2) of the same paper are multiplied by (gm Rf/(gm Rf - 1))^2, while ro and the output load drop out. The inverter devices' measured drain noise (flicker included) stands in place of gamma 4 kT gm. Equation (2) is printed beside the result as its limit for gm Rf >> 1. The dark TIA's noise and the CSDA's own noise are added, both referred to the illuminated input. The noise bench drives that input only, and the CSDA's gain from tial differs from its gain from tiad.
8. The matching step (see Matching). The cmrr bench's sensitivity to every gate offset and every Rf string's dR/R is simulated on the sizing of steps 1 to 7, and the TIAs, the CSDA pair and the Rf strings get the least total area that brings the predicted worst of 30 samples at tt, 27 C to the cmrr_mismatch row plus the spec's `cmrr_mismatch_db`. Where the nominal cmrr or the grids leave that out of reach, the report says so and names the target it took instead.
9. The equations' sizing (before step 8) is simulated at ss_rlow, -40 C for the CSDA tails' drain-source voltages, and at tt, 27 C with the committed ac and noise benches and with one TIA on its photodiode.

`tests/test_seed.py` holds the TIA bandwidth, the input noise and the cell's bandwidth within 30 % of ngspice on both kits and checks that the committed seed files are what the command writes today. It also runs a small-signal model of one TIA in ngspice (`tests/cases/seed_noise_small_signal.spice`, with gm, ro, Rf, CinT and noise sources of known density). At gm Rf = 3.68 its input noise matches the exact referral within 2 % from 1 MHz to 1 GHz and lies 1.885 times above equation (2) in power. These are the committed seeds' figures (`blocks/twin_tia/seed_KIT.md`).

| Figure at tt, 27 C | SKY130 predicted | SKY130 simulated | SG13G2 predicted | SG13G2 simulated |
|---|---|---|---|---|
| TIA bandwidth | 1673 MHz | 1653 MHz | 1503 MHz | 1515 MHz |
| input noise | 200.0 nA | 155.4 nA | 131.3 nA | 124.5 nA |
| input noise with equation (2) in place of the exact referral | 199.1 nA | 155.4 nA | 119.6 nA | 124.5 nA |
| zt of the cell | 70.00 dBOhm | 70.46 dBOhm | 80.02 dBOhm | 80.42 dBOhm |
| bandwidth of the cell | 479.8 MHz | 498.7 MHz | 544.0 MHz | 553.5 MHz |
| CSDA tails at ss_rlow, -40 C (p, n) | 198.1, 136.0 mV | | 118.2, 151.6 mV | |

On both kits the inverter width is set by gm Rf at ss_rlow, -40 C rather than by the pole at tt, so the TIA's own bandwidth lies far above its target. The SG13G2 CSDA takes a gain of 6.34 for the cmrr row, and its zt rises to 80.0 dBOhm. The cell's bandwidth is predicted from the two stages in cascade. Each TIA carries its own drain capacitance and the CSDA's input capacitance (taken at the bw row's frequency) on its output, and the CSDA's pole into the load comes from an AC run of the drawn CSDA with both inputs at the trip point, driven in opposite phase. The CSDA two-port that steps 5 and 6 size with is measured at 1 MHz and leaves out the poles of the common source nodes (ps and ns). On SKY130 its response never falls 3 dB, so its pole stands at the 1 THz bound of the search while the drawn CSDA falls 3 dB at 502.9 MHz. The pole step is therefore met on that bound on SKY130, where the CSDA's width is set by the noise, and the stack choice there does not yet weigh the pole (see `doc/design_review.rst`, finding 27).

## Matching

`python3 -m wood.matching predict --kit sg13g2` predicts the mean, sigma and expected worst of 30 samples of cmrr at tt, 27 C under mismatch, and prints each term with its sigma, its sensitivity and its share of the variance. Each device's and each Rf string's sigma comes from Pelgrom's law with the coefficients in `blocks/twin_tia/matching_KIT.toml`, and the cmrr bench's sensitivity to it is simulated. `python3 -m wood.matching characterise --kit KIT` simulates the kit's device and resistor pairs and writes that file again. `python3 -m wood.matching allocate --kit KIT --target 31` grows the TIAs, the CSDA pair and the Rf strings by the least total area that brings the predicted worst of 30 to the target, and `--output` writes the new sizing. The seed's step 8 calls the same allocation. A missing or garbled matching file, an unknown kit or a target out of reach stops the command with one line and exit status 2. See `doc/matching.md`.

| Kit | A_VT n | A_VT p | A_R |
|---|---|---|---|
| SKY130 | 8.478 mV um | 7.084 mV um | 3.648 % um |
| SG13G2 | 5.499 mV um | 3.470 mV um | 2.693 % um |

`tests/test_matching.py` checks the Pelgrom sigma of one W and L against a hand calculation, checks that `characterise --kit sky130` writes the committed SKY130 file again, refuses a matching file whose `[pfet]` section is missing, garbled or not a table, runs the allocation's rounds on made-up models (a first round that reaches the target, a second that cannot reach further and leaves the first round's sizing with a note, and rounds that run out, with a note), and holds the predicted mean and sigma within 30 % of 30 samples of `signoff sim ... cmrr --schematic` on the SKY130 hand point of 9908223, the SG13G2 hand point and two SG13G2 seeds (`tests/cases/matching_signoff_*.csv`).

## Size

`python -m wood size --kit sky130 --engine optuna --trials 200 --seed 7` searches the design variables of `blocks/twin_tia/variables.toml` for the sizing of least area at which every constraint holds at every corner. The first trial is the seed point (or each start file in turn), moved to the nearest grid values, and each move is printed. Each batch of trials is simulated together in one call of the objective, and a progress line is printed after each batch with the trials done, the feasible trials, the screened trials (see Screening) and the best area so far. While no trial is feasible, the line names the trial that falls least short and the constraint furthest from holding.

| Engine | Method | Population |
|---|---|---|
| `optuna` | TPE (`--sampler tpe`, multivariate) or NSGA-II (`--sampler nsga2`) over the grid index of each variable | NSGA-II: `--batch`, at least 4 |
| `optuna` | random sampling (`--sampler random`) over the same grid, the baseline that every engine must beat | none |
| `pymoo` | genetic algorithm with rounded SBX crossover and polynomial mutation | `--batch`, at least 4 |
| `scipy` | differential evolution with integer variables and a nonlinear constraint, not polished | `--batch`, at least 5 |

`variables.toml` must give a variable for every key that each sizing group of `topology.py` needs: `wn` or `finger_wn` and `wp` or `finger_wp` for the device types in the group, `ln`, `lp` and `nf` for every MOS group, and `piece_w`, `piece_l` and `pieces` for every resistor string. A missing group or key, a group or key that the block does not have, a width given twice, a max below its min, or a grid or bound that is not a finite number above 0 stops the command with one line (`tests/test_space.py`).

The budget is a number of trials, and exactly that many are simulated unless the engine ends earlier, which is then printed. pymoo and SciPy simulate whole generations, so the last one is cut at the budget. SciPy simulates a point that it proposes twice only once. A `--batch` below an engine's least population raises the population and the batch together, so that a generation is one batch, and a line says so.

Every run ends with a local refinement around the best trial. The engine gets `--trials` less `--refine`, and the refinement gets the rest, along with any trials that the engine leaves when it ends early. The centre is the best trial of the run so far: the feasible trial of least area or, while none is feasible, the trial that falls least short, screened or not (a screened trial's mismatch rows carry the margin of the row that screened it), with ties going to the earlier trial. Once every variable has a scored neighbour of the centre, the margins are taken as linear in the grid indexes, with slopes from the nearest neighbours and none from a stand-in margin, and a linear program gives the move of at most 4 steps a variable that minimises the summed shortfall (infeasible centre) or the area with every margin held (feasible centre). Eight fractions of that move, rounded to the grid, form the next batch. The refinement also tries steps of one variable of 1, 2 and 4 times that variable's own step, combined moves after a batch with two or more gains, and moves of two or three variables at once after a sweep without a gain. Around a feasible centre it tries the moves of least area first, and around an infeasible one the directions that cut the shortfall earlier in the run. A point that the run has already scored is never simulated again. When no new point is left within its reach, the refinement stops before the budget, and a line says so (`tests/test_refine.py`).

Every line of `trials.jsonl` names its phase: `start` for the start sizings, `search` for the engine's trials and `refine` for the refinement's. The progress lines name the phases of each batch. At the end the command prints the first feasible trial and its phase (or that no trial is feasible) and the trials of each phase, and `run.toml` records them with the best trial and its phase. Optuna enqueues the start files in order, and pymoo and SciPy take them as the first rows of the first population. `--engine optuna --sampler random` with the same `--trials` and `--seed` is the floor that every engine must beat, by finding its first feasible trial earlier or by reaching less area.

On SG13G2 with the guard bands of `doc/guard_bands.md`, no engine, the random baseline included, found a feasible sizing in 200 trials from the seed, and neither did a 200-trial refinement from the hand point. Bandwidth at ss_rhigh, -40 C and cmrr under mismatch at ss_rlow, -40 C pull against each other there. `doc/sizing_quality.md` gives each run's best trial and the figures that hold it short.

| Option | Default | Meaning |
|---|---|---|
| `--kit` | sky130 | sky130 or sg13g2 |
| `--block` | twin_tia | the block folder under `blocks/` |
| `--engine` | optuna | optuna, pymoo or scipy |
| `--sampler` | tpe | the Optuna sampler, tpe, nsga2 or random |
| `--trials` | 200 | trials to simulate |
| `--seed` | 1 | random seed of the engine and the refinement, printed and written to every log line |
| `--refine` | 40 % of `--trials`, rounded down | trials kept for the refinement around the best trial, 0 for none |
| `--batch` | 8 | trials simulated together, and the population size (see above) |
| `--jobs` | the cores this process may run on | parallel ngspice processes |
| `--start` | `blocks/BLOCK/seed_KIT.toml` | one or more sizing files, each a first trial, in the given order |
| `--output` | `runs/size/BLOCK_KIT_ENGINE_METHOD_seedSEED` | run folder of the log, the header, the best sizing and the Optuna study |
| `--storage` | `sqlite:///OUTPUT/optuna.db` | Optuna storage URL |
| `--study` | `BLOCK_KIT_SAMPLER` | Optuna study name |
| `--resume` | off | goes on with the unfinished run in the run folder (see below) |

Each run has its own folder, named by block, kit, engine, method (the Optuna sampler, `ga` for pymoo, `de` for SciPy) and seed, so that runs of two blocks or two engines never share a log. `--output` names a folder to use as given. The command writes these files into it.

| File | Contents |
|---|---|
| `run.toml` | the run header: block, kit, engine, method, seed, total trials, refinement trials, batch, own or shared study, the start files, whether the run finished, SHA-256 hashes of every start file, `variables.toml`, the locked limits and the configuration's rows, and once the run finishes, its first feasible trial and best trial with their phases and the trials of each phase |
| `trials.jsonl` | one JSON line a trial, rewritten at each run that does not resume |
| `best_sizing.toml` | the sizing of the feasible trial of least area or, when none is feasible, of the fully run trial that falls least short (a screened trial only when every trial was screened). It is removed when a run starts and written when the run finishes. |
| `optuna.db` | the Optuna study, with the default storage |

Each log line holds the trial count, the engine and its own trial number (and generation for pymoo and SciPy), the seed, the variable values and the sizing, the area, the margin and the worst figure of each constraint, every figure at every point, the points that ran, the problems and whether the trial is feasible. The log has no times, its keys are sorted, and NaN or infinite figures are written as null, so the same seed writes the same log byte for byte. With the default storage the study of the same name is deleted and started afresh, for the same reason, and a resume rebuilds it by replay. A URL given with `--storage` (any RDB URL that Optuna accepts) joins the study if it exists, so that several machines can share one study. The first line of `best_sizing.toml` names the trial, the log, the engine and the seed it came from. The command never writes the block's own `sizing_KIT.toml`.

### Interrupting and resuming

SIGINT or SIGTERM stops a run at the next batch boundary, or at once while ngspice runs, and the ngspice processes are then ended. The asked Optuna trials are marked failed, the log keeps every finished batch, one line gives the trials done, and the exit status is 130 (SIGINT) or 143 (SIGTERM). Run the same command with `--resume` to go on. The engines keep their random state and populations in memory, so a resumed run replays the engine from trial 1 with the same seed, answers each logged trial from the log and simulates only the new ones. The resumed log is byte for byte the log of an uninterrupted run (`tests/test_resume.py`). A resume is refused when the run finished, when the log is cut or garbled, when a logged trial does not come out the same, or when block, kit, engine, method, seed, trials, refine, batch or any hash in `run.toml` differs, and a run with other start files is refused. A run on a shared `--storage` study cannot be resumed, because a replay cannot repeat proposals that depended on other machines' trials.

### Objective and constraints

The objective is the drawn area of `wood/area.py`. Every binding row of `signoff/twin_tia_KIT.limits.toml` and of the configuration's own `[[spec]]` rows is a constraint, scored at the same points as signoff scores it: the locked corners and the configuration's own corners at -40, 0, 27, 50 and 85 C (25 points on SG13G2, and 35 on SKY130 with its tt_rhigh and tt_rlow), each row at its own corners and supplies where it names them, the 30 mismatch samples at tt over the five temperatures for cmrr_mismatch, and the 30 samples at every corner at its own temperature for the project row cmrr_mismatch_corners, which both configurations have. Stretch rows are not scored, and area_model needs the drawn cell. The area row is held by the model's area. Three structural constraints are added at the corner points of the zt row.

| Constraint | Figure | Limit |
|---|---|---|
| gm_rf_l, gm_rf_d | gm of each TIA's two devices at the operating point times the DC resistance of a copy of the Rf string | at least 3 |
| sense | the real part of the transimpedance at 1 MHz, projected on the expected sense of `topology.py` | above 1 mOhm |

The corner reducer takes the least value of a lower limit and the greatest of an upper limit over the row's points. A constraint holds when that worst value clears the limit by the row's guard band in `[guard]` of `blocks/twin_tia/variables.toml`, and its margin is the distance past the band divided by the limit. The band is in the row's unit and never moves the limit. A row named `X_tt_ff` is the tt and ff part of row X and takes the band of X unless it has a key of its own. Every scored row must have a band, so a misspelt key stops the command with one line that names the row it leaves bare. A key that names no row of a kit is allowed. A figure that is missing, empty, NaN or infinite at any point, or printed twice, leaves the constraint unscored and the trial infeasible, and the trial log names the point. The gm of the operating point is the model's intrinsic one and reads 2.5 % above the device's AC gm at tt, 27 C (`tests/test_objective.py`).

The guard bands of cmrr_mismatch (1.5 dB), cmrr_mismatch_corners (2.5 dB) and bw (70 MHz) cover what the objective cannot see: the extracted cell draws its mismatch afresh, and extraction costs bandwidth. `python3 bench/guard_spread.py --run KIT:LABEL=FOLDER ...` reads copies of signoff's `report.json` and `spec/values.csv` and prints the worst sample of each set under each draw, the drop from the objective's schematic draw, and the bw loss at each point. The label `schematic` names the objective's draw. A missing or garbled report, a missing row or a set with too few samples stops it with one line and exit status 2. `doc/guard_bands.md` gives the measurement at commit 9908223 and how each band follows from it.

### Reading a run

You can see where a run ended with two scripts. `python3 bench/sizing_front.py LABEL=FOLDER ...` reads finished run folders and draws the worst bw of every trial against its worst cmrr_mismatch_corners into `build/sizing_front.png` (`--output` names another path), with the limits, the limits with their guard bands and the front of all trials, and it prints the front as a table. Screened trials are left out, because their mismatch rows hold a stand-in and no figure. `python3 bench/sensitivity.py --kit KIT --sizing FILE --point cmrr/ff_rlow/85 --point ac/ss_rhigh/-40 --step csda_pair.ln=0.6 --jobs 2` runs each bench at each point on a sizing and on each one-variable step, and prints the figure and the change that each step makes. A point may end in `/sN` for mismatch sample N as signoff draws it. Both scripts stop with one line and exit status 2 on a missing or garbled input, and `bench/sensitivity.py` also on an unknown variable, a value that the sizing check refuses, a failed simulation or a missing figure. `doc/sizing_quality.md` shows both on the SG13G2 runs.

### Screening

A batch runs the 125 nominal points of its trials first. A trial then runs its mismatch samples only when every nominal row (zt, bw, noise, cmrr, pm, gm_rf_l, gm_rf_d, sense, and on SKY130 the `*_tt_ff` rows) misses its limit by no more than its band in `[screen]` of `blocks/twin_tia/variables.toml`. A trial outside a band is screened out. It is infeasible already, so its samples could not change that.

| Row | Screening band |
|---|---|
| zt, cmrr | 3 dB |
| bw | 80 MHz |
| noise | 50 nA |
| pm | 10 deg |
| gm_rf_l, gm_rf_d | 0.6 |
| sense | 0 |

A band is in the row's unit, is measured from the limit on the failing side and never moves a limit. A row named `X_tt_ff` or `X_low_supply` takes the band of X unless it has a key of its own, and a nominal row without a band, or a band that is negative or not a number, stops the command with one line. Each mismatch row of a screened trial takes as its margin the lesser of the nominal cmrr margin and the margin of the row that screened the trial, so the engines never see a screened trial closer to feasible than its nominal rows allow. Its log line marks each mismatch row `"note": "not run, screened"` with `"screened_by"`, and its `points` hold the nominal points only. A screened trial is never feasible and is never the best sizing while a fully run trial exists (`tests/test_screen.py`). On SKY130 a trial whose CSDA starves at ss, -40 C misses the zt, bw, noise and cmrr rows far there and is screened.

### Batch runner

`wood/spice/batch.py` runs one ngspice process for each point and netlist of a batch: a bench at one corner and temperature, or at one mismatch sample. It runs the committed bench decks of the sign-off configuration (ac, noise, cmrr), the loop bench's probes spliced into the netlist, and a gmrf deck of its own, on the schematic with the same load. The netlist carries every size and finger count as a `.param` value, so a process loads the models once and moves from trial to trial with `alterparam` and `reset`. A string's piece count changes the netlist itself, so the trials of a batch are grouped by their piece counts and each group gets a netlist. The 30 samples of one trial at one bench, corner and temperature share one process, on the trial's netlist written with numbers, because on SKY130 a size written as a `.param` expression on a device line draws other samples than signoff's. Each sample runs `setseed` with its number before every `reset`, and the deck has no `.option seed`, because ngspice applies that option again at each `reset` and would undo the `setseed`. The 150 tt samples on SKY130 equal `signoff sim signoff/twin_tia_sky130.toml cmrr --schematic --corner tt --samples 30` (`tests/fixtures/signoff_cmrr_samples_sky130.csv`). `destroy all` drops each trial's plots. Each process has its own folder under `OUTPUT/spice/batch_N` and one thread. The figures of a trial reached by `alterparam` equal those of one ngspice run on the netlist written with numbers, on both kits (`tests/test_batch.py`), and the SG13G2 hand point scored by the objective gives signoff's own figure at all 275 points of its schematic run (`tests/test_objective.py` against `tests/fixtures/signoff_values_sg13g2.csv`).

SKY130 sizes in `variables.toml` stay off the edges of the model bins. At an edge (a finger width of 1, 3, 5 or 7 um, a length of 0.18, 0.25, 0.5 or 1 um) the bin depends on the last bit of the number, and a size written as a `.param` expression took another bin than the same size written out, which moved vth0 by 33 mV. The committed `sizing_sky130.toml` stays off them.

Every deck of the batch runner carries `.option itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1`. These are ngspice's own defaults written out, so each operating point, gmin or source step and time point is bounded by its iteration count and no figure moves. ngspice cannot bound a loop in a control section, so every process also runs under a stall guard of 300 s (`STALL_GUARD_S` in `wood/spice/batch.py`), about 100 times the slowest process measured (a batch of 8 trials at one point took at most 2.94 s, and one trial's 30 mismatch samples at most 3.7 s). The guard decides no figure. When it stops a process, ngspice and its children are killed, a trial that ended with every figure keeps them, and every other trial or sample runs again in a process of its own, so only a trial that stalls alone fails, with the problem `stopped by the stall guard after 300 s`. `batch.terminate_all()` stops every ngspice process that the runner started, and `run()` then raises `BatchStopped` without starting another job (`tests/test_batch.py`).

`python3 bench/batch_speed.py --trials 8` runs the same trials at every point with the batch runner and with one ngspice process a simulation, and prints the trials per core-second of both (see `doc/batch_speed.md`).

### Exit status

The command exits with 0 when a feasible trial was found, with 1 when none was, and with 130 or 143 when a signal stopped it. An unknown engine, sampler, kit or block, a `--trials`, `--batch` or `--jobs` below 1, a `--refine` below 0 or above `--trials`, a `--seed` outside 0 to 4294967295, a `--storage` that cannot be opened, `--storage` or `--study` with pymoo or SciPy, a refused resume, a search space or guard band that is refused, or a missing, garbled or incomplete start file stops the command with one line and exit status 2 before anything is written. A configuration or limits file that the objective cannot read also ends in one line and status 2. `tests/test_size.py` and `tests/test_resume.py` run every engine against an analytic objective in place of ngspice.

## Photodiode capacitance

`python -m wood.photodiode --kit sky130 --corner tt --reverse 0.9` prints every diode that the bench's `photodiode` subcircuit reaches in the kit's model cards, and their total. It reads the same model includes and bench file as the benches, holds the anode at 0 V and the cathode at the reverse bias, and follows ngspice's depletion and temperature rules. `--temp` overrides the corner's temperature. Forward bias at or past the knee, and anything else that it does not model, stops it with one line. `tests/test_photodiode.py` holds it within 2 % of an ngspice AC measurement of the same subcircuit on both kits.

| Kit (tt, 27 C) | Diode | area | pj | cj | mj | vj | cjsw | mjsw | php | Bottom | Side |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SKY130, 0.9 V | parasitic__diode_pd2nw (n-well junction) | 750 | 530 | 9e-17 | 0.4509 | 0.5348 | 5.822e-16 | 0.2433 | 0.5348 | 43.26 fF | 242.70 fF |
| SG13G2, 0.6 V | doutcapcorner | 1e-10 | 72 | 0 | | | 3.898e-16 | 0.3029 | 0.51 | 0 | 22.18 fF |
| SG13G2, 0.6 V | doutcaparea | 750 | 530 | 7.013e-17 | 0.3874 | 0.3357 | 4.713e-16 | 0.2843 | 0.6372 | 35.36 fF | 206.85 fF |

The totals are 285.96 fF on SKY130 and 264.39 fF on SG13G2. The other two diodes of ddnwpsub (douter, douteredge0) carry no capacitance.

## Layout

`python -m wood layout --kit sky130` draws the twin TIA from its sizing with Magic and writes `build/gds/twin_tia.gds`. It writes the parameter file of the layout script, runs the script and keeps Magic's output in `build/layout/twin_tia_sky130.magic.log`. Magic exits with 0 after an error in its script, so the log is searched for errors, and the command fails when it finds one or when Magic writes no GDS. The GDS, log, parameter file, netlist and picture of the last run are removed first, so a refused or failed run leaves none of them behind. The command then prints the bounding box of the cell, its drawn area and the area model's estimate with its error against the drawn area (the figures of the areamodel bench), and writes a picture of the cell with KLayout in `$PYTHON_EXE` (`build/layout/twin_tia_sky130.png`).

| Option | Default | Meaning |
|---|---|---|
| `--kit` | sky130 | the kit; sg13g2 is refused, because its cell is not laid out yet |
| `--block` | twin_tia | the block folder under `blocks/` |
| `--sizing` | `blocks/twin_tia/sizing_sky130.toml` | the sizing file to draw |
| `--schematic` | off | also writes the sizing's netlist to `blocks/twin_tia/twin_tia_sky130.spice`, the schematic that signoff's LVS reads |

Every run writes the netlist of the drawn sizing to `build/layout/twin_tia_sky130.spice` and compares it with the schematic that LVS reads. When they differ, for example after `--sizing` with another file, the command prints a line that names both files, because LVS would compare the cell with another sizing. Run it again with `--schematic` before you sign off a sizing that is not committed.

Besides the checks of the sizing file, the command refuses a sizing that Magic would draw differently from its netlist: a length, piece length or finger width (`wn` or `wp` over `nf`) off Magic's 0.005 um grid, which Magic would snap while LVS passes within its tolerance, and a CSDA pair of one finger, which cannot be split into the two halves that the layout draws. When the layout script stops on a sizing, the command names the sizing values behind the error. An unknown kit or block, a missing or garbled sizing file or a refused sizing stops the command with one line and exit status 2, and an error in the layout script ends in exit status 1.

`tests/test_layout_space.py` draws the sizings below from `tests/cases/`, each in its own copy of the project, through `make netlist`, `wood layout` and `signoff run signoff/twin_tia_sky130.toml --only drc,lvs`.

| Sizing | Result |
|---|---|
| the committed sizing (`layout_committed_sky130.toml`) | DRC and LVS clean |
| the lower bound of every variable (`layout_lower_sky130.toml`) | DRC and LVS clean |
| the upper bound of every variable (`layout_upper_sky130.toml`, 75.88 um by 79.47 um) | DRC and LVS clean |
| the lower bound with 16 TIA fingers of 1.05 um (`layout_narrow_tia_sky130.toml`) | DRC and LVS clean |

The layout script runs three tracks over each CSDA pair finger, and a short tail of several fingers takes source straps over its own, so the script stops, with a line that names the group, key and value, on a pair finger under 2.05 um (n) or 3.05 um (p) or a split tail finger under 3.68 um (`tests/cases/layout_narrow_pair_sky130.toml`, `layout_narrow_tail_sky130.toml`). The SKY130 search space starts at those widths (`blocks/twin_tia/variables.toml`), so every point of it can be drawn.

A TIA unit with gate contacts on both sides (a length under 0.26 um and two fingers or more) leaves its sources through straps at the far ends of its fingers. Where its fingers are narrower than 2.58 um, the drain track is moved from the finger centre toward the gate side, and the straps are shortened if needed, so that the two stay apart. Below 0.87 um the script stops with a line that names the key and value, and the search space starts at 1.05 um (`layout_narrow_tia_sky130.toml` draws that case).

The CSDA is drawn as two mirrored halves: pair a (gate tial, drain vb) left of the axis, pair b (gate tiad, drain out) right of it and the tails on the axis. Each TIA output reaches its own pair's gates in metal3 at the same height on both sides, so tial and tiad carry the same wiring (56.92 and 57.10 fF extracted on the cell of commit 4813994, `doc/supply_drop.md`).

### Supply drop

`python3 bench/supply_drop.py --corner ff_rlow` runs an operating point of the extracted cell that signoff last built (`build/signoff/twin_tia_sky130/netlists/twin_tia.spice`) in the ac bench's fixture at a corner of the locked limits. For every MOS device on a supply it prints the drop from the supply port to that device, V(vdd) - V(source) for p devices and V(source) - V(vss) for n devices, and then the worst. `--temp` overrides the corner's temperature, and `--limit-mv` makes the script exit with status 1 above a limit. A missing netlist, a netlist without the cell or without MOS devices, a device line that cannot be read, an unknown corner or a failed simulation stops it with one line and exit status 2 (`tests/test_supply_drop.py`). At ff_rlow, 85 C the worst drop on the cell of commit 1d3ab5e is 23.50 mV (p) and 22.83 mV (n), both at TIA fingers and set mostly by the diffusion and contacts of each TIA source strip, so the 10 mV aim is not met yet (`doc/supply_drop.md` gives the cell of commit 4813994, `signoff/pending`).

## Mismatch yield

`python -m wood mc --runs 30` runs 30 mismatch samples at each corner, temperature and supply point of the rows that `wood size` scores with the batch runner of `wood size`, on the schematic of the block's sizing (`--sizing FILE` for another one) or, with `--extracted`, on the netlist that signoff extracted from the built cell. For every binding row it prints the samples that meet the locked limit, the worst value with its point and sample, the mean and the sigma. It writes `runs/mc/KIT/BLOCK/summary.csv`, every figure in `samples.csv` and a histogram of each row with its limit drawn in. Sample k is drawn with ngspice seed `--seed` + k - 1, so the default seed gives signoff's own samples. A sample without a figure counts as a miss. The command exits with 1 when any sample misses, and with 2 and one line on an unknown kit, a `--runs` below 1 or a missing extracted netlist. At tt, 27 C its cmrr mean and sigma over 30 samples equal those of `signoff sim ... cmrr --schematic --samples 30` (`tests/test_mc.py`). `make mc-full` runs the 30 samples on the extracted SKY130 cell, 12 minutes at `MC_JOBS=4` on the cell of commit 4813994 (`doc/mc.md`). `doc/mc.md` gives the options and the yield of the current cell.

## Area model

`wood.area` estimates the drawn area of the twin TIA from the kit's own device generators and the floorplan of its layout script, and `wood seed` prints the terms so that you can check each one by hand (`python -m wood.area --kit sky130` prints them alone). The estimate is the floorplan box. Packing is what that box holds beyond the devices, rings and channels. The areamodel bench holds the estimate to the bounding box of the built cell, and the area_model row requires the two to agree within 25 %.

| Term | Count | Each |
|---|---|---|
| n or p fingers | fingers | finger pitch (length and one source or drain strip) by finger width plus gate heads |
| end strips | units (each CSDA pair device is two units) | end strip by finger height |
| resistor and dummy pieces | pieces | width plus implant, by length plus two heads plus implant |
| packing | 1 | floorplan box less every other term |
| substrate ring | 1 | tap and implant band round the box |
| n-well rings | TIA rings, CSDA ring | centre-line perimeter by tap width |
| routing channel, TIA to CSDA | 2 | three drops at column pitch between the rings |
| string channel | 1 | four tracks above the resistor row, across the cell |

On SKY130, `tests/test_area.py` draws nfets, pfets and res_high_po pieces with Magic's generators and checks the model's rules against them.

On SG13G2 the device terms come from the SG13_dev PCells, and `tests/test_area.py` draws nmos, pmos and rppd cases in KLayout and compares them with the model. Unit widths and rppd pieces agree exactly. Each MOS unit is 0.19 um taller than the PCell draws it, because the PCell leaves the gates without a contact and the model counts the 0.37 um head (Cnt.e, Cnt.a and Cnt.d) that the layout must add in place of one 0.18 um end cap. A 2-finger sg13_lv_nmos of 5 um by 0.15 um therefore reads 4.148 um2 in the model and 3.890 um2 as the PCell draws it. Fingers narrower than 0.30 um are drawn 0.06 um wider a finger than the model counts, a listed miss of the test (the search space starts at 0.5 um). No SG13G2 layout exists yet, so the SG13G2 floorplan keeps the pitches of the SKY130 layout script.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| ac | deck | `zt_dbohm` at 1 MHz in the expected sense, `bw_mhz`, `idd_ma` |
| noise | deck | `in_rms_na`, from 100 kHz to 400 MHz, with the illuminated diode's source as input |
| cmrr | deck | `cmrr_db` at 10 MHz, both transimpedances referred to the current at the diodes |
| loop | command (`python3 -m wood.benches.loop`) | `pm_deg`, the worse of the two TIA loops by Tian's method, and refuses a loop whose low-frequency loop gain is not positive or whose margin lies outside 0 to 180 deg |
| eye | deck with post script (`python3 -m wood.benches.eye`) | `opening_pct` at 500 Mb/s PRBS7 |
| areamodel | command, no corners (`python3 -m wood.benches.areamodel`) | `model_um2`, `layout_um2` and `error_pct`, after it checks that the built cell holds the devices of the sizing |

The loop bench and the eye post script take `--kit sg13g2` in the SG13G2 configuration.

A flipped or nulled transimpedance prints `zt_dbohm = -60`, so it fails the zt row. A deck prints no figure that it did not measure. In its place it prints a line such as `in_rms_na not printed: the output noise is not above 0`, so signoff reports the row as not measured and the objective reports the figure as missing. The noise deck needs this because ngspice makes a noise output node that the circuit lacks, without an error, and integrates exactly 0 noise there. The ac deck refuses idd when the supply current is not above 0, zt and bw when out has no response at 1 MHz, and bw alone when the response never falls 3 dB below its 1 MHz level by 20 GHz. The cmrr deck refuses the ratio when either response is zero or missing. The objective also treats a figure that is positive by nature (in_rms_na, bw_mhz, idd_ma, pm_deg, rf_ohm and the gm figures of the gmrf deck) as missing when it reads 0 or below, and the trial log names the point, figure and value. The cmrr deck loads the circuit once and runs its ac analysis at 10 MHz twice, first with the differential drive (il and id, 0.5 A each in opposite phase) and then with the common drive through the diffusion pole (isource, 1 A). It swaps the drives with `alter` on the AC magnitudes of the three sources, which takes effect without a `reset`, so a cmrr point costs one reset, and the next trial's `reset` restores the written magnitudes. `signoff sim ... cmrr --samples 30` prints the same `cmrr_db` as the earlier deck (which used `alterparam` and a second `reset`) at all 325 runs of the SKY130 schematic, all 175 of the SG13G2 schematic, and all 325 of the extracted SKY130 cell when both decks run on the same extracted netlist (`tests/test_cmrr_deck.py`). `tests/test_bench_guard.py` plants a misspelt output node in each deck and a supply off the cell, and runs `wood size` and `signoff sim` on a copy with `noise v(nowhere)`. The eye post script refuses an output swing under a floor 20 dB below the zt row's limit times `eye_fast_ua` (1 mV with 60 dBOhm and 10 uA). It also refuses a bit rate or current that is not a finite number above 0.

## Guard-ring check

No kit rule requires the substrate ring to be closed, so `make check-guard` runs the project's own KLayout check, `wood/checks/guard_ring.py`, on the built GDS with `$PYTHON_EXE` (default `/opt/eda/bin/python3`, which has the `klayout` module). It passes only when the p+ tap ring (tap and psdm outside n-well) is one closed loop round every MOS gate and resistor body, with closed li1 and metal1 over it labelled vss, and with licon and mcon along it within these bounds.

| Cut | Longest bare stretch on a side | Longest bare stretch at a corner or junction |
|---|---|---|
| licon | 0.34 um (one pitch) | 1.28 um |
| mcon | 0.36 um (one pitch) | 1.32 um |

On a fault it prints the place in um, for example `gap in the p+ tap ring at (-16.200, -28.470) um on the left side, 1.000 um long`. One missing licon right beside a corner still passes, and its test stands as a listed miss.

## Device check

Every device of the twin TIA must be one that the specification names for its kit. `python3 -m wood.checks.devices NETLIST --kit sky130` reads a schematic or extracted netlist and holds the model of every device against the list in the kit adapter (`DEVICES` in `wood/kits/sky130.py` and `wood/kits/sg13g2.py`).

| Kit | Devices |
|---|---|
| SKY130 | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__res_high_po and its fixed-width cells (`_0p35`, `_0p69`, `_1p41`, `_2p85`, `_5p73`) that the layout draws and extraction writes |
| SG13G2 | sg13_lv_nmos, sg13_lv_pmos, rppd |

Model names must match exactly, so sky130_fd_pr__nfet_01v8_lvt is refused although sky130_fd_pr__nfet_01v8 is allowed. Plain R and C elements with a value and no model are the wiring of an extracted netlist and are counted apart. An instance of a subcircuit that the same file defines is followed into that subcircuit, and its devices are named by their path (`twin_tia/xpa/xmn`). The check prints one line for every refused device, for example `refused twin_tia/xmna: sky130_fd_pr__nfet_01v8_lvt (line 10)`, and ends with `devices: PASS` or `devices: FAIL`. It exits with 1 when a device is refused, when the netlist holds no device, when a line cannot be read, when the file is missing and when the kit is unknown.

`tests/test_devices.py` runs the check on the committed schematics of both kits and on the SKY130 layout, which it extracts with `signoff extract` into its own folder. A missing GDS fails that test. The extracted fingers are numbered (`X1`), so the test names the schematic device of each refused finger by its model and nets. The committed cells of both kits pass.

## Planted faults

Each fault is a `[[fault]]` in `signoff/twin_tia_sky130.toml` and a patch under `tests/faults/`. The SG13G2 configuration plants rf_halved (`rf_halved_sg13g2.patch`) and dark_rf_open on the schematic, and lists in_out_short and guard_ring_gap, which wait for its layout. Signoff plants it in a copy of the project, rebuilds, and expects the named check to fail.

| Fault | Patch | Rebuilt | Must fail |
|---|---|---|---|
| rf_halved | Rf piece length halved in `sizing_sky130.toml` | netlist and layout | spec:zt |
| dark_rf_open | rfd removed from `topology.py` | netlist and layout | spec:cmrr_tt_ff (SKY130), spec:cmrr (SG13G2) |
| in_out_short | a metal wire from inl to out in the layout script | GDS | lvs |
| guard_ring_gap | a gap in the substrate ring in the layout script | GDS | `make check-guard` |
| ss_dropped | the objective scores no ss point | none | its own test, `tests/test_objective.py` |
| minmax_swapped | the reducer takes the best point of each row | none | its own test, `tests/test_reduce.py` |

The two code faults run their tests with `python3 -m pytest` from the root of the patched copy, and `tests/test_cli.py::test_wood_runs_from_this_tree` in the same command shows that the copy's own package is the one tested.

`doc/design_review.rst` gives which faults are caught.

## Open items

`signoff/pending` lists every row, cell and fault that is not met or not built yet, with the best figure in its reason. A release is cut only when it is empty. CI runs `make test` and prints `signoff/pending` at the end of every run.
