# Sign-off of the SKY130 twin TIA

This report gives the figures of the hand-sized twin TIA after layout and extraction. They come from `make signoff` (signoff 1.6c) on the tree of commit d6705d5, which ended in `SIGNOFF OPEN`. Every figure was simulated on the netlist that signoff extracted from `build/gds/twin_tia.gds` with rc parasitics. The run takes about 3.7 minutes on 8 cores and 11.8 minutes on 2. You can read the same numbers in `build/signoff/twin_tia_sky130/spec/values.csv` after your own run.

## Checks

| Check | Result |
|---|---|
| drc | pass (KLayout deck and Magic full rules) |
| lvs | pass |
| pex | pass |
| spec | open, every failing row on `signoff/pending` |
| faults | open: in_out_short and guard_ring_gap caught, rf_halved and dark_rf_open listed |
| lock | pass |

## Worst value of each row per corner

Each entry is the worst over the five temperatures (-40, 0, 27, 50 and 85 C) at that corner, with the temperature where it occurs.

| Row | Limit | tt | ss_rhigh | ss_rlow | ff_rhigh | ff_rlow |
|---|---|---|---|---|---|---|
| zt (dBOhm) | >= 60 | 74.0 (-40) | 54.7 (-40) | 49.5 (-40) | 85.1 (-40) | 81.4 (-40) |
| bw (MHz) | >= 400 | 447 (-40) | 79 (-40) | 69 (-40) | 579 (85) | 764 (85) |
| noise (nA) | <= 250 | 88 (-40) | 826 (-40) | 952 (-40) | 72 (85) | 84 (85) |
| cmrr (dB) | >= 30 | 34.3 (85) | 6.3 (-40) | 4.0 (-40) | 33.5 (85) | 32.7 (85) |
| pm (deg) | >= 50 | 72.0 (-40) | 59.4 (0) | 59.1 (27) | 87.8 (-40) | 86.5 (-40) |

| Row | Limit | Worst | Where |
|---|---|---|---|
| cmrr_mismatch | >= 30 dB | 31.9 dB (met) | tt, 85 C, sample 21 of 30 |
| cmrr_mismatch_corners (project row) | >= 30 dB | 3.3 dB | ss_rlow, sample 16 |
| area | <= 4000 um2 | 1590 um2 (met) | bounding box |
| area_model | <= 25 % | not measured | the areamodel bench is not built yet |
| idd (stretch) | <= 3 mA | 6.55 mA | ff_rlow |
| area_small (stretch) | <= 2000 um2 | 1590 um2 (met) | bounding box |
| eye (stretch) | >= 80 % | -92.6 % | ss_rlow (99.95 % at best, ff_rhigh) |

Every binding row is met at tt and at both ff corners over the five temperatures. The rows zt, bw, noise and cmrr miss at the ss corners, worst at -40 C, where the CSDA runs in weak inversion with its tails starved. `doc/hand_sizing.md` gives the analysis and three attempts on the schematic.

## Extraction against the schematic

At tt, -40 C the extracted cell reaches 447 MHz against 508 MHz on the schematic, and 1.09 mA against 1.17 mA of supply current. The loss comes from wiring capacitance on the CSDA nodes and from the contact resistance of each finger, which Magic extracts as about 43 Ohm (n) and 54 Ohm (p) a finger. The Rf strings read 1.7 % higher than on the schematic (4228 against 4159 Ohm at tt) (`tests/test_rstring.py`, within the 2 % of the plan).
