# Wood

Wood sizes an inductorless optical receiver front end that sits behind an on-chip differential n-well photodiode, lays the cell out and hands it to sign-off. The first block is the twin inverter TIA with a complementary self-biased differential amplifier (CSDA) on SKY130, after C. Hermans and M. S. J. Steyaert, "A High-Speed 850-nm Optical Receiver Front-End in 0.18-um CMOS" (Section III, Fig. 4).

## The twin TIA

| Port | Direction | Description |
|---|---|---|
| inl | input | cathode (n-well) of the illuminated junctions |
| ind | input | cathode (n-well) of the dark junctions |
| out | output | CSDA output, single ended, drives 30 fF |
| vdd | supply | 1.8 V |
| vss | supply | ground and substrate |

Each TIA is a CMOS inverter with a feedback string Rf of res_high_po pieces. The CSDA is the Bazes amplifier with a load string RL between its two drain nodes (vb and out). The transimpedance is positive in the sense of the benches, so out rises when photocurrent is drawn from inl into the illuminated diode. The photodiode is not part of the cell. The benches build it from the kit's pd2nw junction with the locked geometry (5 fingers of 3 um by 50 um for each junction).

## Set-up and use

You need Python 3.11, ngspice, Magic, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | installs the package, writes the netlist, draws the layout and runs `signoff run signoff/twin_tia_sky130.toml` |
| `make test` | installs the package and its test tools, draws the layout, runs the guard-ring check and pytest, then signs off as `make run` does and prints `signoff/pending` |
| `make netlist` | writes the schematic netlist |
| `make layout` | draws `build/gds/twin_tia.gds` with Magic |
| `make check-guard` | runs the guard-ring check on the built GDS |
| `make clean` | removes `build/` and `runs/` |

`make test` is the project's test command, and pytest shows the progress lines of each test as it runs. `make layout` removes the old GDS first, keeps Magic's output in `build/layout/twin_tia_sky130.magic.log`, and fails when Magic reports an error or writes no GDS. If you run the layout script by hand, point `WOOD_LAYOUT_PARAMS` at the parameter file that `wood.layout.params` writes. `python -m wood signoff --kit sky130 --block twin_tia` builds and then runs `signoff run` with its output and exit status untouched.

| File | Contents |
|---|---|
| `blocks/twin_tia/topology.py` | devices, nets, resistor strings and dummies |
| `blocks/twin_tia/sizing_sky130.toml` | the sizing point |
| `blocks/twin_tia/twin_tia_sky130.spice` | the schematic netlist, written by `wood.spice.netlist` |
| `blocks/twin_tia/benches/` | the ac, noise, cmrr and eye decks, with `fixture.inc` (supply, load and photodiode junctions) and `prbs7.inc` |
| `blocks/twin_tia/layout/twin_tia_sky130.tcl` | the Magic script that places and wires the cell |
| `wood/layout/sky130.tcl` | the kit's Magic drawing library, with rule values read from Magic's sky130 ruleset and device generators |
| `signoff/twin_tia_sky130.toml` | the sign-off configuration |
| `doc/hand_sizing.md` | the hand calculation of the sizing point |
| `doc/twin_tia_sky130_signoff.md` | the sign-off figures of the extracted cell |
| `doc/design_review.rst` | the findings of the design reviews and what covers them |

## Sizing file

The netlist and layout writers check every value of the sizing file against the kit before they write anything.

| Value | Allowed |
|---|---|
| every value | a finite number above 0 |
| counts (`nf`, `pieces`) | whole numbers |
| MOS length (`l`) | 0.15 um or more |
| finger width (`wn` or `wp` over `nf`) | 0.42 um or more |
| res_high_po piece width (`piece_w`) | 0.35, 0.69, 1.41, 2.85 or 5.73 um |
| res_high_po piece length (`piece_l`) | 0.5 um or more |

Any other value stops the writer with one line that names the file, key and value, and nothing is written.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| ac | deck | `zt_dbohm` at 1 MHz in the expected sense, `bw_mhz`, `idd_ma` |
| noise | deck | `in_rms_na`, from 100 kHz to 400 MHz, with the illuminated diode's source as input |
| cmrr | deck | `cmrr_db` at 10 MHz, both transimpedances referred to the current at the diodes |
| loop | command (`python3 -m wood.benches.loop`) | `pm_deg`, the worse of the two TIA loops by Tian's method, and refuses a loop whose low-frequency loop gain is not positive or whose margin lies outside 0 to 180 deg |
| eye | deck with post script (`python3 -m wood.benches.eye`) | `opening_pct` at 500 Mb/s PRBS7 |

A flipped or nulled transimpedance prints `zt_dbohm = -60`, so it fails the zt row. The eye post script refuses an output swing under a floor 20 dB below the zt row's limit times `eye_fast_ua` (1 mV with 60 dBOhm and 10 uA). It also refuses a bit rate or current that is not a finite number above 0.

## Guard-ring check

No kit rule requires the substrate ring to be closed, so `make check-guard` runs the project's own KLayout check, `wood/checks/guard_ring.py`, on the built GDS with `$PYTHON_EXE` (default `/opt/eda/bin/python3`, which has the `klayout` module). It passes only when the p+ tap ring (tap and psdm outside n-well) is one closed loop round every MOS gate and resistor body, with closed li1 and metal1 over it labelled vss, and with licon and mcon along it within these bounds.

| Cut | Longest bare stretch on a side | Longest bare stretch at a corner or junction |
|---|---|---|
| licon | 0.34 um (one pitch) | 1.28 um |
| mcon | 0.36 um (one pitch) | 1.32 um |

On a fault it prints the place in um, for example `gap in the p+ tap ring at (-16.200, -28.470) um on the left side, 1.000 um long`. One missing licon right beside a corner still passes, and its test stands as a listed miss.

## Planted faults

Each fault is a `[[fault]]` in `signoff/twin_tia_sky130.toml` and a patch under `tests/faults/`. Signoff plants it in a copy of the project, rebuilds, and expects the named check to fail.

| Fault | Patch | Rebuilt | Must fail |
|---|---|---|---|
| rf_halved | Rf piece length halved in `sizing_sky130.toml` | netlist and layout | spec:zt_tt_ff |
| dark_rf_open | rfd removed from `topology.py` | netlist and layout | spec:cmrr_tt_ff |
| in_out_short | a metal wire from inl to out in the layout script | GDS | lvs |
| guard_ring_gap | a gap in the substrate ring in the layout script | GDS | `make check-guard` |

`doc/design_review.rst` gives which faults are caught.

## Open items

`signoff/pending` lists every row, cell and fault that is not met or not built yet, with the best figure in its reason. A release is cut only when it is empty. CI runs `make test` and prints `signoff/pending` at the end of every run.
