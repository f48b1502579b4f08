# Sign-off of the SG13G2 twin TIA on the schematic

The SG13G2 twin TIA is the same circuit as the SKY130 cell (two inverter TIAs behind the illuminated and dark junctions, then the CSDA with its load string RL) on sg13_lv_nmos, sg13_lv_pmos and rppd at 1.2 V. Its sizing in `blocks/twin_tia/sizing_sg13g2.toml` is a hand point. The seed of `wood seed --kit sg13g2` (`blocks/twin_tia/seed_sg13g2.toml`) is where `wood size` starts, and `doc/sizing_quality.md` gives what the sizing runs from it reached. The cell is not laid out yet, so signoff holds every row to the schematic netlist `blocks/twin_tia/twin_tia_sg13g2.spice` (the ROW/schematic items) and reports the rows themselves as open.

On the schematic the hand point meets zt, bw, noise, cmrr and pm at all 25 points (five corners, five temperatures), and cmrr_mismatch in all 150 samples at tt. The figures in this page come from `signoff run signoff/twin_tia_sg13g2.toml -j 3` (signoff 1.6c) on commit 4d6712b, which ended in `SIGNOFF OPEN`. After your own run you can read the same figures in `build/signoff/twin_tia_sg13g2/spec/values.csv`.

## Running it

`python -m wood signoff --kit sg13g2` writes the netlist and then runs `signoff run signoff/twin_tia_sg13g2.toml`. Because the configuration gives the cell `layout = ""`, it skips `make layout` and says so. `make test` signs off both kits after pytest and prints `signoff/pending` before it exits. It fails when either run fails. `make layout` and `make check-guard` take `KIT=sky130` only until the SG13G2 cell is drawn.

To repeat one bench on the schematic, run for example `signoff sim signoff/twin_tia_sg13g2.toml ac --schematic --corner tt`.

## Sizing

| Group | Devices | n width | p width | L | Fingers |
|---|---|---|---|---|---|
| tia | mnl mpl, mnd mpd | 60 um | 60 um | 0.2 um | 12 |
| csda_pair | mna mnb, mpa mpb | 70 um | 105 um | 0.4 um | 14 |
| csda_tail | mnt, mpt | 24 um | 36 um | 0.13 um | 4 |

| String | Pieces | Piece w | Piece l | R at tt |
|---|---|---|---|---|
| Rf (rfl, rfd) | 2 | 4.0 um | 20.0 um | 2627 Ohm |
| RL (rl) | 1 | 0.5 um | 12.0 um | 6234 Ohm |

Two dummy Rf pieces stand at the ends of the Rf pair with both terminals on vss, as on SKY130. The string resistances were simulated in ngspice with the kit's `res_typ` section.

## How the point was chosen

The CSDA sets this design. Both tail gates sit on vb, so the two tails' gate voltages add up to exactly the 1.2 V supply, and both tails must still be saturated for the common-mode gain, which is about (gds,pt + gds,nt)/(gm,pt + gm,nt), to stay small. A first point scaled from SKY130 (pairs and tails as there, at L = 0.13 um and 0.5 um) left the p tail at 0.1 V across it and reached only 15 dB of CMRR at tt.

In SG13G2 both thresholds fall as the channel gets longer, which is the reverse of the SKY130 p device.

| L | Vth, sg13_lv_nmos | abs(Vth), sg13_lv_pmos |
|---|---|---|
| 0.13 um | 0.435 V | 0.423 V |
| 0.2 um | 0.362 V | 0.394 V |
| 0.4 um | 0.287 V | 0.369 V |
| 1.0 um | 0.237 V | 0.353 V |

The threshold voltages were read from ngspice at tt, 27 C, with 0.5 V on the gate and 0.3 V on the drain of 10 um devices. The tails are therefore at the minimum length, where their high thresholds leave the least overdrive for the fixed sum of gate voltages. The pairs are long and wide, so that their low thresholds and weak inversion leave headroom for the tails. A TIA with equal n and p widths at 0.2 um puts the trip point, which is the CSDA's input level, at 0.51 V and gives the p tail its share.

At tt, 27 C the operating point is as follows.

| Quantity | Value |
|---|---|
| TIA trip point | 0.510 V |
| Id per inverter | 1.04 mA |
| gm = gmn + gmp of an inverter | 10.79 + 6.55 = 17.3 mS |
| ro of an inverter | 1.24 kOhm, so A = gm ro = 21.5 |
| p tail (mpt) | 373 uA, Vsd 0.170 V, gm/gds 3.7 |
| n tail (mnt) | 373 uA, Vds 0.153 V, gm/gds 5.4 |
| pair gate-source voltage | 0.357 V (n), 0.520 V (p) |
| CSDA gain, zt/Rf | 9.8 |

