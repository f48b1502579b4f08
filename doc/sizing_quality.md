# Sizing quality on SG13G2

This page records what `wood size` reaches on the SG13G2 twin TIA from the corner-aware seed, for every engine and for the random baseline, and why no run found a feasible sizing. You can rebuild each table from the run folders with `python3 bench/sizing_runs.py FOLDER=SECONDS ...`, which printed the tables below.

## The problem

Every run below was made before the SKY130 configuration added its tt_rhigh and tt_rlow corners, and scores the 25 corner points, the 150 tt samples of cmrr_mismatch and the 150 corner samples of the project row cmrr_mismatch_corners (README, Objective and constraints). The guard bands are those of `doc/guard_bands.md`.

| Row | Limit | Guard band | A trial must reach |
|---|---|---|---|
| bw | 400 MHz | 70 MHz | 470 MHz at every point |
| cmrr | 30 dB | 1.0 dB | 31.0 dB at every point |
| cmrr_mismatch | 30 dB | 1.5 dB | 31.5 dB in every tt sample |
| cmrr_mismatch_corners | 30 dB | 2.5 dB | 32.5 dB in every sample at every corner |
| zt, noise, pm | 60 dBOhm, 250 nA, 50 deg | 1 dB, 10 nA, 2 deg | |

The hand point `blocks/twin_tia/sizing_sg13g2.toml` (2456.5 um2 by the area model) meets every row on the schematic except the project row, but with these bands it falls short too. Scored once with the objective (`wood size --trials 1 --start blocks/twin_tia/sizing_sg13g2.toml`, commit 4920cb2), it reaches bw 417.6 MHz at ss_rhigh, 50 C, cmrr 30.67 dB at ff_rlow, 85 C, cmrr_mismatch 31.01 dB (tt, 85 C, sample 6) and cmrr_mismatch_corners 29.24 dB (ss_rlow, -40 C, sample 6), a shortfall of 0.267.

## The seed

The seed of commit 9908223 missed 8 of the 10 constraints: its tails kept 21 and 18 mV at ss_rlow, -40 C and gm Rf fell to 0.77 there, so zt took the wrong sense. The corner-aware seed (README, Seed) holds the sense and gm Rf at every corner. Since the Rf grid reaches 10 um (52cb9c3), its matching step takes the Rf pieces to the 10 um by 30 um top of the grid and still finds the cmrr_mismatch target of 31.5 dB out of reach (31.48 dB), so the seed is large. Scored as trial 1 of the run at 1a1243f below (on the grid, so its CSDA pairs have 8 fingers, not 9), it covers 3342.9 um2 and misses bw (389.5 MHz at ss_rhigh, -40 C), cmrr (24.08 dB at ss_rlow, -40 C), noise (357.0 nA at ss_rlow, -40 C), and the bands of zt (60.33 dBOhm at ss_rlow, -40 C) and pm (51.4 deg at ff_rhigh, -40 C), so its mismatch samples are screened.

## Runs

Each run is `python -m wood size --kit sg13g2 --trials 200 --seed 7` with the engine named, on a clean clone at the commit named, with 80 of the 200 trials kept for the refinement (the default). The wall times are not comparable between rows: the first three runs had 8 jobs on the 8-core machine alone, the others 4 jobs each while another run took the other 4 cores.

### Attempts with Optuna TPE

The runs at 1a1243f and 24b5158 had 6 jobs on cores 2 to 7 while lighter work took cores 0 and 1, and the run at 742394a 2 jobs on cores 6 and 7. The run at 24b5158 started from the seed of 1a1243f, because the committed seed was not written again for the wider range until 742394a.

| Commit | What changed before it |
|---|---|
| 1300a7b | corner-aware seed, refinement of single steps, combined and multi-variable moves, bands of `doc/guard_bands.md` |
| ae7b3dc | linearised moves from the centre's neighbours, centre by shortfall with screened trials counted, the seed's CSDA pole at ss_rhigh, -40 C |
| 4920cb2 | a new centre takes the last centre's slopes (its log came out byte for byte the log of ae7b3dc, so no centre of this run took that path) |
| 1a1243f | Rf pieces up to 10 um wide (52cb9c3), the seed written again on that grid (69b4f5e), single steps of every variable first in the refinement (67912ac), the project row cmrr_mismatch_corners on SG13G2 |
| 24b5158 | SG13G2 CSDA pair lengths up to 1 um (from 0.5 um) |
| 742394a | the seed written again for the 1 um pair lengths, whose matching step grew the pairs to 38.25 um by 0.93 um (n) and 135 um by 0.37 um (p) |

