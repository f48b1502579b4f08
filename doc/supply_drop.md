# Supply drop and CSDA wiring of the SKY130 cell

The CSDA of the SKY130 twin TIA is drawn as two halves that are mirror images about the cell's vertical axis. Each pair device is split into two units, and both units of a pair sit on the side of the TIA that drives it: pair a (gate tial, drain vb) on the left, pair b (gate tiad, drain out) on the right, the larger unit outside and the shared tails on the axis. Each TIA output reaches the gates of its own pair through a metal3 run at the same height on both sides, and each pair drain drops in the same column slot on its own side, with a free column between it and the TIA output's column. The drain tracks of both pairs sit at the same offset in each row.

The halves give up the common centroid that the split pairs had, so a linear gradient across the CSDA now offsets the pairs, while the parasitics of the two inputs match. signoff's mismatch samples are random and carry no gradient, so no row shows that trade. Before this change the pairs were placed a, b, tails, b, a, so that tial and tiad each crossed the whole CSDA in metal3 at two different heights (0.5 um and 1.6 um below the bottom side of the p-row ring), and vb and out ran at opposite offsets of each row.

## CSDA wiring

The capacitances below are the sums of every capacitor on each net in signoff's RC extraction (`build/signoff/twin_tia_sky130/cells/twin_tia/rc/flat.spice`). Before is main at commit 1a7d03b and after is the `wiring10` tree, both on the sizing committed then, built with `make layout` and extracted with `signoff run signoff/twin_tia_sky130.toml` (the after tree with `--only drc,lvs,pex`). The last column is the cell of commit 4813994 on its own sizing, from a full `signoff run signoff/twin_tia_sky130.toml`.

| Net | Before (fF) | After (fF) | Commit 4813994 (fF) |
|---|---|---|---|
| tial | 55.57 | 50.51 | 56.92 |
| tiad | 56.05 | 50.68 | 57.10 |
| vb | 49.63 | 46.00 | 65.32 |
| out | 23.41 | 21.35 | 35.09 |
| inl | 22.00 | 22.39 | 22.56 |
| ind | 22.61 | 23.01 | 23.10 |

The TIA outputs now see the same neighbours. The couplings of each to the other nets are these.

| Coupling to | tial before | tiad before | tial after | tiad after | tial, 4813994 | tiad, 4813994 |
|---|---|---|---|---|---|---|
| its own TIA input (inl, ind) | 2.42 | 2.33 | 2.33 | 2.27 | 2.19 | 2.14 |
| its own pair drain (vb, out) | 1.66 | 1.77 | 3.28 | 2.87 | 4.73 | 4.39 |
| the other pair drain | 0.64 | 2.57 | 0 | 0.55 | 0 | 0.50 |
| ps | 1.25 | 1.92 | 1.56 | 1.56 | 1.67 | 1.67 |
| ns | 0.82 | 1.34 | 1.10 | 1.10 | 1.30 | 1.30 |
| vdd | 14.30 | 11.55 | 12.74 | 12.74 | 14.58 | 14.58 |
| vss | 31.96 | 32.07 | 29.17 | 29.25 | 32.11 | 32.19 |
| each other | 2.50 | 2.50 | 0.34 | 0.34 | 0.34 | 0.34 |

vb and out cannot match, because vb is the self-biased gate of both tails and it also runs to the bottom end of the load string RL, which stands on the right of the resistor row. vb therefore keeps the tail gates and a channel track across the cell, which couples 0.55 fF to tiad and 0.64 fF to ind on the `wiring10` tree (0.50 fF and 0.64 fF at commit 4813994). vb reaches the tail gates through the left tail riser only, and the tail gate bars join the right riser to it, so that vb stays out of the right half of the rows.

## Supply drop at the transistor sources

`bench/supply_drop.py` runs an ngspice operating point of signoff's extracted cell in the ac bench's fixture (supply, 30 fF load and both photodiode junctions, with no photocurrent) at one corner of `signoff/twin_tia_sky130.limits.toml`. For each MOS device whose source or drain lies on vdd (p) or vss (n), it prints the drop from the supply port to that terminal, V(vdd) - V(source) for p devices and V(source) - V(vss) for n devices, and then the worst. Devices whose sources are ps or ns are not on a supply and are not listed.

```
python3 bench/supply_drop.py --corner ff_rlow
python3 bench/supply_drop.py --corner tt --temp 27 --limit-mv 10
```

