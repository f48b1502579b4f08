# Sign-off of the SKY130 twin TIA

After layout and extraction the hand-sized twin TIA of `doc/hand_sizing.md`, drawn from nfet_01v8, pfet_01v8 and res_high_po only, meets zt, bw, noise, cmrr and pm at tt, at tt with res and cap high and low (tt_rhigh, tt_rlow) and at both ff corners over the five temperatures at their locked supplies (1.8 V and 1.98 V), meets zt and pm at ss as well, and meets zt, noise and cmrr at tt and ff with the supply at 1.62 V and at tt_rhigh and tt_rlow at 1.62 V, 1.8 V and 1.98 V. It fails bw at ss from -40 C up to 50 C with high resistors and up to 27 C with low resistors, noise and cmrr at ss at -40 C, and bw at tt and ff at the low supply: at -40 C bw fails at tt for any supply under 1.76 V (under 1.74 V with typical resistors) and at ff for any supply up to 1.70 V, and at 0 C at tt under 1.68 V, where the self-biased CSDA is starved. Every failing row is on `signoff/pending` with its figure. The figures in this report come from `signoff run signoff/twin_tia_sky130.toml` (signoff 1.6c) on commit 1d3ab5e, and the supplies between 1.62 V and 1.8 V from `signoff sim signoff/twin_tia_sky130.toml ac --corner CORNER --at temp=T --at vdd=V` on the same cell. Every figure of the extracted cell was simulated on the netlist that signoff extracted from `build/gds/twin_tia.gds` with rc parasitics. After your own run you can read the same figures in `build/signoff/twin_tia_sky130/spec/values.csv`. Two extractions of the same layout do not always write the same RC network, so a run can read the last digit differently: the CI runs of commits 5f78a0e and 18a9aa2, which draw the same cell, gave 409.0 and 409.2 MHz for bw at ss_rhigh, 85 C and 581.0 and 581.5 nA for noise at ss_rlow, -40 C. The tables give the figures of the first.

## Layout

The cell is 33.88 um by 59.675 um (2021.8 um2) inside its p+ substrate ring. The p devices sit in one n-well along the top, with the p tail (mpt) in the middle, the p pairs on either side of it and the TIA p devices at the two edges. The n devices sit in the row below in the same order, and the Rf strings with their two dummies and RL fill the bottom. The picture is the one that `python -m wood layout --kit sky130` writes (`build/layout/twin_tia_sky130.png`), scaled down.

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

rf_halved, dark_rf_open, in_out_short, guard_ring_gap, ss_dropped and minmax_swapped were caught. rf_halved is judged on zt, which the cell meets at every corner, and halving Rf takes zt to 57.8 dBOhm at ss_rlow, -40 C. dark_rf_open is judged on cmrr_tt_ff, because the whole cmrr row already fails at ss without the fault, and removing rfd takes cmrr to -6.0 dB at tt, 85 C.

## Worst value of each row per corner

Each entry is the worst over the five temperatures (-40, 0, 27, 50 and 85 C) at that corner, with the temperature where it occurs. tt_rhigh and tt_rlow are the configuration's own corners, tt at 1.8 V with res and cap high or low. A figure in bold fails the row.

| Row | Limit | tt, 1.8 V | ss_rhigh, 1.62 V | ss_rlow, 1.62 V | ff_rhigh, 1.98 V | ff_rlow, 1.98 V | tt_rhigh, 1.8 V | tt_rlow, 1.8 V |
|---|---|---|---|---|---|---|---|---|
| zt (dBOhm) | >= 60 | 83.7 (-40) | 70.2 (-40) | 64.9 (-40) | 88.2 (-40) | 85.2 (-40) | 85.4 (-40) | 81.5 (-40) |
| bw (MHz) | >= 400 | 490.0 (-40) | **139.7 (-40)**, fails at four, up to 50 C | **148.8 (-40)**, fails at three, up to 27 C | 650.0 (85) | 797.2 (85) | 453.9 (-40) | 536.0 (-40) |
| noise (nA) | <= 250 | 79.4 (85) | **446.8 (-40)** | **581.0 (-40)** | 72.3 (85) | 83.6 (85) | 74.6 (85) | 86.1 (85) |
| cmrr (dB) | >= 30 | 33.6 (85) | **25.0 (-40)** | **22.9 (-40)** | 32.4 (85) | 32.0 (85) | 34.0 (85) | 33.2 (85) |
| pm (deg) | >= 50 | 63.1 (-40) | 52.1 (27) | 51.9 (27) | 80.1 (-40) | 79.0 (-40) | 64.7 (-40) | 61.4 (-40) |

At ss_rhigh, 85 C bw is 409.0 MHz, at ss_rlow, 50 C 439.6 MHz, and at tt_rhigh, -40 C 453.9 MHz.

| Row | Limit | tt, 1.62 V | ff_rhigh, 1.62 V | ff_rlow, 1.62 V |
|---|---|---|---|---|
| zt_low_supply (dBOhm) | >= 60 | 72.4 (-40) | 77.4 (-40) | 72.9 (-40) |
| bw_low_supply (MHz) | >= 400 | **204.7 (-40)**, fails at -40 and 0 C | **267.9 (-40)**, fails at -40 C | **297.8 (-40)**, fails at -40 C |
| noise_low_supply (nA) | <= 250 | 200.1 (-40) | 93.8 (-40) | 119.6 (-40) |
| cmrr_low_supply (dB) | >= 30 | 31.2 (-40) | 37.5 (-40) | 35.8 (-40) |

