# Guard bands

`wood size` holds every constraint at its limit plus the guard band of `[guard]` in `blocks/twin_tia/variables.toml` (README, Objective and constraints). Three bands must cover what the objective cannot see. The objective scores cmrr_mismatch and cmrr_mismatch_corners on the schematic with the fixed samples 1 to 30, while the extracted SKY130 cell splits each multi-finger device into parallel devices, so the same sample numbers draw other mismatch there. Extraction also costs bandwidth, which the bw band must cover. This page gives the measurement on the committed sizing points and the bands that it supports.

## Measurement

Every run was made at commit 9908223 on three cores (`taskset -c 0-2`). The SKY130 cell was built with `make netlist layout`, and the netlist was unchanged.

| Run | Command | Netlist | Wall time |
|---|---|---|---|
| SKY130 objective's draw | `signoff sim signoff/twin_tia_sky130.toml ac cmrr --schematic --samples 30 -j 3` | schematic | 60 s |
| SKY130 default | `signoff run signoff/twin_tia_sky130.toml --only spec -j 3` | extracted | 472 s |
| SKY130 seed 11 | the same with `--seed 11` | extracted | 493 s |
| SKY130 seed 12 | the same with `--seed 12` | extracted | 482 s |
| SG13G2 default | `signoff run signoff/twin_tia_sg13g2.toml --only spec -j 3` | schematic | 49 s |
| SG13G2 seed 11 | the same with `--seed 11` | schematic | 45 s |
| SG13G2 seed 12 | the same with `--seed 12` | schematic | 52 s |

The default draw of signoff uses sample numbers 1 to 30, the numbers that the objective uses, and `--seed N` numbers its samples from N times 10000 plus 1 (110001 to 110030 for seed 11). On SKY130 the default run is therefore the objective's sample numbers drawn afresh on the extracted cell. The SG13G2 cell is not laid out, so its default run is the objective's own draw and serves as its schematic reference. The objective's draw was taken from `signoff sim` and checked against the objective itself. The committed sizing of each kit was scored once with `wood.optimise.objective` (`evaluate` on one trial built from the sizing file, 3 jobs), and all 300 SKY130 mismatch samples and all 150 SG13G2 samples equal the signoff figures. The objective's nominal SKY130 bw equals signoff's at tt and differs by up to 0.6 % at ss and ff, which moves no counted loss by more than 0.2 % and leaves the band unchanged. The three extracted SKY130 runs give the same bw within 0.01 MHz.

After each run, its `report.json` and `spec/values.csv` were copied to a folder of their own, because every run empties `build/signoff`. `bench/guard_spread.py` reads those folders, holds each row's worst and point count in `report.json` to the figures of `values.csv`, and printed every table on this page:

```
python3 bench/guard_spread.py \
    --run sky130:schematic=G/sky130_schematic --run sky130:default=G/sky130_default \
    --run sky130:seed11=G/sky130_seed11 --run sky130:seed12=G/sky130_seed12 \
    --run sg13g2:schematic=G/sg13g2_default --run sg13g2:default=G/sg13g2_default \
    --run sg13g2:seed11=G/sg13g2_seed11 --run sg13g2:seed12=G/sg13g2_seed12
```

G stands for the folder of the copies (`/work/tmp/guard` here). The script stops with one line and exit status 2 when a report or `values.csv` is missing or garbled, when a row or point is missing, or when a set has fewer samples than the configuration names.

## Spread of the worst sample

Each cell gives the worst of a set and its sample number. The drop is the objective's schematic worst less the worst of a fresh draw, so a positive drop is a draw that is worse than the objective saw. The SG13G2 default draw is the reference itself, so its drop is 0 by construction.

cmrr_mismatch, tt at five temperatures:

