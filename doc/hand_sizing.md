# Hand sizing of the SKY130 twin TIA

The hand point in `blocks/twin_tia/sizing_sky130.toml` is the first working point of the twin TIA with CSDA on SKY130. It only has to be a real circuit that works at tt, so that the layout, benches and sign-off can be built around it. The optimiser (`wood size`) will later start from the seed of `wood seed` instead.

The operating-point figures below come from ngspice runs of the generated netlist `blocks/twin_tia/twin_tia_sky130.spice` with the explicit SKY130 model includes (`wood.spice.deck.header`) at tt, 1.8 V, 27 C, unless a corner is named.

## Sizing

| Group | Devices | n width | p width | L | Fingers |
|---|---|---|---|---|---|
| tia | mnl mpl, mnd mpd | 40 um | 80 um | 0.15 um | 8 |
| csda_pair | mna mnb, mpa mpb | 20 um | 40 um | 0.15 um | 4 |
| csda_tail | mnt, mpt | 32 um | 64 um | 0.5 um | 8 |

| String | Pieces | Piece w | Piece l | R at tt |
|---|---|---|---|---|
| Rf (rfl, rfd) | 2 | 2.85 um | 17.0 um | 4.16 kOhm |
| RL (rl) | 1 | 0.35 um | 6.0 um | 6.93 kOhm |

Two dummy Rf pieces stand at the ends of the Rf pair with both terminals on vss.

## TIA

The inverter sits at its own trip point, because Rf carries no DC current. With a p to n width ratio of 2 the trip point is 0.845 V at tt (0.719 V at ss, 1.62 V, -40 C), close to mid supply.

The width was set by the weak corner, not by tt. At ss, 1.62 V, -40 C the sum Vthn + |Vthp| is about 1.70 V, so both devices sit in weak inversion at the trip point, where gm = Id/(n Vt). The n device carries about 1.07 uA per um of width there, so 40 um gives 43 uA and gm = gmn + gmp = 1.87 mS. With Rf = 3.44 kOhm at that corner (low resistance), gm Rf = 6.4, above the floor of 3 that keeps the TIA away from its transimpedance null (design review, finding 1). At tt the same devices give the following.

| Quantity | Value |
|---|---|
| Id per inverter | 1.13 mA |
| gm = gmn + gmp | 11.26 + 7.48 = 18.7 mS |
| ro = 1/(gdsn + gdsp) | 1/(0.59 + 0.95 mS) = 649 Ohm |
| A = gm ro | 12.2 |
| gm Rf | 78 |
| CinT = Cpd + Cgg | 0.29 + 0.107 = 0.40 pF |

The photodiode capacitance of 286 fF is the architecture's figure at 0.9 V reverse, and the trip point of 0.845 V raises it by about 1 %. The loaded bandwidth of the TIA is then

BW = (1 + A) / (2 pi CinT (Rf + ro)) = 13.2 / (2 pi x 0.40 pF x 4.81 kOhm) = 1.09 GHz,

and equation (1) of Hermans and Steyaert ("A High-Speed 850-nm Optical Receiver Front-End in 0.18-um CMOS", Section III), BW = A / (2 pi CinT Rf), gives 1.17 GHz. The two agree here only because ro is small against Rf. The Miller capacitance of the inverter's Cgd is left out, so the estimate is optimistic.

Rf was chosen as two pieces of 2.85 um width rather than narrow 0.35 um pieces, because the matching of the two Rf strings sets the CMRR under mismatch. A relative error d between the strings turns a common current I into a differential voltage I Rf d, so CMRR <= 1/d. The kit's mismatch coefficients give a body sigma of 2.06 %/sqrt(w l) and a head sigma of 6.3 %/sqrt(w). For a 2.85 um by 17 um piece this is 0.30 % for the body and 0.21 % for its share of the head (115 of 2080 Ohm), so the difference of two strings of two pieces has sigma 0.37 %. Three sigma (1.1 %) leaves 39 dB for the resistors alone, and the rest of the budget goes to transistor mismatch. With 0.35 um pieces the same figure was 2.6 % at one sigma. Earlier points were tried on the schematic at tt over 30 samples: 0.35 um pieces left 9 of 20 samples below 30 dB, and 1.41 um pieces left one of 150 at 29.8 dB.

## CSDA

The CSDA is a four-high stack, so the tails get what the pairs leave of the supply. At tt the op point gives the following.

| Device | Id | Vds | Vdsat | gm |
|---|---|---|---|---|
| mpt (p tail) | 75 uA | 0.211 V | 0.137 V | 0.91 mS |
| mpa (p pair) | 38 uA | 0.880 V | 0.089 V | 0.57 mS |
| mna (n pair) | 38 uA | 0.559 V | 0.055 V | 0.72 mS |
| mnt (n tail) | 75 uA | 0.149 V | 0.101 V | 1.14 mS |

