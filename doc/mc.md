# Mismatch yield

`wood mc` runs fixed-seed mismatch samples of the twin TIA at every corner and temperature of the locked rows and prints the yield of every binding row. It runs the same bench decks as `wood size`, through the same batch runner. Each process loads the models once for one bench, corner and temperature and then runs every sample in turn, with `setseed` before each `reset`. By default the schematic of the block's sizing is run. With `--extracted` the netlist that signoff extracted from the built cell is run instead.

```
python -m wood mc --runs 30
python -m wood mc --runs 30 --extracted --jobs 8
python -m wood mc --runs 3 --corner tt --temp 27 --row cmrr
```

A progress line is printed as each bench, corner and temperature finishes, for example `mc: 12 of 125 points, 360 of 3750 samples done`. At the end the command prints one line a row, with the yield, the worst value with its point and sample, the mean and the sigma.

## Options

| Option | Default | Meaning |
|---|---|---|
| `--runs` | (required) | mismatch samples at every point, 1 or more |
| `--kit` | sky130 | sky130 or sg13g2 |
| `--block` | twin_tia | the block folder under `blocks/` |
| `--sizing` | `blocks/BLOCK/sizing_KIT.toml` | the sizing of the schematic |
| `--extracted [NETLIST]` | off | run the extracted cell, by default `build/signoff/BLOCK_KIT/netlists/BLOCK.spice` |
| `--jobs` | the cores this process may run on | parallel ngspice processes |
| `--seed` | 1 | ngspice seed of the first sample |
| `--corner` | every locked corner | run this corner only, and can be given more than once |
| `--temp` | every temperature | run this temperature only, and can be given more than once |
| `--row` | every binding row | run this row only, and can be given more than once |
| `--output` | `runs/mc/KIT/BLOCK` | the folder of the results and the ngspice runs |

Sample k of a run is drawn with the ngspice seed SEED + k - 1. The default seed therefore gives signoff's own samples 1 to N, and `--seed 31 --runs 30` gives 30 samples that share none of the default draws. On the extracted SKY130 cell, samples 1 and 2 of the cmrr bench at tt, 27 C print 39.9399 dB and 39.777 dB, the same figures as signoff's full run on that netlist.

The default extracted netlist is the one that `signoff run signoff/twin_tia_sky130.toml` leaves for its spec checks. It holds the RC parasitics of `cells/twin_tia/rc/flat.spice` under the schematic's port and net names. Any netlist that defines the block's cell with the schematic's ports can be given after `--extracted`. `--extracted` and `--sizing` cannot be given together, because the extracted cell carries the sizing it was drawn with.

## Rows and points

Every row that `wood size` scores is run, with the points of its locked row (the 25 corner and temperature points for zt, bw, noise, cmrr, pm and the structural rows, the tt and ff points for the `*_tt_ff` rows, tt at five temperatures for cmrr_mismatch, and each corner at its own temperature for cmrr_mismatch_corners). Each point runs all N samples. The area row is held by the area model, which mismatch does not move, so it is left out. On the extracted cell gm_rf_l and gm_rf_d are also left out, because the gmrf bench reads the gm of each device by its schematic name. A line names each row that is left out.

A sample meets a row when its figure meets the locked limit itself (at or above a lower limit, at or below an upper one). The guard bands of `variables.toml` are not applied. The worst value is the least one of a lower limit and the greatest one of an upper limit. The mean and sigma are taken over the measured samples, and sigma is the sample standard deviation (divided by N - 1).

A sample whose figure is missing, NaN or infinite, or reads 0 or below for a figure that is positive by nature, was not measured. It stays in the count and is a miss. The table and `summary.csv` give the count of such samples, and `problems.log` names the point, sample and reason for each.

## Results

| File | Contents |
|---|---|
| `summary.csv` | one line a row: figure, sense, limit, unit, samples, met, missed, not measured, yield in %, worst value, its point and sample, mean, sigma |
| `samples.csv` | every figure of every sample, by bench, corner, temperature, supply and sample |
| `ROW.png` | the histogram of each row, with its limit drawn in |
| `problems.log` | every problem of the runs |
| `spice/` | the cell netlist and one folder a bench, corner and temperature with its deck and ngspice log |