| Run | First feasible trial | Feasible trials | Best trial | Area | Shortfall | Rows short (margin) | Wall time |
|---|---|---|---|---|---|---|---|
| optuna tpe, 1300a7b | none | 0 | 196 (refine) | 1244.4 um2 | 0.446 | bw (-0.349), cmrr_mismatch (-0.001), cmrr_mismatch_corners (-0.095), noise (-0.002) | 16.9 min |
| optuna tpe, ae7b3dc | none | 0 | 194 (refine) | 2630.6 um2 | 0.456 | bw (-0.114), cmrr (-0.100), cmrr_mismatch (-0.069), cmrr_mismatch_corners (-0.173) | 19.1 min |
| optuna tpe, 4920cb2 | none | 0 | 194 (refine) | 2630.6 um2 | 0.456 | bw (-0.114), cmrr (-0.100), cmrr_mismatch (-0.069), cmrr_mismatch_corners (-0.173) | 24.2 min |
| optuna tpe, 1a1243f | none | 0 | 199 (refine) | 3973.8 um2 | 0.079 | area (-0.018), cmrr (-0.006), cmrr_mismatch_corners (-0.055) | 33.1 min, 6 jobs |
| optuna tpe, 24b5158 | none | 0 | 189 (refine) | 3568.4 um2 | 0.064 | bw (-0.006), cmrr (-0.005), cmrr_mismatch_corners (-0.050), pm (-0.003) | 30.0 min, 6 jobs |
| optuna tpe, 742394a | none | 0 | 197 (refine) | 3760.8 um2 | 0.433 | bw (-0.134), cmrr (-0.043), cmrr_mismatch (-0.098), cmrr_mismatch_corners (-0.152), noise (-0.006) | 82.8 min, 2 jobs |

Trial 189 of the run at 24b5158 reaches bw 467.49 MHz (ss_rhigh, -40 C), cmrr 30.86 dB (ss_rlow, 85 C), cmrr_mismatch 31.95 dB (tt, 85 C, sample 6), cmrr_mismatch_corners 31.00 dB (ss_rlow, -40 C, sample 28) and pm 51.83 deg (ss_rlow, 27 C), so it meets every row's limit on the schematic but misses four bands. The run at 1a1243f ended in the same way at more area, with its Rf strings of three 7.75 um by 24.25 um pieces. The seed of 742394a starts far worse (bw 282.9 MHz at ss_rhigh, -40 C, noise 1124 nA at ss_rlow, -40 C, pm 38.8 deg at ff_rhigh, -40 C), because its long, wide pairs load the TIAs, and its run ended at 0.433. The pair lengths therefore went back to 0.5 um, which gives the seed of 1a1243f again, byte for byte, and `wood size --kit sg13g2` today is the run at 1a1243f.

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

- bw at ss_rhigh, -40 C. The band asks 470 MHz. The slow devices at -40 C with the high resistors give the least bandwidth there.
- cmrr_mismatch_corners. The band asks 32.5 dB in every one of the 150 corner samples. The worst sample sits at ff_rlow, 85 C near the hand point and at ss_rlow, -40 C or ss_rhigh, 85 C in the seed-started runs.

The figure below draws the worst bw of every trial that was not screened against its worst cmrr_mismatch_corners, for every run on this page up to 24b5158 (the run at 742394a lies inside the front), with the limits, the limits with their guard bands and the front of all trials. It was made with `python3 bench/sizing_front.py LABEL=FOLDER ...` over the run folders named in the tables, at 3ba5df7.

![bw against cmrr_mismatch_corners over every SG13G2 sizing run](sizing_front_sg13g2.png)

| Run | Trial | bw | cmrr_mismatch_corners | Area |
|---|---|---|---|---|
| optuna tpe, 24b5158 | 154 (refine) | 413.4 MHz | 32.01 dB | 3785.2 um2 |
| optuna tpe, 24b5158 | 194 (refine) | 440.8 MHz | 31.66 dB | 3692.3 um2 |
| refinement from its trial 187, 67912ac | 82 (refine) | 463.7 MHz | 31.28 dB | 2506.8 um2 |
| refinement from its trial 187, 67912ac | 92 (refine) | 470.1 MHz | 31.13 dB | 2520.6 um2 |
| refinement from its trial 187, 67912ac | 52 (refine) | 489.4 MHz | 30.92 dB | 2506.8 um2 |
| optuna tpe, 1a1243f | 127 (refine) | 507.9 MHz | 30.09 dB | 4229.6 um2 |
| optuna tpe, 1a1243f | 192 (refine) | 539.8 MHz | 29.37 dB | 3973.8 um2 |

