# Hand sizing of the SKY130 twin TIA

The hand point in `blocks/twin_tia/sizing_sky130.toml` is the working point of the twin TIA with CSDA on SKY130. Its CSDA pairs and its p tail are low-threshold devices, so that the self-biased CSDA keeps its tails conducting and in saturation from 1.62 V to 1.98 V at every corner. The optimiser (`wood size`) starts from the seed of `wood seed` instead, and takes the same thresholds from `variables.toml`.

The operating-point figures below come from ngspice runs of the generated netlist `blocks/twin_tia/twin_tia_sky130.spice` with the explicit SKY130 model includes (`wood.kits.sky130.model_includes`) at tt, 1.8 V, 27 C, unless a corner is named.

## Sizing

| Group | Devices | n device | p device | n width | p width | n length | p length | Fingers |
|---|---|---|---|---|---|---|---|---|
| tia | mnl mpl, mnd mpd | nfet_01v8 | pfet_01v8 | 50 um | 100 um | 0.15 um | 0.15 um | 8 |
| csda_pair | mna mnb, mpa mpb | nfet_01v8_lvt | pfet_01v8_lvt | 32 um | 40 um | 0.45 um | 0.35 um | 4 |
| csda_tail | mnt, mpt | nfet_01v8 | pfet_01v8_lvt | 32 um | 24 um | 0.55 um | 1.2 um | 4 |

| String | Pieces | Piece w | Piece l | R at tt, 27 C |
|---|---|---|---|---|
| Rf (rfl, rfd) | 2 | 2.85 um | 16.0 um | 3.93 kOhm |
| RL (rl) | 1 | 0.35 um | 6.0 um | 6.93 kOhm |

Two dummy Rf pieces stand at the ends of the Rf pair with both terminals on vss.

## TIA

The inverter sits at its own trip point, because Rf carries no DC current. With a p to n width ratio of 2 the trip point is 0.839 V at tt (0.710 V at ss, 1.62 V, -40 C), close to mid supply.

The width was set by the weak corner, not by tt. At ss, 1.62 V, -40 C the sum Vthn + |Vthp| of the inverter devices is about 1.70 V, so both sit in weak inversion at the trip point, where gm = Id/(n Vt) and the TIA's pole is close to gm/(2 pi CinT). The n device carries 1.25 uA per um of width there, so 50 um gives 62 uA and gm = gmn + gmp = 2.58 mS. With Rf = 3.25 kOhm at that corner (low resistance, -40 C), gm Rf = 8.4, above the floor of 3 that keeps the TIA away from its transimpedance null (design review, finding 1). At tt the same devices give the following.

| Quantity | Value |
|---|---|
| Id per inverter | 1.46 mA |
| gm = gmn + gmp | 13.48 + 9.53 = 23.0 mS |
| ro = 1/(gdsn + gdsp) | 1/(0.78 + 1.21 mS) = 505 Ohm |
| A = gm ro | 11.6 |
| gm Rf | 90 |
| CinT = Cpd + Cgg | 0.29 + 0.134 = 0.42 pF |

The photodiode capacitance of 286 fF is the architecture's figure at 0.9 V reverse, and the trip point of 0.839 V raises it by about 1 %. The loaded bandwidth of the TIA is then

BW = (1 + A) / (2 pi CinT (Rf + ro)) = 12.6 / (2 pi x 0.42 pF x 4.44 kOhm) = 1.08 GHz,

and equation (1) of Hermans and Steyaert ("A High-Speed 850-nm Optical Receiver Front-End in 0.18-um CMOS", Section III), BW = A / (2 pi CinT Rf), gives 1.12 GHz. The Miller capacitance of the inverter's Cgd and the CSDA's input capacitance on the TIA output are left out, so the estimate is optimistic.

Rf is two pieces of 2.85 um width rather than narrow 0.35 um pieces, because the matching of the two Rf strings sets the CMRR under mismatch. A relative error d between the strings turns a common current I into a differential voltage I Rf d, so CMRR <= 1/d. The kit's mismatch coefficients give a body sigma of 2.06 %/sqrt(w l) and a head sigma of 6.3 %/sqrt(w). For a 2.85 um by 16 um piece this is 0.31 % for the body and 0.22 % for its share of the head (115 of 1966 Ohm), so the difference of two strings of two pieces has sigma 0.38 %. Three sigma (1.1 %) leaves 39 dB for the resistors alone. The pieces are 16 um long, because the wiring and contacts that join a string to the TIA add about 71 Ohm after extraction, and the string's extracted resistance must stay within 2 % of the schematic's (design review, finding 6).

## CSDA

The CSDA is a four-high stack whose two tail gates both sit on vb, so the tails share the supply between their gate-source voltages, Vgs(mnt) + Vsg(mpt) = VDD, whatever their size. The pair gates sit at the TIA trip point Vm, so the tail drains sit at ns = Vm - Vgs(mna) and ps = Vm + Vsg(mpa). Two conditions follow.

1. The tails conduct only while their thresholds add up to less than the supply, Vth(mnt) + |Vth(mpt)| < VDD.
2. Both tails stay in saturation only while the pairs' gate-source voltages add up to less than the tails' thresholds, Vgs(mna) + Vsg(mpa) < Vth(mnt) + |Vth(mpt)|. Where this fails, vb leaves one tail in triode.

