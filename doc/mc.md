# Mismatch yield

`wood mc` runs fixed-seed mismatch samples of the twin TIA at every corner and temperature of the locked rows and prints the yield of every binding row. It runs the same bench decks as `wood size`, through the same batch runner. Each process loads the models once for one bench, corner and temperature and then runs every sample in turn, with `setseed` before each `reset`. By default the schematic of the block's sizing is run. With `--extracted` the netlist that signoff extracted from the built cell is run instead.

```
python -m wood mc --runs 30
python -m wood mc --runs 30 --extracted --jobs 8
python -m wood mc --runs 3 --corner tt --temp 27 --row cmrr
```

A progress line is printed as each bench, corner and temperature finishes, for example `mc: 12 of 170 points, 360 of 5100 samples done` on the SKY130 schematic. At the end the command prints one line a row, with the yield, the worst value with its point and sample, the mean and the sigma.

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

Sample k of a run is drawn with the ngspice seed SEED + k - 1. The default seed therefore gives signoff's own samples 1 to N, and `--seed 31 --runs 30` gives 30 samples that share none of the default draws. On the netlist that the full `signoff run signoff/twin_tia_sky130.toml` of commit 4813994 extracted, samples 1 and 2 of the cmrr bench at tt, 27 C print 41.6486 dB and 36.5737 dB, the same figures as that run. Note that two extractions of one layout need not write the same RC network, so on the netlist that `make mc-full` extracted again from the same cell the same samples print 41.6498 dB and 36.5742 dB.

The default extracted netlist is the one that `signoff run signoff/twin_tia_sky130.toml` leaves for its spec checks. It holds the RC parasitics of `cells/twin_tia/rc/flat.spice` under the schematic's port and net names. Any netlist that defines the block's cell with the schematic's ports can be given after `--extracted`. `--extracted` and `--sizing` cannot be given together, because the extracted cell carries the sizing it was drawn with.

## Rows and points