Each entry below is the worst over the five temperatures and the supplies 1.62 V, 1.8 V and 1.98 V, with the temperature and supply where it occurs.

| Row | Limit | tt_rhigh | tt_rlow |
|---|---|---|---|
| zt_tt_rcorners (dBOhm) | >= 60 | 74.5 (-40, 1.62 V) | 69.7 (-40, 1.62 V) |
| bw_tt_rcorners (MHz) | >= 400 | **196.5 (-40, 1.62 V)**, fails at 1.62 V at -40 and 0 C | **214.6 (-40, 1.62 V)**, fails at 1.62 V at -40 and 0 C |
| noise_tt_rcorners (nA) | <= 250 | 176.4 (-40, 1.62 V) | 238.2 (-40, 1.62 V) |
| cmrr_tt_rcorners (dB) | >= 30 | 32.1 (-40, 1.62 V) | 30.1 (-40, 1.62 V) |

Between 1.62 V and 1.8 V the bandwidth at -40 C first reaches the row at 1.74 V at tt (400.0 MHz; 383.4 MHz at 1.73 V), at 1.76 V at tt_rhigh (402.4 MHz; 388.4 MHz at 1.75 V) and at 1.71 V at ff_rhigh (399.9 MHz at 1.70 V). At 0 C it reaches the row at 1.65 V at tt and at 1.68 V at tt_rhigh (396.7 MHz at 1.67 V).

The rows fail where the CSDA runs on the least current (`doc/hand_sizing.md`, CSDA). Both tail gates sit on vb, so the tails' gate-source voltages add up to the supply, and at 1.62 V and -40 C the thresholds of nfet_01v8 and pfet_01v8 add up to more than that, so the CSDA runs on 11.7 uA at tt and 7.1 uA at ss. The least margins of the rows that hold are cmrr_tt_rcorners at tt_rlow, 1.62 V, -40 C (30.1 dB), bw at ss_rhigh, 85 C (409.0 MHz) and pm at ss_rlow, 27 C (51.9 deg).

## Other rows

| Row | Limit | Worst | Where |
|---|---|---|---|
| zt_tt_ff | >= 60 dBOhm | 83.7 dBOhm (met) | tt, -40 C |
| bw_tt_ff | >= 400 MHz | 490.0 MHz (met) | tt, -40 C |
| noise_tt_ff | <= 250 nA | 83.6 nA (met) | ff_rlow, 85 C |
| cmrr_tt_ff | >= 30 dB | 32.0 dB (met) | ff_rlow, 85 C |
| cmrr_mismatch | >= 30 dB | 31.9 dB (met) | tt, 85 C, sample 4 of 30 |
| cmrr_mismatch_corners (project row) | >= 30 dB | **20.3 dB**, 30 of 150 samples under the row | ss_rlow, -40 C, sample 8 |
| area | <= 4000 um2 | 2021.8 um2 (met) | bounding box |
| area_model | <= 25 % | 1.417 % (met) | model against the bounding box |
| idd (stretch) | <= 3 mA | 6.35 mA | ff_rlow |
| area_small (stretch) | <= 2000 um2 | **2021.8 um2** | bounding box |
| eye (stretch) | >= 80 % | -0.41 % (closed) | ss_rlow (99.68 % or more at the other six corners) |

cmrr_mismatch_corners holds the cmrr row under 30 mismatch samples at every locked corner at its own temperature. At ss_rlow, -40 C the nominal cmrr is 22.9 dB, so all 30 samples fail. At ff_rlow, 85 C, where the nominal cmrr is 32.0 dB, every sample holds (30.5 dB at worst). The row stays on `signoff/pending` with those figures. The supply current stays under the 3 mA stretch row at tt on the extracted cell (2.06 mA) and exceeds it at ff. The cell is 21.8 um2 over the area_small stretch row, which the cell of commit 4813994 met at 1989.8 um2: the wider TIA and pair devices and the longer n tail add height.

## Extraction against the schematic

| Quantity | Schematic | Extracted cell | Run |
|---|---|---|---|
| bandwidth at tt, -40 C | 652.8 MHz | 490.0 MHz | `signoff sim signoff/twin_tia_sky130.toml ac --corner tt --schematic` and the sign-off run |
| bandwidth at tt_rhigh, -40 C | 605.7 MHz | 453.9 MHz | the same, `--corner tt_rhigh` |
| bandwidth at ss_rhigh, 85 C | 548.1 MHz | 409.0 MHz | the same, `--corner ss_rhigh` |
| bandwidth at tt, 1.62 V, -40 C | 251.4 MHz | 204.7 MHz | the same, `--at vdd=1.62` |
| cmrr at tt, 1.62 V, -40 C | 31.4 dB | 31.2 dB | `signoff sim signoff/twin_tia_sky130.toml cmrr --corner tt --at vdd=1.62 --schematic` and the sign-off run |
| supply current at tt, 27 C | 2.25 mA | 2.06 mA | `signoff sim signoff/twin_tia_sky130.toml ac --corner tt --schematic` and the sign-off run |
| Rf string at tt | 3817 Ohm | 3888 Ohm | `tests/test_rstring.py` |

Extraction takes 25 % of the bandwidth at tt, -40 C, tt_rhigh, -40 C and ss_rhigh, 85 C, above the 14 % that the bw guard band of `variables.toml` was sized for (`doc/guard_bands.md`). The hand point therefore keeps the schematic bandwidth at these points 25 % or more above the row. The Rf strings read 1.9 % high, within the 2 % that the resistor-string check allows, because the wiring and contacts between the TIA and the string add about 70 Ohm.