Every file and histogram is removed at the start of a run, so that none is left from an earlier one. The first line of each CSV file names the command and the netlist that made it.

The command exits with 0 when every sample of every row was measured and met its limit, and with 1 when a sample missed a limit or was not measured. The table and the files are written in both cases. An unknown kit, block, row or corner, a temperature that no row holds, a `--runs` or `--jobs` below 1, a seed out of range, a missing or garbled sizing file, or a missing extracted netlist stops the command with one line and exit status 2 before anything is written. `--extracted` on a kit whose cell is not laid out yet (SG13G2) is refused the same way. An interrupt stops every ngspice process and exits with 130.

## Full run on the extracted cell

`make mc-full` draws the SKY130 cell, runs `signoff run signoff/twin_tia_sky130.toml --only lvs,pex --out build/mc/signoff_sky130` to extract it, and then runs `wood mc --runs 30 --extracted` on that netlist, 3000 samples at 100 points (ac, noise, cmrr and loop at 25 points). The extraction goes to its own folder, so a sign-off report under `build/signoff` is kept. `MC_JOBS=N` sets `--jobs`. The run is not part of CI.

A run of 2 samples at every point on the extracted cell of commit 1a7d03b took 4.0 minutes at `--jobs 2` on two cores (457 s of processor time). Runs of 2 and 6 samples at tt, 27 C put a sample at about the cost of a model load there. The full run is therefore expected to take about 80 minutes of processor time, or about 40 minutes at `--jobs 2` and 10 minutes at `--jobs 8`. The schematic is faster: 30 samples at the 5 benches of tt, 27 C took 9.3 s at `--jobs 2`, so all 125 points take about 4 minutes.

The exit status of `make mc-full` is that of `wood mc`, so it ends in an error while the SKY130 cell misses at the ss corners (see the yield below).

## Yield of the SKY130 cell

`make mc-full MC_JOBS=N` ran on clean clones of two commits: 8a1f07b, the cell before its CSDA halves were mirrored (4 jobs on 4 cores, 23 minutes), and 2473171, the mirrored cell (6 jobs on 6 cores, 22 minutes). Both draw the committed sizing, and each table entry comes from the `summary.csv` of its run. Each row counts 30 samples at each of its points, so the 25-point rows hold 750 samples. Both runs exited with 1, because the rows below miss at the ss corners, as `signoff/pending` says.

| Row | Limit | Yield, 8a1f07b | Yield, 2473171 | Worst, 2473171 | Where | Mean | Sigma |
|---|---|---|---|---|---|---|---|
| zt | >= 60 dBOhm | 690/750 | 690/750 (92.0 %) | 49.02 dBOhm | ac/ss_rlow/-40C, sample 8 | 76.65 | 10.02 |
| bw | >= 400 MHz | 562/750 | 577/750 (76.9 %) | 50.44 MHz | ac/ss_rlow/-40C, sample 26 | 564.6 | 201.1 |
| noise | <= 250 nA | 630/750 | 630/750 (84.0 %) | 1067 nA | noise/ss_rlow/-40C, sample 16 | 193 | 248.2 |
| cmrr | >= 30 dB | 510/750 | 509/750 (67.9 %) | 3.316 dB | cmrr/ss_rlow/-40C, sample 8 | 31.72 | 10.11 |
| cmrr_mismatch | >= 30 dB | 150/150 | 150/150 (100.0 %) | 31.73 dB | cmrr/tt/85C, sample 16 | 36.5 | 2.955 |
| pm | >= 50 deg | 750/750 | 750/750 (100.0 %) | 59.23 deg | loop/ss_rlow/27C, sample 29 | 74.32 | 12.13 |
| zt_tt_ff | >= 60 dBOhm | 450/450 | 450/450 (100.0 %) | 73.64 dBOhm | ac/tt/-40C, sample 25 | 83.05 | 3.142 |
| bw_tt_ff | >= 400 MHz | 450/450 | 450/450 (100.0 %) | 435.7 MHz | ac/tt/-40C, sample 10 | 696 | 108.2 |
| noise_tt_ff | <= 250 nA | 450/450 | 450/450 (100.0 %) | 91.28 nA | noise/tt/-40C, sample 16 | 74.66 | 7.142 |
| cmrr_tt_ff | >= 30 dB | 450/450 | 450/450 (100.0 %) | 30.82 dB | cmrr/ff_rlow/85C, sample 12 | 37.67 | 4.642 |
| cmrr_mismatch_corners | >= 30 dB | 119/150 | 117/150 (78.0 %) | 3.316 dB | cmrr/ss_rlow/-40C, sample 8 | 30.01 | 14.11 |
| sense | >= 0.001 Ohm | 750/750 | 750/750 (100.0 %) | 282.5 Ohm | ac/ss_rlow/-40C, sample 8 | 1.04e+04 | 6858 |

