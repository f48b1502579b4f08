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

RUNS

## What holds the runs short

ANALYSIS
