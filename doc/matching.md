# Matching

The cmrr of the twin TIA under mismatch is set by how far the two halves of the cell differ. `wood.matching` predicts the spread of cmrr at tt, 27 C from Pelgrom's law with the kit's own mismatch coefficients. It also gives the CSDA pair, the TIA inverters and the Rf strings the least area that holds the predicted worst of 30 samples at a target. The seed is meant to call it after its tt equations.

| Command | What it does |
|---|---|
| `python3 -m wood.matching characterise --kit KIT` | simulates device and resistor pairs and writes `blocks/twin_tia/matching_KIT.toml` |
| `python3 -m wood.matching predict --kit KIT [--sizing FILE]` | prints each mismatch term and the predicted cmrr spread |
| `python3 -m wood.matching allocate --kit KIT [--sizing FILE] --target DB [--output FILE]` | grows the matched groups until the predicted worst of 30 reaches DB |

The sizing defaults to `blocks/twin_tia/sizing_KIT.toml`, and the run folders go under `build/matching/KIT` (`--work` to move them). A missing or garbled matching file or sizing, an unknown kit, a failed ngspice run or a target out of reach stops the command with one line and exit status 2.

## Coefficients

`characterise` puts five pairs of n devices, five pairs of p devices and five pairs of Rf pieces into one deck, sized across `variables.toml`, and runs it at mismatch seeds 1 to 100. As in the batch runner, every sample runs `setseed` before its `reset`, the deck has no `.option seed`, and every size is written as a number. The models are the kit's mismatch sections (`model_includes(..., mismatch=True)`), at tt, 27 C.

Each MOS device is diode-connected on a current source, so it is in saturation. The current is 2 uA per square (W/L) for n devices and 1 uA per square for p devices, which lies between the densities of the CSDA pairs and the TIA inverters of both hand points. dVth is the difference of the two gate voltages. The resistor figure is dR/R of two pieces with 0.1 V across each. The coefficient is the least-squares fit of sigma = A / sqrt(W L) through the origin, where sigma is that of the difference of the pair.

| Kit | A_VT n | A_VT p | A_R |
|---|---|---|---|
| SKY130 | 8.478 mV um | 7.084 mV um | 3.648 % um |
| SG13G2 | 5.499 mV um | 3.470 mV um | 2.693 % um |

The points and the residual of each fit are in the matching files. Neither kit follows Pelgrom's law exactly, so read the residuals before you trust a term far from the measured sizes.

- The SKY130 nfet multiplies its Vth draw by three geometry factors (in 1/L, 1/W and 1/(W L)). The single fit is therefore 33 % to 71 % above the simulated sigma at the four larger sizes, and 6 % below it at 2 um by 0.15 um.
- SG13G2 also draws an absolute length offset of 2 nm on every device. At short lengths this stays large however wide the device is. A p pair of 60 um by 0.13 um gives 2.73 mV against 1.24 mV from the fit, and an n pair of 60 um by 0.2 um gives 2.31 mV against 1.59 mV, so wide short devices get terms that are too small on SG13G2.
- Both resistors have heads whose mismatch does not scale with area, and the fits lie within 0.15 % of every point.

## Prediction

Mismatch turns common-mode photocurrent into a differential signal. `predict` measures how the cmrr bench's two transimpedances at 10 MHz (`blocks/twin_tia/benches/cmrr.sp`, with its own circuit lines and drives) move with each mismatch term. A voltage source is placed in series with every gate and stepped by plus and minus 2 mV, which stands for a Vth shift on both kits. A resistor placed at the start of each string is stepped by 1 Ohm, and the step is scaled by the string's resistance to give the change per dR/R. The strings carry no DC current, so that step is one-sided. The deck runs at reltol = 1e-5. Tighter tolerances left the SG13G2 operating point without convergence.

Each term's sigma comes from the coefficients. A device of a pair takes A_VT / sqrt(2 W L), and a string of n pieces takes A_R / sqrt(2 n w l). The differential and common transimpedances are linear in the terms, and 30000 draws with numpy seed 1 give the distribution of cmrr, its mean, its sigma and the expected worst of 30 (the mean over 1000 sets of 30 of the least value in each set). Each term's share is its part of the mismatch power of the common-mode transimpedance. On one core, `predict` takes 1.1 s on SKY130 and 2.7 s on SG13G2, and `characterise` takes 5.9 s and 9.6 s.

These are the predictions against `signoff sim signoff/twin_tia_KIT.toml cmrr --schematic --corner tt --samples 30 --at temp=27`, run on 9908223 with the matching work uncommitted. The SG13G2 seed case was run in a copy of the tree whose `sizing_sg13g2.toml` was `seed_sg13g2.toml`, after `make netlist KIT=sg13g2`.