The misses sit at ss below 85 C, where the CSDA of this sizing runs starved (`doc/hand_sizing.md`), and every tt and ff row holds in every sample. The mirrored cell redraws its mismatch, because the extracted device order changed, so its worst samples move by a few tenths of a decibel. Its bw histogram and its cmrr_mismatch_corners histogram, with the limits drawn in, show the same split between the starved ss points and the rest.

![bw over 750 samples of the extracted SKY130 cell](mc_sky130_bw.png)

![cmrr_mismatch_corners over 150 samples of the extracted SKY130 cell](mc_sky130_cmrr_mismatch_corners.png)

## Comparison with signoff and the hand sizing

The cmrr spread at tt, 27 C was run by both tools on the committed SKY130 schematic (commit 1a7d03b).

```
python -m wood mc --runs 30 --corner tt --temp 27 --row cmrr_mismatch --jobs 2
signoff sim signoff/twin_tia_sky130.toml cmrr --schematic --corner tt --samples 30 --at temp=27 -j 2
```

| Figure at tt, 27 C, 30 samples | wood mc | signoff sim | Difference | Allowed |
|---|---|---|---|---|
| cmrr mean | 38.799 dB | 38.799 dB | 0 % | 10 % |
| cmrr sigma | 2.578 dB | 2.578 dB | 0 % | 30 % |
| least cmrr | 34.124 dB (sample 25) | 34.124 dB (sample 25) | 0 | |

Both tools draw the same samples, so the figures agree to every printed digit. signoff runs each sample in its own process with `.option seed`, and `wood mc` runs them in one process with `setseed`, so the agreement shows that the runner's reseeding gives signoff's draws. signoff's values are kept in `tests/fixtures/signoff_cmrr_tt27_sky130.csv`.

The sigma of the Rf string mismatch was measured on the Rf string alone. The gmrf bench holds a copy of one Rf string (two pieces of 2.85 um by 17 um) with 0.1 V across it and prints its resistance (`rf_ohm`), so its spread over the samples is the spread of one string. The hand figure of `doc/hand_sizing.md` is the sigma of the difference of two strings, built from the kit's body and head coefficients, and is compared with the sigma of one string times the square root of 2.

```
python -m wood mc --runs 300 --corner tt --temp 27 --row gm_rf_l --jobs 2
```

| Figure at tt, 27 C, 300 samples | wood mc | Hand figure | Difference | Allowed |
|---|---|---|---|---|
| sigma of one Rf string | 0.238 % (9.88 Ohm of 4159 Ohm) | 0.26 % | | |
| sigma of the difference of two strings | 0.336 % | 0.37 % | -9 % | 20 % |

The sigma of a sigma estimated from 300 samples is about 4 %, so the simulated string lies somewhat below the hand figure. The hand figure takes the head share of each piece from its resistance at tt. `tests/test_mc.py` runs both comparisons, in about 15 s together on two cores.
