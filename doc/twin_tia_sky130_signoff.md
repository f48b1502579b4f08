# Sign-off of the SKY130 twin TIA

After layout and extraction the hand-sized twin TIA of `doc/hand_sizing.md`, drawn from nfet_01v8, pfet_01v8 and res_high_po only, meets zt, bw, noise, cmrr and pm at tt and at both ff corners over the five temperatures at their locked supplies (1.8 V and 1.98 V), meets zt and pm at ss as well, and meets zt, noise and cmrr at tt and ff with the supply at 1.62 V. It fails bw, noise and cmrr at ss, 1.62 V, and bw at tt and ff at 1.62 V (tt from -40 C to 27 C, ff at -40 C and 0 C), where the self-biased CSDA is starved. Every failing row is on `signoff/pending` with its figure. The figures in this report come from `signoff run signoff/twin_tia_sky130.toml` (signoff 1.6c) on commit 4813994. Every figure of the extracted cell was simulated on the netlist that signoff extracted from `build/gds/twin_tia.gds` with rc parasitics. After your own run you can read the same figures in `build/signoff/twin_tia_sky130/spec/values.csv`.

## Layout

The cell is 34.06 um by 58.42 um (1989.8 um2) inside its p+ substrate ring. The p devices sit in one n-well along the top, with the p tail (mpt) in the middle, the p pairs on either side of it and the TIA p devices at the two edges. The n devices sit in the row below in the same order, and the Rf strings with their two dummies and RL fill the bottom. The picture is the one that `python -m wood layout --kit sky130` writes (`build/layout/twin_tia_sky130.png`), scaled down.

![The SKY130 twin TIA as drawn](twin_tia_sky130_layout.png)

## Checks

| Check | Result |
|---|---|
| drc | pass |
| lvs | pass |
| pex | pass |
| lock | pass |
| spec | open, every failing row on `signoff/pending` |
| faults | 6 of 6 caught |

rf_halved, dark_rf_open, in_out_short, guard_ring_gap, ss_dropped and minmax_swapped were caught. rf_halved is judged on zt, which the cell meets at every corner, and halving Rf takes zt to 58.3 dBOhm at ss_rlow, -40 C. dark_rf_open is judged on cmrr_tt_ff, because the whole cmrr row already fails at ss without the fault. The run on commit 4813994 failed the faults check only because `signoff/pending` still held a row for rf_halved, which is now removed.

## Worst value of each row per corner

Each entry is the worst over the five temperatures (-40, 0, 27, 50 and 85 C) at that corner, with the temperature where it occurs. A figure in bold fails the row.

| Row | Limit | tt, 1.8 V | ss_rhigh, 1.62 V | ss_rlow, 1.62 V | ff_rhigh, 1.98 V | ff_rlow, 1.98 V |
|---|---|---|---|---|---|---|
| zt (dBOhm) | >= 60 | 85.2 (-40) | 71.0 (-40) | 65.7 (-40) | 88.8 (-40) | 85.9 (-40) |
| bw (MHz) | >= 400 | 412.5 (-40) | **101.3 (-40)**, fails at all five | **110.8 (-40)**, fails at four | 733.2 (-40) | 880.0 (-40) |
| noise (nA) | <= 250 | 78.6 (85) | **456.7 (-40)** | **595.6 (-40)** | 71.4 (85) | 82.6 (85) |
| cmrr (dB) | >= 30 | 35.2 (85) | **24.9 (-40)** | **23.1 (-40)** | 32.2 (85) | 31.9 (85) |
| pm (deg) | >= 50 | 63.9 (-40) | 54.3 (27) | 54.1 (50) | 78.4 (0) | 76.8 (85) |