Both tails are in saturation at tt. Long tails (0.5 um) keep their gm/gds high. The common-mode gain of the Bazes stage is about (gds,pt + gds,nt)/(gm,pt + gm,nt), so the tails' gm/gds of 16 to 31 sets the common-mode rejection.

RL joins vb and out. For a differential signal its midpoint is nearly still, so each side sees RL/2 in parallel with the pair's own gds. The out node conductance is 2/RL + gds,mpb + gds,mnb = 0.288 + 0.074 + 0.043 = 0.405 mS, so Rout = 2.47 kOhm and the CSDA gain is (gm,n + gm,p) Rout = 1.29 mS x 2.47 kOhm = 3.2. The transimpedance is then Rf x 3.2 = 13.3 kOhm (82.5 dBOhm), against 81.6 dBOhm simulated. The output pole with the 30 fF load and about 30 fF of drain capacitance is 1/(2 pi x 2.47 kOhm x 60 fF) = 1.07 GHz.

## Checks at the corners

The schematic was run through the committed benches with `signoff sim signoff/twin_tia_sky130.toml BENCH --schematic`, on the netlist with the diffusion areas of the drawn fingers. You can repeat any row this way. The worst values per row are in the table.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| zt | >= 60 dBOhm | 49.4 dBOhm | ss_rlow, -40 C |
| bw | >= 400 MHz | 241 MHz | ss_rhigh, 0 C |
| noise | <= 250 nA | 1099 nA | ss_rlow, -40 C |
| cmrr | >= 30 dB | 5.5 dB | ss_rlow, -40 C |
| cmrr_mismatch | >= 30 dB | 31.8 dB (met) | tt, 85 C, sample 25 of 30 |
| cmrr_mismatch_corners (project row) | >= 30 dB | 4.7 dB | ss_rlow, -40 C |
| pm | >= 50 deg | 64.3 deg (met) | ss_rlow, 0 C |
| idd (stretch) | <= 3 mA | 7.47 mA | ff_rlow, 85 C |
| eye (stretch) | >= 80 % | -64 % | ss_rlow, -40 C |

Every row holds at tt and at both ff corners over the five temperatures, except idd, a stretch row. The schematic misses at the ss corners as follows.

| Row | Temperatures that miss at ss |
|---|---|
| zt | -40 C |
| bw | 0 C and 27 C |
| noise | 0 C and below |
| cmrr | 27 C and below, and every temperature at ss_rlow (29.9 dB at 85 C) |

The misses come from the weak-inversion hazard that the architecture names. At ss, 1.62 V, -40 C the CSDA pairs run at 0.79 uA each, with Vgs 0.17 to 0.19 V below threshold, because the tails and both pairs share 1.62 V against Vthn + |Vthp| of about 1.7 V. The CSDA gain then falls to about 0.1, so zt, noise and CMRR all fail there. That corner is left to the optimiser and stays on `signoff/pending`.

## Attempts at ss, 1.62 V, -40 C

Three changes of the CSDA were tried against the weak corner on the schematic. Each was run with `signoff sim signoff/twin_tia_sky130.toml ac --schematic --corner C` and the same for cmrr, on a copy of the project whose sizing file was changed as listed and whose netlist was written again. The table gives the figures at -40 C for ss_rlow and ss_rhigh, and the worst over the five temperatures at tt.

| Attempt | Change | zt ss_rlow / ss_rhigh | bw ss_rlow / ss_rhigh | cmrr ss_rlow / ss_rhigh | worst cmrr at tt | worst bw at tt |
|---|---|---|---|---|---|---|
| hand point | none | 49.4 / 54.7 dBOhm | 583 / 434 MHz | 5.5 / 7.8 dB | 34.7 dB | 508 MHz |
| 1 | short tails (l 0.15 um, 32 and 64 um) | 63.7 / 68.9 dBOhm | 367 / 351 MHz | 8.2 / 10.6 dB | 18.9 dB | 903 MHz |
| 2 | wider tails (48 and 96 um, 12 fingers) | 52.7 / 58.1 dBOhm | 477 / 363 MHz | 9.1 / 11.4 dB | 32.4 dB | 553 MHz |
| 3 | attempt 2 with wider pairs (30 and 60 um, 6 fingers) | 52.9 / 58.2 dBOhm | 509 / 384 MHz | 9.2 / 11.5 dB | 36.7 dB | 503 MHz |

Short tails carry more current at the weak corner and pass zt there, but they sit near triode at every corner, so the common-mode rejection falls to 19 dB at tt. Long tails keep the rejection at tt and ff and leave the weak corner starved. No attempt brings cmrr at ss, -40 C near 30 dB, because the tails' gm/gds there is set by Vds of 90 to 140 mV in weak inversion and not by their size. The analysis of the CSDA section predicts this, and the optimiser has not been run yet, so the rows stay open with these figures.