| Sizing | Nominal | Mean predicted | Mean signoff | Difference | Sigma predicted | Sigma signoff | Difference | Worst of 30 predicted | Least of signoff's 30 |
|---|---|---|---|---|---|---|---|---|---|
| SKY130 hand point of 9908223 | 37.99 dB | 38.38 dB | 38.80 dB | -1.1 % | 2.859 dB | 2.578 dB | +10.9 % | 33.90 dB | 34.12 dB |
| SG13G2 hand point | 35.07 dB | 35.13 dB | 34.96 dB | +0.5 % | 1.108 dB | 1.006 dB | +10.2 % | 33.10 dB | 32.58 dB |
| SG13G2 seed | 4.11 dB | 4.12 dB | 4.18 dB | -1.6 % | 0.346 dB | 0.396 dB | -12.8 % | 3.43 dB | 3.56 dB |
| SG13G2 corner-aware seed | 32.67 dB | 32.79 dB | 32.54 dB | +0.8 % | 1.462 dB | 1.387 dB | +5.4 % | 30.20 dB | 29.65 dB |

The SKY130 case is `sizing_sky130.toml` of 9908223 (standard devices, CSDA tails of 0.5 um), kept as `tests/cases/matching_sizing_sky130_hand.toml`. The SG13G2 seed is the seed of 9908223, before the corner steps, and the corner-aware seed is the one `wood seed` wrote on 4920cb2, after its matching step grew the Rf pieces to 3.25 um (signoff run on that commit). The seed of today grows them further, because the SG13G2 Rf grid now reaches 10 um. The nominal figure equals signoff's cmrr row within 0.01 dB in every case. On the SKY130 sizing and the SG13G2 hand point the Rf strings carry 95 % to 98 % of the mismatch power. On the SG13G2 seed the TIA inverters carry 49 %, the Rf strings 28 % and the CSDA pair 21 %. The seed's cmrr is low with no mismatch at all, because its CSDA tails are starved. `tests/test_matching.py` repeats the four predictions against signoff's samples, which are kept in `tests/cases/matching_signoff_*.csv` with the sizings in `tests/cases/matching_sizing_*.toml`.

## Allocation

`allocate(kit_name, sizing, target_db)` returns the sizing of least total area whose predicted worst of 30 reaches the target. Each group's mismatch power falls as c^2 / A with its area A, so for a power budget S^2 the least area is A = c (sum of c) / S^2. A group whose Lagrange area is below its present area keeps it, and a group that would pass the largest size on its grids is held there. The other groups then share the rest of the budget. The budget is found by bisection on the predicted worst of 30, and the grown groups are then rounded up onto the grids of `variables.toml`.

Only the TIA, the CSDA pair and the Rf strings are grown. A MOS group grows by one factor on its finger widths and lengths (`l`, or `ln` and `lp`), so its W/L stays. An Rf group grows on its piece width, and the piece length follows so that the length over width stays, which keeps the resistance apart from the heads. The tails and RL keep their sizes. When the tails were grown with the rest, their length went from 0.13 um to 0.15 um at the same W/L, and the nominal cmrr of the SG13G2 hand point fell from 35.07 dB to 33.49 dB, because W/L alone does not hold the current of such a short device.

Each round holds the sensitivities of the sizing it starts from. The grown sizing is then simulated again, and a sizing that still falls short starts another round, up to four rounds. The command prints the terms, the group areas before, after Lagrange and on the grid, and the cmrr figures before and after. `allocation_lines()` returns the same lines in markdown for the seed report.

| Sizing | Target | Result |
|---|---|---|
| SG13G2 hand point | 31 dB | unchanged, predicted worst of 30 33.10 dB |
| SKY130 hand point of 9908223 | 31 dB | unchanged, predicted worst of 30 33.90 dB |
| SG13G2 seed | 31 dB | refused: cmrr is 4.11 dB with no mismatch |
| SG13G2 hand point | 33.3 dB | Rf pieces 4.75 um by 23.75 um (rf group from 480 to 676.9 um2), simulated again: worst of 30 33.37 dB, mean 35.11 dB, sigma 0.936 dB |

`signoff sim` of that last sizing gave a mean of 34.98 dB, a sigma of 0.854 dB and a least sample of 32.89 dB. The least of one set of 30 scatters round the expected worst, so allow for a few tenths of a dB when you compare one set against it. On the SG13G2 hand point the grids stop the allocation at a predicted 33.46 dB, where the Rf pieces reach their 5 um limit. The seed's matching step (README, Seed, step 8) uses the same allocation.