These are 7 of the 22 trials on the front. Three runs from two starts (the refinement near the hand point and the two Optuna runs from today's seed), at areas from 2500 to 4200 um2, make up the front, which passes 470 MHz at 31.1 dB, 1.4 dB under the band. Many trials meet both limits (400 MHz and 30 dB), none both bands. The four runs from the earlier seed stay well inside it.

Each variable moves the two rows against each other. `python3 bench/sensitivity.py --kit sg13g2 --sizing SIZING --jobs 2` with the points and steps of the table, on trial 92 of the refinement (3ba5df7), printed:

| Step from trial 92 | cmrr, ff_rlow, 85 C | cmrr, ss_rlow, -40 C | cmrr, ss_rhigh, 85 C | bw, ss_rhigh, -40 C |
|---|---|---|---|---|
| trial 92 itself | 32.231 dB | 33.505 dB | 33.282 dB | 470.079 MHz |
| csda_pair.ln 0.48 to 0.6 um | -0.324 dB | +0.143 dB | +0.006 dB | +16.105 MHz |
| csda_pair.lp 0.36 to 0.5 um | -1.147 dB | -0.388 dB | -0.980 dB | +33.063 MHz |
| csda_pair.wn 70 to 84 um | +0.830 dB | +0.413 dB | +0.570 dB | -28.921 MHz |
| csda_pair.wp 91 to 112 um | +0.917 dB | +0.496 dB | +0.825 dB | -39.644 MHz |
| csda_tail.ln 0.13 to 0.18 um | -2.400 dB | -0.870 dB | -2.509 dB | +1.854 MHz |
| csda_tail.lp 0.21 to 0.3 um | +0.828 dB | +0.082 dB | -0.199 dB | -7.776 MHz |
| csda_tail.wn 24 to 36 um | -0.378 dB | +0.289 dB | -0.632 dB | +5.866 MHz |
| csda_tail.wp 41 to 60 um | -1.377 dB | +0.865 dB | +0.161 dB | +7.431 MHz |
| rl.piece_l 12.25 to 13 um | +0.257 dB | +0.453 dB | +0.386 dB | -22.175 MHz |
| rf.piece_l 17 to 14 um | +0.000 dB | +0.000 dB | +0.000 dB | +6.004 MHz |
| tia.wn 81 to 100 um | -0.407 dB | +0.015 dB | +0.064 dB | -6.796 MHz |
| tia.lp 0.13 to 0.2 um | -1.591 dB | -0.009 dB | +0.061 dB | +2.184 MHz |

The figures of trial 92 equal those of its trial log. The CSDA sets both rows. Its gain (RL and the pair widths) buys cmrr at every corner for 30 to 70 MHz a decibel, and the cheap levers move one corner against another (a wider p tail trades ff_rlow, 85 C for ss_rlow, -40 C). Rf moves no cmrr, and its zt and noise margins are wide (zt 72.72 dBOhm against 61, noise 145.56 nA against 240), but it gives only 2 MHz an um, because the CSDA's pole sets the bandwidth at ss_rhigh, -40 C. The nominal cmrr also falls by about 4.2 dB from -40 C to 85 C at tt and ff (1.5 dB at ss), and the mismatch samples spread by 0.7 to 1.3 dB (sigma) at each corner, so the worst of 30 samples sits 1.1 to 2.3 dB under the nominal figure. To clear 32.5 dB in every sample, the nominal cmrr at ss_rlow, -40 C must therefore reach about 34.8 dB (33.5 dB at trial 92), with bw held at 470 MHz. The pair length range was widened to 1 um on that evidence (24b5158), and the run that followed reached the same curve, so it went back to 0.5 um after the seed of the wider range proved a worse start.

The CSDA's gain sets its common-mode rejection (README, Seed, step 5), and gain at the pole that bw needs costs current, which the stack cannot carry at 1.08 V and -40 C. With the 1 dB band that cmrr_mismatch_corners had before `doc/guard_bands.md`, trial 92 would be feasible, but a band is never lowered to reach feasibility. The band covers the fresh draws of the extracted cell (2.10 dB on SKY130), which SG13G2 will have as soon as it is laid out.

The committed `sizing_sg13g2.toml` therefore stays the hand point, which meets every row but the project row cmrr_mismatch_corners on the schematic (`signoff/pending`). Trial 92 (the tables above) is the start for the next sizing turn. In a copy of the tree at 23a5fa9 with trial 92 as `sizing_sg13g2.toml`, `signoff run signoff/twin_tia_sg13g2.toml --only spec` met every row on the schematic with the default draw and with `--seed 13` and `--seed 14`. The mismatch rows came out as below, so the project row holds under fresh draws on the schematic, but by less than its band.

| Draw | cmrr_mismatch (worst of 150 at tt) | cmrr_mismatch_corners (worst of 150 at the corners) |
|---|---|---|
| default (samples 1 to 30) | 31.73 dB (tt, 85 C, sample 6) | 31.13 dB (ff_rlow, sample 28) |
| `--seed 13` | 32.03 dB (tt, 85 C) | 31.06 dB (ff_rlow) |
| `--seed 14` | 31.56 dB (tt, 85 C) | 30.59 dB (ff_rlow) |

## What is left

No search of the SG13G2 twin TIA on today's variables has met every band, and the front above suggests that the search is not what is short. Closing the last 1.4 dB needs either a CSDA whose common-mode rejection does not fall with temperature and supply as this one's does, or more gain at the same pole, which the stack at 1.08 V cannot carry. Both are changes to the circuit, not to the sizing. Until then `wood size --kit sg13g2` exits 1 with its least short trial, and the SG13G2 rows stay as `signoff/pending` gives them.