| Kit | Set | Schematic, seeds 1 to 30 | default | seed11 | seed12 | Largest drop (dB) |
|---|---|---|---|---|---|---|
| sky130 | tt, -40 C (30) | 33.02 (25) | 33.07 (13) | 31.94 (110026) | 33.36 (120001) | 1.08 (seed11) |
| sky130 | tt, 0 C (30) | 34.49 (25) | 34.71 (13) | 33.30 (110026) | 35.03 (120001) | 1.20 (seed11) |
| sky130 | tt, 27 C (30) | 34.12 (25) | 34.39 (13) | 33.02 (110026) | 34.67 (120001) | 1.11 (seed11) |
| sky130 | tt, 50 C (30) | 33.36 (25) | 33.65 (13) | 32.37 (110026) | 33.87 (120001) | 0.98 (seed11) |
| sky130 | tt, 85 C (30) | 31.77 (25) | 31.91 (21) | 30.97 (110026) | 32.01 (120019) | 0.81 (seed11) |
| sky130 | tt, all temperatures (150) | 31.77 (25) | 31.91 (21) | 30.97 (110026) | 32.01 (120019) | 0.81 (seed11) |
| sg13g2 | tt, -40 C (30) | 34.21 (6) | 34.21 (6) | 35.67 (110003) | 34.56 (120024) | 0.00 (default) |
| sg13g2 | tt, 0 C (30) | 33.27 (6) | 33.27 (6) | 34.51 (110003) | 33.58 (120024) | 0.00 (default) |
| sg13g2 | tt, 27 C (30) | 32.58 (6) | 32.58 (6) | 33.68 (110003) | 32.87 (120024) | 0.00 (default) |
| sg13g2 | tt, 50 C (30) | 31.97 (6) | 31.97 (6) | 32.96 (110003) | 32.23 (120024) | 0.00 (default) |
| sg13g2 | tt, 85 C (30) | 31.01 (6) | 31.01 (6) | 31.83 (110003) | 31.23 (120024) | 0.00 (default) |
| sg13g2 | tt, all temperatures (150) | 31.01 (6) | 31.01 (6) | 31.83 (110003) | 31.23 (120024) | 0.00 (default) |

cmrr_mismatch_corners, each corner at its own temperature (SKY130 only):

| Kit | Set | Schematic, seeds 1 to 30 | default | seed11 | seed12 | Largest drop (dB) |
|---|---|---|---|---|---|---|
| sky130 | tt, 27 C (30) | 34.12 (25) | 34.39 (13) | 33.02 (110026) | 34.67 (120001) | 1.11 (seed11) |
| sky130 | ss_rhigh, 85 C (30) | 29.69 (25) | 29.76 (21) | 29.29 (110026) | 29.81 (120019) | 0.40 (seed11) |
| sky130 | ss_rlow, -40 C (30) | 4.70 (17) | 3.33 (16) | 3.51 (110029) | 3.38 (120019) | 1.37 (default) |
| sky130 | ff_rhigh, -40 C (30) | 38.04 (25) | 37.56 (13) | 35.94 (110026) | 38.46 (120001) | 2.10 (seed11) |
| sky130 | ff_rlow, 85 C (30) | 31.15 (25) | 30.63 (13) | 29.98 (110026) | 31.09 (120001) | 1.16 (seed11) |

Note that the committed SKY130 point is far from its limit at several of these sets. The largest drop (2.10 dB) was seen at ff_rhigh, -40 C, where the row reads 38 dB, and the 1.37 dB at ss_rlow, -40 C was seen where the cell is starved and reads under 5 dB. Both still count. On SG13G2 both fresh draws were better than the objective's, because sample 6 of the fixed set is its worst draw at every temperature, so SG13G2 sets no band here.

## Bandwidth lost to extraction

The loss is (schematic - extracted) / schematic at each nominal SKY130 point. It counts at the corners where bw binds (tt and ss), and only where the schematic meets the zt row.