The common-mode gain from these figures is (0.83 + 0.75 mS)/(3.11 + 4.08 mS) = 0.22, so the CSDA alone gives 20 log(9.8/0.22) = 33 dB against 35.1 dB simulated. The wide pairs load the TIA outputs, and that second pole sets the phase margin. The TIA width of 60 um, the pair length of 0.4 um and Rf of 2.6 kOhm balance it against bw at ss_rhigh and pm at ss_rlow. The wide Rf pieces (4 um) keep the two strings matched for cmrr_mismatch. At an earlier point with the pairs at 0.5 um, 2 um pieces of the same value left one of 60 samples (tt, 27 and 85 C) at 29.4 dB, and 4 um pieces left none under 31.0 dB.

## Checks

| Check | Result |
|---|---|
| lock | pass |
| drc, lvs, pex, lef | not applicable, no layout yet |
| spec | open, every binding row but area and area_model met on the schematic, and all of them open while the cell has no layout |
| faults | open, 1 of 4 caught |

## Worst value of each row per corner

Each entry is the worst over the five temperatures (-40, 0, 27, 50 and 85 C) on the schematic, with the temperature where it occurs.

| Row | Limit | tt | ss_rhigh | ss_rlow | ff_rhigh | ff_rlow |
|---|---|---|---|---|---|---|
| zt (dBOhm) | >= 60 | 88.1 (85) | 78.7 (-40) | 75.3 (-40) | 91.8 (85) | 89.3 (85) |
| bw (MHz) | >= 400 | 493 (-40) | 418 (50) | 489 (-40) | 507 (85) | 582 (85) |
| noise (nA) | <= 250 | 88 (85) | 91 (85) | 103 (85) | 81 (85) | 90 (85) |
| cmrr (dB) | >= 30 | 32.9 (85) | 32.9 (-40) | 31.3 (-40) | 31.4 (85) | 30.7 (85) |
| pm (deg) | >= 50 | 65.1 (85) | 53.7 (-40) | 52.1 (-40) | 64.9 (0) | 64.6 (0) |

## Other rows

| Row | Limit | Worst | Where |
|---|---|---|---|
| cmrr_mismatch | >= 30 dB | 31.0 dB (met) | tt, 85 C, sample 6 of 30 |
| cmrr_mismatch_corners (project row, added later) | >= 30 dB | 29.2 dB (missed, 5 of 150 samples under 30 dB) | ss_rlow, -40 C, sample 6 of 30 (signoff run on commit 4920cb2) |
| area | <= 4000 um2 | not measured | no layout |
| area_model | <= 25 % | not measured | the areamodel bench is not built yet |
| idd (stretch) | <= 3 mA | 6.01 mA | ff_rlow |
| area_small (stretch) | <= 2000 um2 | not measured | no layout |
| eye (stretch) | >= 80 % | 98.8 % (met) | ff_rhigh |

The project row cmrr_mismatch_corners, which SKY130 already had, holds the cmrr row under mismatch at every corner. The hand point misses it at ss_rlow, -40 C, so it stands on `signoff/pending`. The margins are thin at three points: cmrr by 0.7 dB at ff_rlow, 85 C, bw by 18 MHz at ss_rhigh, 50 C, and pm by 2.1 deg at ss_rlow, -40 C. Wiring capacitance took 12 % of the bandwidth of the SKY130 cell after extraction, so expect bw at ss_rhigh to need another look once the SG13G2 cell is laid out.

## Planted faults

| Fault | Patch | Rebuilt | Judged on | Result |
|---|---|---|---|---|
| rf_halved | `tests/faults/rf_halved_sg13g2.patch` | `make netlist KIT=sg13g2` | spec:zt | not caught |
| dark_rf_open | `tests/faults/dark_rf_open.patch` | `make netlist KIT=sg13g2` | spec:cmrr | caught on cmrr/schematic, -20.6 dB at ss_rlow, 27 C |
| in_out_short | `tests/faults/in_out_short.patch` | `make layout KIT=sg13g2` | lvs | not judged, the build refuses the kit |
| guard_ring_gap | `tests/faults/guard_ring_gap.patch` | `make layout KIT=sg13g2` | `make check-guard KIT=sg13g2` | not judged, the check refuses the kit |

With Rf halved the worst zt on the schematic is 68.9 dBOhm (ss_rlow, -40 C), 8.9 dB above the row, so the fault stands on `signoff/pending` as a listed miss and the design is not weakened to catch it. The two layout faults are listed so that their pending rows stay open until the KLayout cell and its own guard-ring check exist. Signoff fails a pending row under which nothing fails, so a fault that is not listed at all cannot stay pending.

## Run time

The whole run took 1 min 14 s with `-j 3`, of which 58 s were the spec benches and 15 s the faults. The cmrr bench takes most of it with 175 runs (150 of them the mismatch samples), then the loop and eye benches with about 25 s of process time each. On two cores (`taskset -c 0,1 signoff run signoff/twin_tia_sg13g2.toml`) the same run took 1 min 36 s and gave the same figures, so it adds under 2 min to CI.
