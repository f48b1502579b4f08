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

Sample k of a run is drawn with the ngspice seed SEED + k - 1. The default seed therefore gives signoff's own samples 1 to N, and `--seed 31 --runs 30` gives 30 samples that share none of the default draws. On the extracted SKY130 cell, samples 1 and 2 of the cmrr bench at tt, 27 C print 34.362 dB and 36.9693 dB, the same figures as signoff's full run on that netlist.

The default extracted netlist is the one that `signoff run signoff/twin_tia_sky130.toml` leaves for its spec checks. It holds the RC parasitics of `cells/twin_tia/rc/flat.spice` under the schematic's port and net names. Any netlist that defines the block's cell with the schematic's ports can be given after `--extracted`. `--extracted` and `--sizing` cannot be given together, because the extracted cell carries the sizing it was drawn with.

## Rows and points

Every row that `wood size` scores is run, with the points of its locked row (the 25 corner and temperature points for zt, bw, noise, cmrr, pm and the structural rows, the tt and ff points for the `*_tt_ff` rows, the same points at 1.62 V for the `*_low_supply` rows, tt at five temperatures for cmrr_mismatch, and each corner at its own temperature for cmrr_mismatch_corners). Each point runs all N samples. The area row is held by the area model, which mismatch does not move, so it is left out. On the extracted cell gm_rf_l and gm_rf_d are also left out, because the gmrf bench reads the gm of each device by its schematic name. A line names each row that is left out.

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

The exit status of `make mc-full` is that of `wood mc`, so it ends in an error while any sample of the SKY130 cell misses a row (see the yield below).

## Yield of the SKY130 cell

`make mc-full MC_JOBS=6` ran on the low-threshold hand point of commit 668d634 (6 jobs on 8 cores, 7 minutes after the extraction). Each row counts 30 samples at each of its points, so the 25-point rows hold 750 samples and the tt and ff rows 450. The run exited with 1, because two samples at ss_rlow, -40 C miss the cmrr row, as `signoff/pending` says for cmrr_mismatch_corners.

| Row | Limit | Yield | Worst | Where | Mean | Sigma |
|---|---|---|---|---|---|---|
| zt | >= 60 dBOhm | 750/750 (100.0 %) | 74.56 dBOhm | ac/ss_rlow/-40C, sample 25 | 85.16 | 4.38 |
| bw | >= 400 MHz | 750/750 (100.0 %) | 406.0 MHz | ac/ss_rhigh/-40C, sample 18 | 617.9 | 86.8 |
| noise | <= 250 nA | 750/750 (100.0 %) | 106.8 nA | noise/ss_rlow/-40C, sample 2 | 78.85 | 11.1 |
| cmrr | >= 30 dB | 748/750 (99.7 %) | 29.66 dB | cmrr/ss_rlow/-40C, sample 23 | 36.6 | 3.42 |
| cmrr_mismatch | >= 30 dB | 150/150 (100.0 %) | 33.36 dB | cmrr/tt/85C, sample 1 | 37.73 | 2.72 |
| pm | >= 50 deg | 750/750 (100.0 %) | 55.84 deg | loop/ss_rlow/0C, sample 12 | 71.94 | 11.5 |
| zt_tt_ff | >= 60 dBOhm | 450/450 (100.0 %) | 86.11 dBOhm | ac/tt/-40C, sample 25 | 88.12 | 1.96 |
| bw_tt_ff | >= 400 MHz | 450/450 (100.0 %) | 513.5 MHz | ac/ff_rhigh/85C, sample 18 | 651.3 | 74.7 |
| noise_tt_ff | <= 250 nA | 450/450 (100.0 %) | 84.05 nA | noise/ff_rlow/85C, sample 12 | 71.99 | 6.45 |
| cmrr_tt_ff | >= 30 dB | 450/450 (100.0 %) | 33.36 dB | cmrr/tt/85C, sample 1 | 38.31 | 3.05 |
| cmrr_mismatch_corners | >= 30 dB | 148/150 (98.7 %) | 29.66 dB | cmrr/ss_rlow/-40C, sample 23 | 36.5 | 4.02 |
| zt_low_supply | >= 60 dBOhm | 450/450 (100.0 %) | 81.38 dBOhm | ac/tt/-40C/1.62V, sample 25 | 84.28 | 2.01 |
| bw_low_supply | >= 400 MHz | 450/450 (100.0 %) | 510.8 MHz | ac/ff_rhigh/85C/1.62V, sample 18 | 612.4 | 58.2 |
| noise_low_supply | <= 250 nA | 450/450 (100.0 %) | 89.41 nA | noise/ff_rlow/85C/1.62V, sample 12 | 77.32 | 6.42 |
| cmrr_low_supply | >= 30 dB | 450/450 (100.0 %) | 32.66 dB | cmrr/tt/85C/1.62V, sample 1 | 36.94 | 2.52 |
| sense | >= 0.001 Ohm | 750/750 (100.0 %) | 5346 Ohm | ac/ss_rlow/-40C, sample 25 | 2.03e+04 | 9.02e+03 |

