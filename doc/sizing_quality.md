# Sizing quality on SG13G2

This page records what `wood size` reaches on the SG13G2 twin TIA from the corner-aware seed, for every engine and for the random baseline, and why no run found a feasible sizing. You can rebuild each table from the run folders with `python3 bench/sizing_runs.py FOLDER=SECONDS ...`, which printed the tables below.

## The problem

Every run scores the 25 corner points, the 150 tt samples of cmrr_mismatch and the 150 corner samples of the project row cmrr_mismatch_corners (README, Objective and constraints). The guard bands are those of `doc/guard_bands.md`.

| Row | Limit | Guard band | A trial must reach |
|---|---|---|---|
| bw | 400 MHz | 70 MHz | 470 MHz at every point |
| cmrr | 30 dB | 1.0 dB | 31.0 dB at every point |
| cmrr_mismatch | 30 dB | 1.5 dB | 31.5 dB in every tt sample |
| cmrr_mismatch_corners | 30 dB | 2.5 dB | 32.5 dB in every sample at every corner |
| zt, noise, pm | 60 dBOhm, 250 nA, 50 deg | 1 dB, 10 nA, 2 deg | |

The hand point `blocks/twin_tia/sizing_sg13g2.toml` (2456.5 um2 by the area model) meets every row on the schematic except the project row, but with these bands it falls short too. Scored once with the objective (`wood size --trials 1 --start blocks/twin_tia/sizing_sg13g2.toml`, commit 4920cb2), it reaches bw 417.6 MHz at ss_rhigh, 50 C, cmrr 30.67 dB at ff_rlow, 85 C, cmrr_mismatch 31.01 dB (tt, 85 C, sample 6) and cmrr_mismatch_corners 29.24 dB (ss_rlow, -40 C, sample 6), a shortfall of 0.267.

## The seed

The seed of commit 9908223 missed 8 of the 10 constraints: its tails kept 21 and 18 mV at ss_rlow, -40 C and gm Rf fell to 0.77 there, so zt took the wrong sense. The corner-aware seed (README, Seed) holds zt, the sense, gm Rf (3.75 at ss_rlow, -40 C) and pm at every corner, and keeps 118 and 152 mV across its tails. It misses bw (388.6 MHz at ss_rhigh, -40 C), cmrr (24.08 dB at ss_rlow, -40 C) and noise (298.6 nA at ss_rlow, -40 C), so its mismatch samples are screened. Its area is 1402.9 um2.

## Runs

Each run is `python -m wood size --kit sg13g2 --trials 200 --seed 7` with the engine named, on a clean clone at the commit named, with 80 of the 200 trials kept for the refinement (the default). The wall times are not comparable between rows: the first three runs had 8 jobs on the 8-core machine alone, the others 4 jobs each while another run took the other 4 cores.

### Attempts with Optuna TPE

| Commit | What changed before it |
|---|---|
| 1300a7b | corner-aware seed, refinement of single steps, combined and multi-variable moves, bands of `doc/guard_bands.md` |
| ae7b3dc | linearised moves from the centre's neighbours, centre by shortfall with screened trials counted, the seed's CSDA pole at ss_rhigh, -40 C |
| 4920cb2 | a new centre takes the last centre's slopes (its log came out byte for byte the log of ae7b3dc, so no centre of this run took that path) |

| Run | First feasible trial | Feasible trials | Best trial | Area | Shortfall | Rows short (margin) | Wall time |
|---|---|---|---|---|---|---|---|
| optuna tpe, 1300a7b | none | 0 | 196 (refine) | 1244.4 um2 | 0.446 | bw (-0.349), cmrr_mismatch (-0.001), cmrr_mismatch_corners (-0.095), noise (-0.002) | 16.9 min |
| optuna tpe, ae7b3dc | none | 0 | 194 (refine) | 2630.6 um2 | 0.456 | bw (-0.114), cmrr (-0.100), cmrr_mismatch (-0.069), cmrr_mismatch_corners (-0.173) | 19.1 min |
| optuna tpe, 4920cb2 | none | 0 | 194 (refine) | 2630.6 um2 | 0.456 | bw (-0.114), cmrr (-0.100), cmrr_mismatch (-0.069), cmrr_mismatch_corners (-0.173) | 24.2 min |

### Every engine and the random baseline

The sizing code of fffe5f3 is that of 4920cb2 (the commits between them touch tests, documents and `signoff/pending` only), so the four rows compare the engines on the same objective, seed and refinement.

| Run | First feasible trial | Feasible trials | Best trial | Area | Shortfall | Rows short (margin) | Wall time |
|---|---|---|---|---|---|---|---|
| optuna tpe, 4920cb2 | none | 0 | 194 (refine) | 2630.6 um2 | 0.456 | bw (-0.114), cmrr (-0.100), cmrr_mismatch (-0.069), cmrr_mismatch_corners (-0.173) | 24.2 min, 8 jobs |
| pymoo ga, fffe5f3 | none | 0 | 182 (refine) | 1965.1 um2 | 0.443 | bw (-0.011), cmrr (-0.120), cmrr_mismatch (-0.095), cmrr_mismatch_corners (-0.217) | 25.9 min, 4 jobs |
| scipy de, fffe5f3 | none | 0 | 198 (refine) | 2935.4 um2 | 0.553 | bw (-0.188), cmrr (-0.130), cmrr_mismatch (-0.038), cmrr_mismatch_corners (-0.197) | 55.2 min, 4 jobs |
| optuna random, fffe5f3 | none | 0 | 198 (refine) | 2751.3 um2 | 0.586 | bw (-0.330), cmrr (-0.081), cmrr_mismatch (-0.020), cmrr_mismatch_corners (-0.155) | 48.2 min, 4 jobs |

