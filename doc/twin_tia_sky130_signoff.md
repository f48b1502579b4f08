# Sign-off of the SKY130 twin TIA

After layout and extraction the hand-sized twin TIA of `doc/hand_sizing.md` meets zt, bw, noise, cmrr and pm at all five corners over the five temperatures, each corner at its own supply (tt at 1.8 V, ss at 1.62 V, ff at 1.98 V), and meets zt, bw, noise and cmrr at tt and at both ff corners with the supply at 1.62 V (the `*_low_supply` rows). The one row still open is the project's cmrr_mismatch_corners, which misses at ss_rlow, -40 C. The figures in this report come from `signoff run signoff/twin_tia_sky130.toml` (signoff 1.6c) on commit 668d634, which ended in `SIGNOFF OPEN`. Every figure of the extracted cell was simulated on the netlist that signoff extracted from `build/gds/twin_tia.gds` with rc parasitics. After your own run you can read the same figures in `build/signoff/twin_tia_sky130/spec/values.csv`.

## Checks

| Check | Result |
|---|---|
| drc | pass |
| lvs | pass |
| pex | pass |
| lock | pass |
| spec | open, every failing row on `signoff/pending` |
| faults | open, 5 of 6 caught |

dark_rf_open, in_out_short, guard_ring_gap, ss_dropped and minmax_swapped were caught. rf_halved was not, and it stands on `signoff/pending` with its figure (`doc/design_review.rst` gives why it stays a listed miss).

## Worst value of each row per corner

Each entry is the worst over the five temperatures (-40, 0, 27, 50 and 85 C) at that corner, with the temperature where it occurs.

| Row | Limit | tt, 1.8 V | ss_rhigh, 1.62 V | ss_rlow, 1.62 V | ff_rhigh, 1.98 V | ff_rlow, 1.98 V |
|---|---|---|---|---|---|---|
| zt (dBOhm) | >= 60 | 86.4 (-40) | 79.9 (-40) | 74.9 (-40) | 90.4 (85) | 86.4 (85) |
| bw (MHz) | >= 400 | 654.6 (85) | 413.9 (-40) | 472.1 (-40) | 520.4 (85) | 676.2 (85) |
| noise (nA) | <= 250 | 79.5 (85) | 88.6 (-40) | 105.4 (-40) | 72.4 (85) | 83.7 (85) |
| cmrr (dB) | >= 30 | 36.0 (85) | 34.6 (85) | 32.5 (-40) | 37.6 (85) | 36.1 (85) |
| pm (deg) | >= 50 | 71.3 (-40) | 57.9 (-40) | 56.0 (0) | 83.7 (-40) | 82.2 (-40) |

| Row | Limit | tt, 1.62 V | ff_rhigh, 1.62 V | ff_rlow, 1.62 V |
|---|---|---|---|---|
| zt_low_supply (dBOhm) | >= 60 | 81.7 (-40) | 86.2 (-40) | 81.7 (-40) |
| bw_low_supply (MHz) | >= 400 | 577.2 (-40) | 520.7 (85) | 654.8 (85) |
| noise_low_supply (nA) | <= 250 | 83.4 (85) | 76.4 (85) | 89.1 (85) |
| cmrr_low_supply (dB) | >= 30 | 35.1 (85) | 37.0 (85) | 35.2 (85) |

The least margins sit at ss, -40 C, where the CSDA runs on the least current (`doc/hand_sizing.md`, CSDA): bw at ss_rhigh (413.9 MHz) and cmrr at ss_rlow (32.5 dB).

## Other rows

| Row | Limit | Worst | Where |
|---|---|---|---|
| zt_tt_ff | >= 60 dBOhm | 86.4 dBOhm (met) | ff_rlow, 85 C |
| bw_tt_ff | >= 400 MHz | 520.4 MHz (met) | ff_rhigh, 85 C |
| noise_tt_ff | <= 250 nA | 83.7 nA (met) | ff_rlow, 85 C |
| cmrr_tt_ff | >= 30 dB | 36.0 dB (met) | tt, 85 C |
| cmrr_mismatch | >= 30 dB | 33.4 dB (met) | tt, 85 C, sample 1 of 30 |
| cmrr_mismatch_corners (project row) | >= 30 dB | 29.7 dB, 2 of 150 samples under the row | ss_rlow, -40 C, sample 23 |
| area | <= 4000 um2 | 1818.4 um2 (met) | bounding box |
| area_model | <= 25 % | 1.385 % (met) | model 1843.6 um2 against the 1818.4 um2 bounding box |
| idd (stretch) | <= 3 mA | 8.05 mA | ff_rlow |
| area_small (stretch) | <= 2000 um2 | 1818.4 um2 (met) | bounding box |
| eye (stretch) | >= 80 % | 99.74 % (met) | ss_rlow (99.89 % at best, ff_rhigh) |

The four `*_tt_ff` rows hold the limits of zt, bw, noise and cmrr at tt, ff_rhigh and ff_rlow over the five temperatures at the locked supplies (1.8 V and 1.98 V), and the four `*_low_supply` rows hold the same limits at those corners with the supply at 1.62 V. All eight are met. The whole rows zt, bw, noise and cmrr are met too, so none of them is pending. The supply current stays under the 3 mA stretch row at tt on the extracted cell (2.83 mA) and exceeds it at ff.

cmrr_mismatch_corners holds the cmrr row under 30 mismatch samples at every corner at its own temperature. At ss_rlow, -40 C the nominal cmrr is 32.5 dB, and 2 of its 30 samples fall under 30 dB (29.7 dB and 29.8 dB), so the row stays on `signoff/pending` with that figure. The other four corners hold it (32.2 dB at ss_rhigh, 85 C at worst).

## Extraction against the schematic

| Quantity | Schematic | Extracted cell | Run |
|---|---|---|---|
| bandwidth at ss_rhigh, -40 C | 476.3 MHz | 413.9 MHz | `signoff sim signoff/twin_tia_sky130.toml ac --corner ss_rhigh --at temp=-40`, with and without `--schematic` |
| bandwidth at tt, -40 C | 808.1 MHz | 698.7 MHz | the same at `--corner tt` |
| supply current at tt, 27 C | 3.13 mA | 2.83 mA | `signoff sim signoff/twin_tia_sky130.toml ac --corner tt --schematic` and the sign-off run |
| Rf string at tt | 3931 Ohm | 4002 Ohm | `tests/test_rstring.py` |

The loss comes from wiring capacitance on the CSDA nodes and from the contact resistance of each finger. The Rf strings read 1.81 % high, within the 2 % that the resistor-string check allows, because the wiring and contacts between the TIA and the string add about 71 Ohm.