With standard devices both cannot hold at 1.62 V. Tails of 0.5 um have thresholds that add up to 1.80 V at tt, -40 C (0.69 V and 1.11 V, because the pfet_01v8's threshold rises steeply above 0.15 um), so they starve below about 1.8 V, and pairs of 0.15 um need about 1.5 V of gate drive. Low-threshold pairs bring the pairs' sum down by about 0.4 V, and a low-threshold p tail of 1.2 um with a standard n tail of 0.55 um puts the tails' sum between the two. The n tail stays a standard device, because a low-threshold one would bring the tails' sum down to the pairs' and close the second window. The operating points of the stack give these margins.

| Point | Vth(mnt) + \|Vth(mpt)\| | VDD less the tails' sum | Vgs(mna) + Vsg(mpa) | Tails' sum less the pairs' | CSDA current |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.090 V | 0.710 V | 1.158 V | -0.068 V | 176 uA |
| tt, 1.62 V, -40 C | 1.278 V | 0.342 V | 1.157 V | 0.121 V | 63 uA |
| ss, 1.62 V, -40 C | 1.385 V | 0.235 V | 1.218 V | 0.167 V | 37 uA |
| ff, 1.98 V, 85 C | 0.821 V | 1.159 V | 1.095 V | -0.274 V | 360 uA |

At the cold, low-supply end both tails are in saturation. At tt and above, the p tail, which is the shorter and lower-threshold one, runs near or in triode (gm/gds of 4.4 at tt, 27 C and 2.8 at ff, 1.98 V, 85 C), while the n tail keeps a gm/gds of 16 to 19 at every point and carries the common-mode rejection there. At tt the operating point gives the following.

| Device | Id | Vds | Vdsat | gm | gm/gds |
|---|---|---|---|---|---|
| mpt (p tail) | 176 uA | 0.422 V | 0.484 V | 0.62 mS | 4.4 |
| mpa (p pair) | 88 uA | 0.609 V | 0.140 V | 0.90 mS | 11.8 |
| mna (n pair) | 88 uA | 0.548 V | 0.097 V | 1.47 mS | 65.8 |
| mnt (n tail) | 176 uA | 0.215 V | 0.142 V | 1.98 mS | 18.7 |

The common-mode gain of the Bazes stage is about (gds,pt + gds,nt)/(gm,pt + gm,nt) = (0.140 + 0.106)/(0.62 + 1.98) = 1/10.6.

RL joins vb and out. For a differential signal its midpoint is nearly still, so each side sees RL/2 in parallel with the pair's own gds. The out node conductance is 2/RL + gds,mpb + gds,mnb = 0.289 + 0.076 + 0.022 = 0.387 mS, so Rout = 2.58 kOhm and the CSDA gain is (gm,n + gm,p) Rout = 2.36 mS x 2.58 kOhm = 6.1. The transimpedance is then Rf x 6.1 = 24.0 kOhm (87.6 dBOhm), against 86.7 dBOhm simulated, and the CMRR is about 6.1 x 10.6 = 65 (36 dB), against 38.0 dB simulated.

## Checks at the corners

The schematic was run through the committed benches with `signoff sim signoff/twin_tia_sky130.toml BENCH --schematic`, with `--at vdd=1.62` for the rows at the low supply and `--samples 30` for the mismatch rows. You can repeat any row this way. The worst values per row are in the table. `doc/twin_tia_sky130_signoff.md` gives the same rows on the extracted cell.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| zt | >= 60 dBOhm | 74.8 dBOhm | ss_rlow, -40 C |
| bw | >= 400 MHz | 476.3 MHz | ss_rhigh, -40 C |
| noise | <= 250 nA | 101.6 nA | ss_rlow, -40 C |
| cmrr | >= 30 dB | 32.6 dB | ss_rlow, -40 C |
| zt_low_supply | >= 60 dBOhm | 81.6 dBOhm | tt, 1.62 V, -40 C |
| bw_low_supply | >= 400 MHz | 597.4 MHz | ff_rhigh, 1.62 V, 85 C |
| noise_low_supply | <= 250 nA | 85.5 nA | ff_rlow, 1.62 V, 85 C |
| cmrr_low_supply | >= 30 dB | 35.5 dB | tt, 1.62 V, 85 C |
| cmrr_mismatch | >= 30 dB | 33.3 dB | tt, 85 C, sample 26 of 30 |
| cmrr_mismatch_corners (project row) | >= 30 dB | 29.3 dB, 4 of 150 samples under the row | ss_rlow, -40 C, sample 24 |
| pm | >= 50 deg | 60.2 deg | ss_rhigh, -40 C |
| idd (stretch) | <= 3 mA | 9.40 mA | ff_rlow, 85 C |
| eye (stretch) | >= 80 % | 99.74 % | ss_rlow, -40 C |

Every binding row holds at every corner and temperature, each corner at its own supply (1.8 V at tt, 1.62 V at ss, 1.98 V at ff), and zt, bw, noise and cmrr also hold at tt and at both ff corners with the supply at 1.62 V. The weakest point is ss_rlow, -40 C, where the CSDA runs on 37 uA and its cmrr is 32.6 dB, so the mismatch samples there spread below the row. The supply current exceeds the 3 mA stretch row at tt (3.13 mA at 27 C) and at ff. Most of it is the inverters' own current, which rises steeply with the supply less their thresholds, and the inverters are as wide as gm Rf at ss, -40 C asks.
