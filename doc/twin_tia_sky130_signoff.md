# Sign-off of the SKY130 twin TIA

After layout and extraction the hand-sized twin TIA of `doc/hand_sizing.md` meets zt, bw, noise and cmrr at tt and at both ff corners and misses them at the ss corners. The figures in this report come from `make test` (signoff 1.6c) on commit febd3b6, which ended in `SIGNOFF OPEN`, except the table of worst values below, which comes from `.ci/run` on commit 2402546 after the CSDA halves were mirrored (`doc/supply_drop.md`), also `SIGNOFF OPEN`. Every figure of the extracted cell was simulated on the netlist that signoff extracted from `build/gds/twin_tia.gds` with rc parasitics. After your own run you can read the same figures in `build/signoff/twin_tia_sky130/spec/values.csv`.

## Checks

| Check | Result |
|---|---|
| drc | pass |
| lvs | pass |
| pex | pass |
| lock | pass |
| spec | open, every failing row on `signoff/pending` |
| faults | open, 3 of 4 caught |

dark_rf_open, in_out_short and guard_ring_gap were caught. rf_halved was not, and it stands on `signoff/pending` with its figure (`doc/design_review.rst` gives why it stays a listed miss).

## Worst value of each row per corner

Each entry is the worst over the five temperatures (-40, 0, 27, 50 and 85 C) at that corner, with the temperature where it occurs.

| Row | Limit | tt | ss_rhigh | ss_rlow | ff_rhigh | ff_rlow |
|---|---|---|---|---|---|---|
| zt (dBOhm) | >= 60 | 74.0 (-40) | 54.7 (-40) | 49.5 (-40) | 85.1 (-40) | 81.4 (-40) |
| bw (MHz) | >= 400 | 448 (-40) | 214 (0) | 248 (0) | 583 (85) | 771 (85) |
| noise (nA) | <= 250 | 88 (-40) | 843 (-40) | 964 (-40) | 72 (85) | 84 (85) |
| cmrr (dB) | >= 30 | 34.3 (85) | 6.3 (-40) | 3.9 (-40) | 33.8 (85) | 32.9 (85) |
| pm (deg) | >= 50 | 72.2 (-40) | 59.7 (0) | 59.4 (27) | 87.8 (-40) | 86.5 (-40) |

At ss, -40 C, where zt is under its row, the bw entry is the first 3 dB fall of a starved CSDA's response, and it moved from 69 MHz to 505 MHz at ss_rlow on 4.5 fF less wiring, so the worst bw at ss is now at 0 C.

The misses at the ss corners are worst at -40 C, where the CSDA runs in weak inversion with its tails starved. `doc/hand_sizing.md` gives the analysis and three attempts on the schematic.

## Other rows

| Row | Limit | Worst | Where |
|---|---|---|---|
| zt_tt_ff | >= 60 dBOhm | 74.0 dBOhm (met) | tt, -40 C |
| bw_tt_ff | >= 400 MHz | 446.5 MHz (met) | tt, -40 C |
| noise_tt_ff | <= 250 nA | 88.4 nA (met) | tt, -40 C |
| cmrr_tt_ff | >= 30 dB | 32.7 dB (met) | ff_rlow, 85 C |
| cmrr_mismatch | >= 30 dB | 31.9 dB (met) | tt, 85 C, sample 21 of 30 |
| cmrr_mismatch_corners (project row) | >= 30 dB | 3.3 dB | ss_rlow, sample 16 |
| area | <= 4000 um2 | 1590.2 um2 (met) | bounding box |
| area_model | <= 25 % | 1.457 % (met) | model 1613.4 um2 against the 1590.2 um2 bounding box (`make test` on commit 259de1b) |
| idd (stretch) | <= 3 mA | 6.55 mA | ff_rlow |
| area_small (stretch) | <= 2000 um2 | 1590.2 um2 (met) | bounding box |
| eye (stretch) | >= 80 % | -92.6 % | ss_rlow (99.95 % at best, ff_rhigh) |

The four `*_tt_ff` rows hold the limits of zt, bw, noise and cmrr at tt, ff_rhigh and ff_rlow over the five temperatures. The cell meets them, so they are not pending, and the met part of each row cannot slip while the ss corners stay open.

## Extraction against the schematic

| Quantity | Schematic | Extracted cell | Run |
|---|---|---|---|
| bandwidth at tt, -40 C | 508.4 MHz | 446.5 MHz | `signoff sim signoff/twin_tia_sky130.toml ac --corner tt --at temp=-40`, with and without `--schematic` |
| supply current at tt, -40 C | 1.17 mA | 1.09 mA | the same runs |
| Rf string at tt | 4159 Ohm | 4228 Ohm | `tests/test_rstring.py` in the `make test` run above |

The loss comes from wiring capacitance on the CSDA nodes and from the contact resistance of each finger, which Magic extracts as about 43 Ohm (n) and 54 Ohm (p) a finger. The Rf strings read 1.7 % high, within the 2 % that the resistor-string check allows.