No run found a feasible trial, so the baseline is judged on the shortfall of the best trial. Every engine beat the random sampler there (0.443 to 0.553 against 0.586), pymoo most, and pymoo's best trial also has the least area. In every run the best trial came from the refinement.

### Refinement from the hand point

To see whether a feasible point lies near the hand point, the refinement alone ran from it (`--trials 200 --refine 200 --start blocks/twin_tia/sizing_sg13g2.toml`, fffe5f3, 4 jobs). Its best trial held the Rf pieces at the 5 um top of their grid, so the SG13G2 grid was widened to 10 um (52cb9c3), single steps of every variable were put first so that the linearised move has its slopes sooner (67912ac), and a second refinement of 96 trials ran from that best trial.

| Run | First feasible trial | Feasible trials | Best trial | Area | Shortfall | Rows short (margin) | Wall time |
|---|---|---|---|---|---|---|---|
| refinement from the hand point, fffe5f3 | none | 0 | 187 (refine) | 2465.4 um2 | 0.089 | cmrr_mismatch (-0.016), cmrr_mismatch_corners (-0.073) | 68.3 min, 4 jobs |
| refinement from its trial 187, 67912ac | none | 0 | 92 (refine) | 2520.6 um2 | 0.046 | cmrr_mismatch_corners (-0.046) | 24.2 min, 4 jobs |

Trial 92 of the second refinement meets every row of the SG13G2 limits with its guard band but one, at every point on the schematic. It reaches bw 470.08 MHz at ss_rhigh, -40 C, cmrr 31.94 dB at ss_rlow, 85 C, cmrr_mismatch 31.73 dB (tt, 85 C, sample 6), pm 54.0 deg at ss_rlow, 0 C and noise 145.6 nA at ss_rlow, 85 C. cmrr_mismatch_corners reaches 31.13 dB (ff_rlow, 85 C, sample 28), which holds the row's 30 dB but not its 2.5 dB band. Its Rf pieces went to 6 um only, and trial 48 of the same run, with 7 um pieces, left that row at 30.68 dB, so the Rf strings' matching is not what holds the corner samples there.

| Group | n width | p width | n length | p length | Fingers |
|---|---|---|---|---|---|
| tia | 81.0 um | 51.0 um | 0.2 um | 0.13 um | 12 |
| csda_pair | 70.0 um | 91.0 um | 0.48 um | 0.36 um | 14 |
| csda_tail | 24.0 um | 41.0 um | 0.13 um | 0.21 um | 4 |

| String | Pieces | Piece w | Piece l |
|---|---|---|---|
| rf | 2 | 6.0 um | 17.0 um |
| rl | 1 | 0.5 um | 12.25 um |


## What holds the runs short

Two rows hold every run short, and they pull against each other.

- bw at ss_rhigh, -40 C. The band asks 470 MHz. The slow devices at -40 C with the high resistors give the least bandwidth, and the wide CSDA pairs that cmrr needs load the TIA outputs. The best trials of the seed-started runs reached 424.4 MHz (optuna), 465.6 MHz (pymoo) and 395.0 MHz (scipy).
- cmrr_mismatch_corners at ss_rlow, -40 C, and near the hand point at ff_rlow, 85 C. The band asks 32.5 dB in every one of the 150 corner samples. The same best trials reached 27.3 dB (optuna), 26.0 dB (pymoo) and 26.6 dB (scipy), all at ss_rlow, -40 C, the hand point 29.24 dB, and trial 92 31.13 dB.

The CSDA's gain sets its common-mode rejection (README, Seed, step 5), and gain at the pole that bw needs costs current, which the stack cannot carry at 1.08 V and -40 C. Near the hand point every move that raised cmrr_mismatch_corners lowered bw, and the reverse, until trial 92 met bw by 0.08 MHz over its band. With the 1 dB band that cmrr_mismatch_corners had before `doc/guard_bands.md`, trial 92 would be feasible, but a band is never lowered to reach feasibility.

The committed `sizing_sg13g2.toml` therefore stays the hand point, which meets every row but the project row cmrr_mismatch_corners on the schematic (`signoff/pending`). Trial 92 (the tables above) is the start for the next sizing turn. In a copy of the tree at 23a5fa9 with trial 92 as `sizing_sg13g2.toml`, `signoff run signoff/twin_tia_sg13g2.toml --only spec` met every row on the schematic with the default draw and with `--seed 13` and `--seed 14`. The mismatch rows came out as below, so the project row holds under fresh draws on the schematic, but by less than its band.

| Draw | cmrr_mismatch (worst of 150 at tt) | cmrr_mismatch_corners (worst of 150 at the corners) |
|---|---|---|
| default (samples 1 to 30) | 31.73 dB (tt, 85 C, sample 6) | 31.13 dB (ff_rlow, sample 28) |
| `--seed 13` | 32.03 dB (tt, 85 C) | 31.06 dB (ff_rlow) |
| `--seed 14` | 31.56 dB (tt, 85 C) | 30.59 dB (ff_rlow) |