| Option | Default | Meaning |
|---|---|---|
| `--netlist` | `build/signoff/twin_tia_sky130/netlists/twin_tia.spice` | the extracted cell, a `.subckt twin_tia inl ind out vdd vss` |
| `--kit` | sky130 | the kit whose model files are included one by one |
| `--corner` | ff_rlow | a corner of the locked limits |
| `--temp` | the corner's own | temperature in C |
| `--limit-mv` | none | exit status 1 when the worst drop is above it |
| `--work` | `build/supply_drop` | the ngspice run folder |

The default netlist is the copy of `rc/flat.spice` that signoff's benches run, with the net names put back (`vdd__label9xt35`). `rc/flat.spice` itself names its ports only by label number, so it cannot be placed in the fixture. A missing or unreadable netlist, a netlist without the `twin_tia` subcircuit or without a MOS device, a device line that cannot be read, an unknown corner or a failed simulation stops the script with one line and exit status 2.

`tests/test_supply_drop.py` checks the script on hand-written netlists in the extracted style (`tests/cases/supply_drop_*.spice`): a resistor divider under a p source and one over an n source give 180 mV and 100 mV as the hand calculation does, the worst of 180 mV and 90 mV is found whichever device comes first, a limit 0.01 mV below the worst fails and one 0.01 mV above it passes, and a missing file, a device line without its nodes, a netlist without devices and a model that the kit lacks each fail.

The figures below are those of the cell of commit 4813994, extracted by a full `signoff run signoff/twin_tia_sky130.toml` (signoff 1.6c) and run with `python3 bench/supply_drop.py --corner ff_rlow` and `python3 bench/supply_drop.py --corner tt --temp 27` on the netlist that the run left. Each line gives the worst device of its group, and the two TIAs agree within 0.01 mV.

| Group | Worst fingers | ff_rlow, 85 C (mV) | tt, 27 C (mV) |
|---|---|---|---|
| TIA n, 3.25 um fingers | X16 (dark), X70 (illuminated) | 22.71 | 7.48 |
| TIA p, 10 um fingers | X43 (dark), X67 (illuminated) | 21.56 | 7.10 |
| CSDA p tail, 20 um fingers | X8, X20 (the two outer fingers) | 18.80 | 4.83 |
| CSDA n tail, 4 um fingers | X36, X53, X58, X77 | 5.00 | 1.24 |

The worst n device is a TIA finger (gate ind, drain tiad, source on vss), not a CSDA tail finger. The TIA fingers carry the crowbar current of the self-biased inverters, 0.32 mA each at ff_rlow, 85 C, against about 0.1 mA in a tail finger. The other six p tail fingers drop at most 3.26 mV at ff_rlow, 85 C. The two outer ones reach vdd through a 247 Ohm element of signoff's netlist, because `rc/flat.spice` puts 387 Ohm between the terminal of each outer strip and its licon column, where an inner strip has 1.4 Ohm. The mirrored wiring did not move the drop. On the earlier sizing with TIAs of 40 and 80 um, the cells before and after it (commit 1a7d03b and commit 2402546) both gave 24.36 mV (p) and 20.21 mV (n) at ff_rlow, 85 C and 8.11 mV (p) at tt, 27 C.

The limit of 10 mV at ff_rlow, 85 C is not met, and it cannot be met by wiring. In `rc/flat.spice` of the same run, the least-resistance path from the source terminal of each worst TIA finger to its supply port is made of these resistors.

| Element | p device, X43 (Ohm) | n device, X16 (Ohm) |
|---|---|---|
| diffusion to the contact strip | 3.25 | 6.09 |
| licon of the strip | 22.85 | 20.90 |
| the rest (li, mcon, metal and vias to the port) | 9.87 | 13.71 |
| total | 35.97 | 40.70 |

The licon element is near what Magic's sky130A tech file gives for the cuts of one strip: 585 Ohm a cut on p+ over the 29 cuts of a 10 um p strip (20.2 Ohm), and 185 Ohm a cut on n+ over the 9 cuts of a 3.25 um n strip (20.6 Ohm). Each strip already holds as many licons as fit along it and feeds two fingers (X43 with X3, X16 with X63). With the finger currents of the operating point, the diffusion and the licons alone leave about 15.6 mV (p) and 15.2 mV (n) at ff_rlow, 85 C, whatever metal is added. A drop of 10 mV needs a second contact column in every source strip (a wider source diffusion than the kit's generator draws) or a lower current density in the TIA devices, which is a sizing change. The layout of the supply straps is therefore unchanged.