| Kit | Point | Schematic (MHz) | Extracted (MHz) | Loss (%) | Counted |
|---|---|---|---|---|---|
| sky130 | tt, -40 C | 508.4 | 446.5 | 12.2 | yes |
| sky130 | tt, 0 C | 720.3 | 629.4 | 12.6 | yes |
| sky130 | tt, 27 C | 800.1 | 694.4 | 13.2 | yes |
| sky130 | tt, 50 C | 838.2 | 724.0 | 13.6 | yes |
| sky130 | tt, 85 C | 863.6 | 742.7 | 14.0 | yes |
| sky130 | ss_rhigh, -40 C | 434.1 | 79.2 | 81.7 | no, zt 54.7 dBOhm on the schematic |
| sky130 | ss_rhigh, 0 C | 241.2 | 210.8 | 12.6 | yes |
| sky130 | ss_rhigh, 27 C | 353.9 | 311.5 | 12.0 | yes |
| sky130 | ss_rhigh, 50 C | 452.3 | 398.2 | 12.0 | yes |
| sky130 | ss_rhigh, 85 C | 573.7 | 504.5 | 12.1 | yes |
| sky130 | ss_rlow, -40 C | 583.2 | 69.4 | 88.1 | no, zt 49.4 dBOhm on the schematic |
| sky130 | ss_rlow, 0 C | 272.0 | 234.5 | 13.8 | yes |
| sky130 | ss_rlow, 27 C | 390.0 | 343.9 | 11.8 | yes |
| sky130 | ss_rlow, 50 C | 502.3 | 443.3 | 11.8 | yes |
| sky130 | ss_rlow, 85 C | 651.5 | 573.7 | 11.9 | yes |
| sky130 | ff_rhigh, -40 C | 727.0 | 646.5 | 11.1 | no, not a binding corner |
| sky130 | ff_rhigh, 0 C | 706.4 | 641.3 | 9.2 | no, not a binding corner |
| sky130 | ff_rhigh, 27 C | 682.5 | 625.8 | 8.3 | no, not a binding corner |
| sky130 | ff_rhigh, 50 C | 653.2 | 604.9 | 7.4 | no, not a binding corner |
| sky130 | ff_rhigh, 85 C | 620.4 | 579.2 | 6.6 | no, not a binding corner |
| sky130 | ff_rlow, -40 C | 955.0 | 830.1 | 13.1 | no, not a binding corner |
| sky130 | ff_rlow, 0 C | 947.4 | 835.0 | 11.9 | no, not a binding corner |
| sky130 | ff_rlow, 27 C | 920.6 | 819.5 | 11.0 | no, not a binding corner |
| sky130 | ff_rlow, 50 C | 883.6 | 795.5 | 10.0 | no, not a binding corner |
| sky130 | ff_rlow, 85 C | 840.0 | 764.3 | 9.0 | no, not a binding corner |

The script also prints the largest loss and the schematic bw that covers it:

```
Largest bw loss at tt, ss_rhigh, ss_rlow: 14.0 % at sky130, tt, 85 C (88.1 % at sky130, ss_rlow, -40 C with the points where zt is missed)
A schematic bw of 465.1 MHz keeps 400 MHz after a loss of 14.0 % (14.0 % of the limit alone is 56.0 MHz)
```

The two points left out at ss, -40 C are the starved CSDA (zt of 49.4 and 54.7 dBOhm even on the schematic). There the bandwidth of a collapsed gain stage falls by a factor of 5 to 8 with the wiring capacitance, which tells nothing about a sizing that meets zt. Counting them would give 88.1 %, which no sizing could cover (a schematic bw above 3.3 GHz at every point). The earlier closing note's 12 % at tt, -40 C is confirmed (12.2 %), but the loss grows with temperature at tt to 14.0 % at 85 C.

## Proposed bands

A mismatch band is the largest drop over both kits rounded up to 0.5 dB, and never below today's 1.0 dB. The bw band is the margin above 400 MHz that a schematic bw needs to keep 400 MHz after the largest counted loss, rounded up to 10 MHz. Note that 14.0 % of the 400 MHz limit alone (56 MHz, a band of 60 MHz) would leave a point at 460 MHz on the schematic at 395.6 MHz after extraction, so the loss is applied to the schematic figure. No band is lowered.