| Row | Limit | tt, 1.62 V | ff_rhigh, 1.62 V | ff_rlow, 1.62 V |
|---|---|---|---|---|
| zt_low_supply (dBOhm) | >= 60 | 73.4 (-40) | 78.3 (-40) | 73.8 (-40) |
| bw_low_supply (MHz) | >= 400 | **145.4 (-40)**, fails at -40, 0 and 27 C | **190.6 (-40)**, fails at -40 and 0 C | **211.5 (-40)**, fails at -40 and 0 C |
| noise_low_supply (nA) | <= 250 | 226.8 (-40) | 120.9 (-40) | 155.5 (-40) |
| cmrr_low_supply (dB) | >= 30 | 31.2 (-40) | 37.5 (-40) | 36.1 (-40) |

The rows fail where the CSDA runs on the least current (`doc/hand_sizing.md`, CSDA). Both tail gates sit on vb, so the tails' gate-source voltages add up to the supply, and at 1.62 V and -40 C the thresholds of nfet_01v8 and pfet_01v8 add up to more than that, so the CSDA runs on 8 uA at tt and 5 uA at ss. The least margins of the rows that hold are bw at tt, -40 C (412.5 MHz) and cmrr_low_supply at tt, 1.62 V, -40 C (31.2 dB).

## Other rows

| Row | Limit | Worst | Where |
|---|---|---|---|
| zt_tt_ff | >= 60 dBOhm | 85.2 dBOhm (met) | tt, -40 C |
| bw_tt_ff | >= 400 MHz | 412.5 MHz (met) | tt, -40 C |
| noise_tt_ff | <= 250 nA | 82.6 nA (met) | ff_rlow, 85 C |
| cmrr_tt_ff | >= 30 dB | 31.9 dB (met) | ff_rlow, 85 C |
| cmrr_mismatch | >= 30 dB | 32.0 dB (met) | tt, 85 C, sample 19 of 30 |
| cmrr_mismatch_corners (project row) | >= 30 dB | **20.5 dB**, 33 of 150 samples under the row | ss_rlow, -40 C, sample 11 |
| area | <= 4000 um2 | 1989.8 um2 (met) | bounding box |
| area_model | <= 25 % | 1.409 % (met) | model against the bounding box |
| idd (stretch) | <= 3 mA | 5.93 mA | ff_rlow |
| area_small (stretch) | <= 2000 um2 | 1989.8 um2 (met) | bounding box |
| eye (stretch) | >= 80 % | -20.47 % (closed) | ss_rlow (99.66 % or more at the other four corners) |

cmrr_mismatch_corners holds the cmrr row under 30 mismatch samples at every corner at its own temperature. At ss_rlow, -40 C the nominal cmrr is 23.1 dB, so all 30 samples fail, and at ff_rlow, 85 C, where the nominal cmrr is 31.9 dB, 3 samples fall under 30 dB (29.6 dB at worst). The row stays on `signoff/pending` with those figures. The supply current stays under the 3 mA stretch row at tt on the extracted cell (1.88 mA) and exceeds it at ff.

## Extraction against the schematic

| Quantity | Schematic | Extracted cell | Run |
|---|---|---|---|
| bandwidth at tt, -40 C | 537.1 MHz | 412.5 MHz | `signoff sim signoff/twin_tia_sky130.toml ac --corner tt --schematic` and the sign-off run |
| bandwidth at tt, 1.62 V, -40 C | 175.3 MHz | 145.4 MHz | the same, `--at vdd=1.62` |
| cmrr at tt, 1.62 V, -40 C | 31.7 dB | 31.2 dB | `signoff sim signoff/twin_tia_sky130.toml cmrr --corner tt --at vdd=1.62 --schematic` and the sign-off run |
| supply current at tt, 27 C | 2.04 mA | 1.88 mA | `signoff sim signoff/twin_tia_sky130.toml ac --corner tt --schematic` and the sign-off run |
| Rf string at tt | 3931 Ohm | 4001 Ohm | `tests/test_rstring.py` |

The bandwidth loss at tt, -40 C is 23 %, above the 14 % that the bw guard band of `variables.toml` was sized for (`doc/guard_bands.md`), because the wide p tail (160 um) and the longer RL add capacitance on the CSDA nodes. The Rf strings read 1.8 % high, within the 2 % that the resistor-string check allows, because the wiring and contacts between the TIA and the string add about 70 Ohm.