Every row that `wood size` scores is run, with the points of its locked row (the 35 corner and temperature points of the locked corners and the configuration's tt_rhigh and tt_rlow for zt, bw, noise, cmrr, pm and the structural rows, the tt and ff points for the `*_tt_ff` rows, the same points at 1.62 V for the `*_low_supply` rows, tt_rhigh and tt_rlow at 1.62 V, 1.8 V and 1.98 V for the `*_tt_rcorners` rows, tt at five temperatures for cmrr_mismatch, and each corner at its own temperature for cmrr_mismatch_corners). Each point runs all N samples. The area row is held by the area model, which mismatch does not move, so it is left out. On the extracted cell gm_rf_l and gm_rf_d are also left out, because the gmrf bench reads the gm of each device by its schematic name. A line names each row that is left out.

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

`make mc-full` draws the SKY130 cell, runs `signoff run signoff/twin_tia_sky130.toml --only lvs,pex --out build/mc/signoff_sky130` to extract it, and then runs `wood mc --runs 30 --extracted` on that netlist, 8250 samples at 275 points (ac, noise, cmrr and loop at the 35 corner points, ac, noise and cmrr at the 15 tt and ff points at 1.62 V, and ac, noise and cmrr at the 30 points of the `*_tt_rcorners` rows). The runs below were made before the tt_rhigh and tt_rlow corners were added, with 4350 samples at 145 points. The extraction goes to its own folder, so a sign-off report under `build/signoff` is kept. `MC_JOBS=N` sets `--jobs`. The run is not part of CI.

On the cell of commit 4813994, `make mc-full MC_JOBS=4` took 22 s to draw and extract the cell and then 11.8 minutes in `wood mc` (from the times of its log and of `summary.csv`), while the other four cores of the machine ran other simulations. The schematic is faster: `python -m wood mc --runs 30 --jobs 4` ran its 5100 samples at 170 points (the gmrf bench included) in 35 s, before the tt_rhigh and tt_rlow corners were added; it now runs 310 points.

`wood mc` exits with 1 while any sample of the SKY130 cell misses a row, and make then stops with `Error 1` and exits with 2 (see the yield below).

## Yield of the SKY130 cell

`make mc-full MC_JOBS=4` ran on the hand point of commit 4813994 (4 jobs). Each row counts 30 samples at each of its points, so the 25-point rows hold 750 samples and the tt and ff rows 450. The ss corners run at 1.62 V, the supply of their locked corners, like the `*_low_supply` rows. `wood mc` exited with 1, because samples miss seven rows.

| Row | Limit | Yield | Worst | Where | Mean | Sigma |
|---|---|---|---|---|---|---|
| zt | >= 60 dBOhm | 750/750 (100.0 %) | 65.41 dBOhm | ac/ss_rlow/-40C, sample 11 | 85.11 | 5.9 |
| bw | >= 400 MHz | 480/750 (64.0 %) | 99.34 MHz | ac/ss_rhigh/-40C, sample 11 | 549.4 | 261 |
| noise | <= 250 nA | 690/750 (92.0 %) | 639.1 nA | noise/ss_rlow/-40C, sample 11 | 118.2 | 123 |
| cmrr | >= 30 dB | 684/750 (91.2 %) | 20.46 dB | cmrr/ss_rlow/-40C, sample 11 | 36.42 | 5.98 |
| cmrr_mismatch | >= 30 dB | 150/150 (100.0 %) | 31.98 dB | cmrr/tt/85C, sample 19 | 39.89 | 4.79 |
| pm | >= 50 deg | 750/750 (100.0 %) | 53.86 deg | loop/ss_rlow/50C, sample 11 | 67.31 | 9.78 |
| zt_tt_ff | >= 60 dBOhm | 450/450 (100.0 %) | 85.04 dBOhm | ac/tt/-40C, sample 11 | 87.84 | 1.55 |
| bw_tt_ff | >= 400 MHz | 450/450 (100.0 %) | 403.6 MHz | ac/tt/-40C, sample 22 | 734 | 144 |
| noise_tt_ff | <= 250 nA | 450/450 (100.0 %) | 82.91 nA | noise/ff_rlow/85C, sample 13 | 72.41 | 5.92 |
| cmrr_tt_ff | >= 30 dB | 445/450 (98.9 %) | 29.56 dB | cmrr/ff_rlow/85C, sample 19 | 38.31 | 5.47 |
| cmrr_mismatch_corners | >= 30 dB | 117/150 (78.0 %) | 20.46 dB | cmrr/ss_rlow/-40C, sample 11 | 35.19 | 8.19 |
| zt_low_supply | >= 60 dBOhm | 450/450 (100.0 %) | 73.13 dBOhm | ac/tt/-40C/1.62V, sample 11 | 82.76 | 4.48 |
| bw_low_supply | >= 400 MHz | 243/450 (54.0 %) | 142.9 MHz | ac/tt/-40C/1.62V, sample 11 | 414.9 | 154 |
| noise_low_supply | <= 250 nA | 450/450 (100.0 %) | 237.5 nA | noise/tt/-40C/1.62V, sample 11 | 99.07 | 40 |
| cmrr_low_supply | >= 30 dB | 443/450 (98.4 %) | 28.53 dB | cmrr/tt/-40C/1.62V, sample 29 | 40.78 | 5.25 |
| sense | >= 0.001 Ohm | 750/750 (100.0 %) | 1864 Ohm | ac/ss_rlow/-40C, sample 11 | 2.101e+04 | 8.45e+03 |

The misses follow the points where the CSDA runs on its least current, at 1.62 V and low temperature (`doc/hand_sizing.md`), and mismatch adds few of its own. The points below miss with every one of their 30 samples unless a count is given.

| Row | Points that miss |
|---|---|
| bw | every ss point but ss_rlow, 85 C (9 points) |
| noise | ss_rhigh and ss_rlow at -40 C |
| cmrr | ss_rhigh and ss_rlow at -40 C, and 1 sample at ss_rlow, 0 C, 2 at ff_rhigh, 85 C and 3 at ff_rlow, 85 C |
| cmrr_tt_ff | 2 samples at ff_rhigh, 85 C and 3 at ff_rlow, 85 C |
| cmrr_mismatch_corners | ss_rlow, -40 C, and 3 samples at ff_rlow, 85 C |
| bw_low_supply | tt at -40, 0 and 27 C, ff_rhigh at -40 and 0 C, ff_rlow at -40 C, and 27 samples at ff_rlow, 0 C |
| cmrr_low_supply | 7 samples at tt, -40 C |

Mismatch moves the bandwidth little beside the corners. At each point that misses bw or bw_low_supply, the 30 samples lie within about 7 % of each other (99.3 to 106.4 MHz at ss_rhigh, -40 C, and 142.9 to 152.3 MHz at tt, -40 C, 1.62 V). At tt, -40 C and 1.8 V the bandwidth keeps only 3.6 MHz above its row (403.6 MHz, sample 22). The bw_low_supply histogram shows the points at 1.62 V on both sides of the limit, and the cmrr_mismatch_corners histogram shows the ss_rlow, -40 C samples apart from the rest, all under 26 dB.

![bw_low_supply over 450 samples of the extracted SKY130 cell](mc_sky130_bw_low_supply.png)

![cmrr_mismatch_corners over 150 samples of the extracted SKY130 cell](mc_sky130_cmrr_mismatch_corners.png)

## Comparison with signoff and the hand sizing

The cmrr spread at tt, 27 C was run by both tools on the committed SKY130 schematic (the hand point of `doc/hand_sizing.md`). Its nominal cmrr there is 37.329 dB.

```
python -m wood mc --runs 30 --corner tt --temp 27 --row cmrr_mismatch --jobs 2
signoff sim signoff/twin_tia_sky130.toml cmrr --schematic --corner tt --samples 30 --at temp=27 -j 2
```

| Figure at tt, 27 C, 30 samples | wood mc | signoff sim | Difference | Allowed |
|---|---|---|---|---|
| cmrr mean | 38.212 dB | 38.212 dB | 0 % | 10 % |
| cmrr sigma | 2.627 dB | 2.627 dB | 0 % | 30 % |
| least cmrr | 33.682 dB (sample 25) | 33.682 dB (sample 25) | 0 | |
| greatest cmrr | 44.964 dB (sample 3) | 44.964 dB (sample 3) | 0 | |

Both tools draw the same samples, so the figures agree to every printed digit. signoff runs each sample in its own process with `.option seed`, and `wood mc` runs them in one process with `setseed`, so the agreement shows that the runner's reseeding gives signoff's draws. signoff's values are kept in `tests/fixtures/signoff_cmrr_tt27_sky130.csv`.

The sigma of the Rf string mismatch was measured on the Rf string alone. The gmrf bench holds a copy of one Rf string (two pieces of 2.85 um by 15.5 um) with 0.1 V across it and prints its resistance (`rf_ohm`), so its spread over the samples is the spread of one string. The hand figure of `doc/hand_sizing.md` is the sigma of the difference of two strings, built from the kit's body and head coefficients, and is compared with the sigma of one string times the square root of 2.

```
python -m wood mc --runs 300 --corner tt --temp 27 --row gm_rf_l --jobs 2
```

| Figure at tt, 27 C, 300 samples | wood mc | Hand figure | Difference | Allowed |
|---|---|---|---|---|
| sigma of one Rf string | 0.251 % (9.59 Ohm of 3817.6 Ohm) | 0.27 % | | |
| sigma of the difference of two strings | 0.355 % | 0.38 % | -7 % | 20 % |

The sigma of a sigma estimated from 300 samples is about 4 %, so the simulated string lies about two of those below the hand figure. The hand figure takes the head share of each piece from its resistance at tt. `tests/test_mc.py` runs both comparisons, in about 11 s together on two cores.