The only misses are two cmrr samples at ss_rlow, -40 C, where the CSDA runs on its least current (`doc/hand_sizing.md`). The bandwidth under mismatch comes closest to its row at ss_rhigh, -40 C (406.0 MHz). The bw histogram and the cmrr_mismatch_corners histogram, with the limits drawn in, show both.

![bw over 750 samples of the extracted SKY130 cell](mc_sky130_bw.png)

![cmrr_mismatch_corners over 150 samples of the extracted SKY130 cell](mc_sky130_cmrr_mismatch_corners.png)

## Comparison with signoff and the hand sizing

The cmrr spread at tt, 27 C was run by both tools on the committed SKY130 schematic (the low-threshold hand point).

```
python -m wood mc --runs 30 --corner tt --temp 27 --row cmrr_mismatch --jobs 2
signoff sim signoff/twin_tia_sky130.toml cmrr --schematic --corner tt --samples 30 --at temp=27 -j 2
```

| Figure at tt, 27 C, 30 samples | wood mc | signoff sim | Difference | Allowed |
|---|---|---|---|---|
| cmrr mean | 38.603 dB | 38.603 dB | 0 % | 10 % |
| cmrr sigma | 1.909 dB | 1.909 dB | 0 % | 30 % |
| least cmrr | 34.273 dB (sample 26) | 34.273 dB (sample 26) | 0 | |

Both tools draw the same samples, so the figures agree to every printed digit. signoff runs each sample in its own process with `.option seed`, and `wood mc` runs them in one process with `setseed`, so the agreement shows that the runner's reseeding gives signoff's draws. signoff's values are kept in `tests/fixtures/signoff_cmrr_tt27_sky130.csv`.

The sigma of the Rf string mismatch was measured on the Rf string alone. The gmrf bench holds a copy of one Rf string (two pieces of 2.85 um by 16 um) with 0.1 V across it and prints its resistance (`rf_ohm`), so its spread over the samples is the spread of one string. The hand figure of `doc/hand_sizing.md` is the sigma of the difference of two strings, built from the kit's body and head coefficients, and is compared with the sigma of one string times the square root of 2.

```
python -m wood mc --runs 300 --corner tt --temp 27 --row gm_rf_l --jobs 2
```

| Figure at tt, 27 C, 300 samples | wood mc | Hand figure | Difference | Allowed |
|---|---|---|---|---|
| sigma of one Rf string | 0.255 % (10.0 Ohm of 3931 Ohm) | 0.27 % | | |
| sigma of the difference of two strings | 0.360 % | 0.38 % | -5 % | 20 % |

The sigma of a sigma estimated from 300 samples is about 4 %, so the simulated string lies somewhat below the hand figure. The hand figure takes the head share of each piece from its resistance at tt. `tests/test_mc.py` runs both comparisons, in about 15 s together on two cores.