| Row | Today | Largest loss | Where | Proposed |
|---|---|---|---|---|
| cmrr_mismatch | 1.0 dB | 1.20 dB drop | sky130, tt, 0 C, seed11 | 1.5 dB |
| cmrr_mismatch_corners | 1.0 dB | 2.10 dB drop | sky130, ff_rhigh, -40 C, seed11 | 2.5 dB |
| bw | 20.0 MHz | 14.0 % loss | sky130, tt, 85 C | 70.0 MHz |

These bands were measured, not yet applied, and `variables.toml` still holds today's values. The sizing chosen with them must be checked with two new seeds before it is committed.

## Check of the SKY130 hand point

The SKY130 hand point on the kit's standard devices (`doc/hand_sizing.md`) was checked with the same draws on the cell of commit 4813994. The default draw is that of a full `signoff run signoff/twin_tia_sky130.toml`, and the fresh draws come from `signoff run signoff/twin_tia_sky130.toml --only spec --seed 11` and `--seed 12`, each with `--out` to a folder of its own. The schematic figures come from `signoff sim signoff/twin_tia_sky130.toml ac cmrr --schematic --samples 30`. `bench/guard_spread.py` printed the figures below from copies of the four runs.

| Set | Schematic, seeds 1 to 30 | default | seed11 | seed12 | Largest drop (dB) |
|---|---|---|---|---|---|
| cmrr_mismatch, tt at five temperatures (150) | 33.21 (25) | 31.98 (19) | 31.76 (110021) | 32.17 (120011) | 1.45 (seed11) |
| cmrr_mismatch_corners, ss_rlow, -40 C (30) | 21.88 (24) | 20.46 (11) | 21.21 (110024) | 21.16 (120029) | 1.41 (default) |
| cmrr_mismatch_corners, ff_rlow, 85 C (30) | 31.38 (25) | 29.56 (19) | 29.35 (110021) | 29.66 (120011) | 2.03 (seed11) |

Every draw holds the cmrr_mismatch row. Taken one temperature at a time, its largest drop is 1.61 dB at tt, -40 C (seed 11, 36.30 dB against 37.91 dB on the schematic), which exceeds the 1.5 dB band of cmrr_mismatch. Sample 110021 is the worst of seed 11 at every set but ss_rlow, so one draw of the extracted cell sets that drop.

At ss_rlow, -40 C every sample misses cmrr_mismatch_corners on the schematic and in every draw. The starved CSDA gives too little gain there, and the nominal cmrr is 23.6 dB on the schematic and 23.1 dB extracted, so that set says nothing about the band. The worst set that is not all missing is ff_rlow, 85 C. Its drop of 2.03 dB lies inside the 2.5 dB band of cmrr_mismatch_corners, but the schematic's worst sample there clears the limit by only 1.38 dB, so every draw misses (3 samples at the default seed, 2 at seed 11 and 4 at seed 12). Most of that drop is the extraction itself, because the nominal cmrr at ff_rlow, 85 C falls from 33.91 dB on the schematic to 31.90 dB extracted.

The bandwidth lost to extraction at tt and ss reaches 25.1 % (tt, 50 C, 833.9 MHz against 624.9 MHz, with tt, 27 C within 0.02 % of it), far above the 14.0 % that the 70 MHz bw band covers. Keeping 400 MHz after that loss needs a schematic bw of 533.8 MHz, a band of 140 MHz. The ss points at -40 C count, because the schematic meets zt there (65.7 dBOhm at ss_rlow and 71.1 dBOhm at ss_rhigh), and they lose 17.1 % (ss_rlow, 133.7 MHz against 110.8 MHz) and 17.4 % (ss_rhigh, 122.7 MHz against 101.3 MHz). At ff the loss is at most 25.1 % (ff_rlow, -40 C, 1175.5 MHz against 880.0 MHz).

The extracted figure of each point is the least of the three extracted runs. Each run extracts the same layout again, and the RC networks that they write differ, so their bw differs by up to 1.6 MHz at tt and 3.2 MHz at ff (ff_rlow, -40 C).

Both the cmrr_mismatch drop and the bw loss of this cell exceed their bands. The bands are not changed here.