## Supply current, extracted against schematic

The supply current (`idd_ma` of the ac bench) of the cell of commit 4813994 was printed with `signoff sim signoff/twin_tia_sky130.toml ac --corner tt` and `--corner ff_rlow`, each with and without `--schematic` and each with `--out` to a folder of its own. Each corner runs at its locked temperature, and the extracted figures equal those of the full sign-off run.

| Corner | Schematic (mA) | Extracted (mA) | Extracted below schematic |
|---|---|---|---|
| tt, 27 C | 2.036 | 1.880 | 7.7 % |
| ff_rlow, 85 C | 6.657 | 5.930 | 10.9 % |

The extracted cell draws less than the schematic mostly because the source resistance above degenerates the TIA inverters. The mirrored wiring left the current unchanged (2.140 mA at tt, 27 C and 6.550 mA at ff_rlow, 85 C both before and after it, on the earlier sizing), because it did not change the supply path.

## Bounds of the search space

The lower and upper bound of every variable in `blocks/twin_tia/variables.toml` are kept as sizing files (`tests/cases/supply_drop_sizing_lower.toml` and `supply_drop_sizing_upper.toml`). Each was put in place of `blocks/twin_tia/sizing_sky130.toml` in a copy of the tree and run with `make netlist layout` and `signoff run signoff/twin_tia_sky130.toml --only drc,lvs`.

| Sizing | Before | After |
|---|---|---|
| upper bound | drawn, DRC fails poly.9 (219 places) and LVS shorts ind to vss, because the resistor row ran past the substrate ring | DRC and LVS clean, 75.88 um by 79.47 um |
| lower bound | stops with `pair fingers are too narrow for three tracks` | stops with the line below |

```
twin_tia layout: csda_pair finger_wp = 1.050 um (w / nf) cannot be drawn, because the pair tracks across it need finger_wp of 2.900 um or more
```

The substrate ring now widens to keep 0.48 um from the resistor row and to clear the side risers. Each pair finger must carry the source track and one drain track, and the script names the first group and value that leaves no room: `csda_pair` `finger_wp` of 2.9 um or more and `finger_wn` of 1.8 um or more, and for a tail with gate contacts on both sides 3.68 um. The search space of `variables.toml` started at 1.05 um for every pair and tail finger, so it now starts at 2.05 um (pair n), 3.05 um (pair p) and 3.8 um (tails), the first grid points at or above those limits. Its lower bound (`tests/cases/layout_lower_sky130.toml`) is then drawn DRC and LVS clean by `tests/test_layout_space.py`, and `tests/cases/supply_drop_sizing_lower.toml` holds the same values.

## Sign-off before and after

`signoff run signoff/twin_tia_sky130.toml` was run in full on main at commit 1a7d03b and on the `wiring10` tree, each in a copy of its own after `make layout`. Both end in `SIGNOFF OPEN` with the same checks open (spec and faults), and every row that passes before passes after. These figures moved.

| Row or check | Before | After |
|---|---|---|
| pex, wiring capacitance | 182.9 fF, 2752 resistors | 178.4 fF, 2746 resistors |
| pm | 59.14 deg | 59.44 deg |
| bw_tt_ff | 446.50 MHz | 447.53 MHz |
| cmrr_tt_ff | 32.71 dB | 32.90 dB |
| cmrr_mismatch | 31.91 dB (tt, 85 C, sample 21) | 31.73 dB (tt, 85 C, sample 16) |
| bw (open) | 69.45 MHz at ss_rlow, -40 C, 7 of 25 points missed | 213.92 MHz at ss_rhigh, 0 C, 6 of 25 points missed |
| noise (open) | 952.41 nA at ss_rlow, -40 C | 963.91 nA at ss_rlow, -40 C |
| cmrr_mismatch_corners (open) | 3.33 dB, 31 of 150 samples missed | 3.32 dB, 33 of 150 samples missed |

The extracted cell changes its device order, so the mismatch samples are drawn afresh on it, and the worst cmrr_mismatch sample moves by amounts of this size (see `doc/guard_bands.md`). At ss, -40 C the CSDA is starved and zt is 49.5 dBOhm on both cells, and there the first 3 dB fall of the response moved from 69.4 MHz to 505.0 MHz (ss_rlow) and from 79.2 MHz to 388.5 MHz (ss_rhigh) on 4.5 fF less wiring. The bandwidth at these points is therefore not a stable figure of the wiring.
