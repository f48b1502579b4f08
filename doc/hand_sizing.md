# Hand sizing of the SKY130 twin TIA

The hand point in `blocks/twin_tia/sizing_sky130.toml` is the working point of the twin TIA with CSDA on SKY130. It is drawn from the devices that the specification names, nfet_01v8, pfet_01v8 and res_high_po, and it meets zt, bw, noise, cmrr and pm at tt and ff from 1.62 V to 1.98 V except the bandwidth at 1.62 V. bw, noise and cmrr fail at ss, and bw fails at tt and ff at 1.62 V from -40 C up to 27 C (tt) and 0 C (ff), because the self-biased CSDA is starved there. The optimiser (`wood size`) starts from the seed of `wood seed` instead.

The operating-point figures below come from ngspice runs of the generated netlist `blocks/twin_tia/twin_tia_sky130.spice` with the explicit SKY130 model includes (`wood.kits.sky130.model_includes`) at tt, 1.8 V, 27 C, unless a corner is named.

## Sizing

| Group | Devices | n width | p width | n length | p length | Fingers |
|---|---|---|---|---|---|---|
| tia | mnl mpl, mnd mpd | 26 um | 80 um | 0.15 um | 0.15 um | 8 |
| csda_pair | mna mnb, mpa mpb | 39 um | 63 um | 0.15 um | 0.15 um | 6 |
| csda_tail | mnt, mpt | 32 um | 160 um | 0.4 um | 0.3 um | 8 |

| String | Pieces | Piece w | Piece l | R at tt, 27 C |
|---|---|---|---|---|
| Rf (rfl, rfd) | 2 | 2.85 um | 16.0 um | 3.93 kOhm |
| RL (rl) | 1 | 0.35 um | 16.0 um | 16.88 kOhm |

Two dummy Rf pieces stand at the ends of the Rf pair with both terminals on vss. Every finger width stays off the edges of the kit's model bins (1, 3, 5 and 7 um).

## TIA

The inverter sits at its own trip point, because Rf carries no DC current. With a p to n width ratio of 3.1 the trip point is 0.867 V at tt (0.722 V at ss_rlow, 1.62 V, -40 C), close to mid supply.

The width was set by the weak corner, not by tt. At ss, 1.62 V, -40 C the sum Vthn + |Vthp| of the inverter devices is about 1.71 V, so both sit in weak inversion at the trip point, where gm = Id/(n Vt) and the TIA's pole is close to gm/(2 pi CinT). The n device carries 1.55 uA per um of width there, so 26 um gives 40 uA and gm = gmn + gmp = 1.65 mS. With Rf = 3.25 kOhm at that corner (low resistance, -40 C), gm Rf = 5.4, above the floor of 3 that keeps the TIA away from its transimpedance null (design review, finding 1). At tt the same devices give the following.

| Quantity | Value |
|---|---|
| Id per inverter | 0.96 mA |
| gm = gmn + gmp | 7.88 + 6.85 = 14.7 mS |
| ro = 1/(gdsn + gdsp) | 1/(0.46 + 0.87 mS) = 752 Ohm |
| A = gm ro | 11.1 |
| gm Rf | 58 |
| CinT = Cpd + Cgg | 0.286 + 0.096 = 0.38 pF |

The photodiode capacitance of 286 fF is the architecture's figure at 0.9 V reverse, and the trip point of 0.867 V raises it by about 1 %. The loaded bandwidth of the TIA is then

BW = (1 + A) / (2 pi CinT (Rf + ro)) = 12.1 / (2 pi x 0.38 pF x 4.68 kOhm) = 1.07 GHz,

and equation (1) of Hermans and Steyaert ("A High-Speed 850-nm Optical Receiver Front-End in 0.18-um CMOS", Section III), BW = A / (2 pi CinT Rf), gives 1.17 GHz. The Miller capacitance of the inverter's Cgd and the CSDA's input capacitance on the TIA output are left out, so the estimate is optimistic.

Rf is two pieces of 2.85 um width rather than narrow 0.35 um pieces, because the matching of the two Rf strings sets the CMRR under mismatch. A relative error d between the strings turns a common current I into a differential voltage I Rf d, so CMRR <= 1/d. The kit's mismatch coefficients give a body sigma of 2.06 %/sqrt(w l) and a head sigma of 6.3 %/sqrt(w). For a 2.85 um by 16 um piece this is 0.31 % for the body and 0.22 % for its share of the head (115 of 1966 Ohm), so the difference of two strings of two pieces has sigma 0.38 %. Three sigma (1.1 %) leaves 39 dB for the resistors alone. The pieces are 16 um long, because the wiring and contacts that join a string to the TIA add about 71 Ohm after extraction, and the string's extracted resistance must stay within 2 % of the schematic's (design review, finding 6).

## CSDA

The CSDA is a four-high stack whose two tail gates both sit on vb, so the tails share the supply between their gate-source voltages, Vgs(mnt) + Vsg(mpt) = VDD, whatever their size. The pair gates sit at the TIA trip point Vm, so the tail drains sit at ns = Vm - Vgs(mna) and ps = Vm + Vsg(mpa). Two conditions follow.

1. The tails conduct in strong inversion only while their thresholds add up to less than the supply, Vth(mnt) + |Vth(mpt)| < VDD.
2. Both tails stay in saturation only while the pairs' gate-source voltages add up to less than the tails' thresholds, Vgs(mna) + Vsg(mpa) < Vth(mnt) + |Vth(mpt)|. Where this fails, vb leaves one tail in triode.

At 1.62 V and -40 C the first condition cannot hold with nfet_01v8 and pfet_01v8. For 1 uA per square at tt, -40 C a pfet_01v8 needs a gate drive of 1.02 V at 0.15 um (narrow fingers) rising to 1.28 V at 4 um, and an nfet_01v8 needs 0.79 V at 0.15 um falling to 0.66 V at 4 um, so the tails' sum is at least about 1.7 V. Each device therefore sits at the length where its threshold is lowest for its job. The pairs are at 0.15 um. The p tail is at 0.3 um and 160 um wide, so that it carries its current in weak inversion. At 0.2 um its gds pulled the cmrr at tt, 1.8 V under the margin that cmrr_mismatch needs. The n tail is at 0.4 um. RL of 16 um raises the CSDA gain, which zt, noise and cmrr at 1.62 V need, at the cost of bandwidth. The operating points of the stack give these margins.

| Point | Vth(mnt) + \|Vth(mpt)\| | VDD less the tails' sum | Vgs(mna) + Vsg(mpa) | Tails' sum less the pairs' | CSDA current |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.587 V | 0.213 V | 1.474 V | 0.113 V | 215 uA |
| tt, 1.62 V, -40 C | 1.769 V | -0.149 V | 1.363 V | 0.406 V | 8.2 uA |
| ss_rlow, 1.62 V, -40 C | 1.804 V | -0.184 V | 1.418 V | 0.386 V | 5.1 uA |
| ff_rlow, 1.98 V, 85 C | 1.392 V | 0.588 V | 1.454 V | -0.062 V | 897 uA |

At 1.62 V and -40 C both tails are in saturation but in weak inversion, and the CSDA runs on 8.2 uA at tt and 5.1 uA at ss, against 215 uA at tt, 1.8 V, 27 C. The gain and the common-mode rejection still hold at tt there, but the bandwidth falls to 145 MHz after extraction. At ff, 1.98 V, 85 C the n tail is just in triode (Vds 0.262 V against Vdsat 0.276 V). At tt the operating point gives the following.

| Device | Id | Vds | Vdsat | gm | gm/gds |
|---|---|---|---|---|---|
| mpt (p tail) | 215 uA | 0.156 V | 0.123 V | 2.74 mS | 12.8 |
| mpa (p pair) | 108 uA | 0.869 V | 0.109 V | 1.48 mS | 7.8 |
| mna (n pair) | 108 uA | 0.605 V | 0.057 V | 1.84 mS | 15.7 |
| mnt (n tail) | 215 uA | 0.168 V | 0.135 V | 2.40 mS | 8.7 |

The common-mode gain of the Bazes stage is about (gds,pt + gds,nt)/(gm,pt + gm,nt) = (0.214 + 0.277)/(2.74 + 2.40) = 1/10.5.

RL joins vb and out. For a differential signal its midpoint is nearly still, so each side sees RL/2 in parallel with the pair's own gds. The out node conductance is 2/RL + gds,mpb + gds,mnb = 0.118 + 0.191 + 0.117 = 0.427 mS, so Rout = 2.34 kOhm and the CSDA gain is (gm,n + gm,p) Rout = 3.32 mS x 2.34 kOhm = 7.8. The transimpedance is then Rf x 7.8 = 30.6 kOhm (89.7 dBOhm), against 88.8 dBOhm simulated, and the CMRR is about 7.8 x 10.5 = 82 (38.3 dB), against 41.0 dB simulated.

## Checks at the corners

The schematic was run through the committed benches with `signoff sim signoff/twin_tia_sky130.toml ac cmrr noise loop eye --schematic -j 4` on commit 4813994, which runs the rows at the low supply at 1.62 V and the mismatch rows with 30 samples. You can repeat any row this way. The worst values per row are in the table. `doc/twin_tia_sky130_signoff.md` gives the same rows on the extracted cell.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| zt | >= 60 dBOhm | 65.7 dBOhm | ss_rlow, -40 C |
| bw | >= 400 MHz | 122.7 MHz (fails at 6 of 25 points, all at ss) | ss_rhigh, -40 C |
| noise | <= 250 nA | 542.8 nA (fails at 2 of 25 points, both at ss, -40 C) | ss_rlow, -40 C |
| cmrr | >= 30 dB | 23.6 dB (fails at 2 of 25 points, both at ss, -40 C) | ss_rlow, -40 C |
| zt_tt_ff | >= 60 dBOhm | 85.1 dBOhm | tt, -40 C |
| bw_tt_ff | >= 400 MHz | 537.1 MHz | tt, -40 C |
| noise_tt_ff | <= 250 nA | 79.0 nA | ff_rlow, 85 C |
| cmrr_tt_ff | >= 30 dB | 33.9 dB | ff_rlow, 85 C |
| zt_low_supply | >= 60 dBOhm | 73.2 dBOhm | tt, 1.62 V, -40 C |
| bw_low_supply | >= 400 MHz | 175.3 MHz (fails at 4 of 15 points, at -40 C and 0 C) | tt, 1.62 V, -40 C |
| noise_low_supply | <= 250 nA | 209.1 nA | tt, 1.62 V, -40 C |
| cmrr_low_supply | >= 30 dB | 31.7 dB | tt, 1.62 V, -40 C |
| cmrr_mismatch | >= 30 dB | 33.2 dB | tt, 85 C, sample 25 of 30 |
| cmrr_mismatch_corners (project row) | >= 30 dB | 21.9 dB, 30 of 150 samples under the row | ss_rlow, -40 C, sample 24 |
| pm | >= 50 deg | 57.1 deg | ss_rlow, 50 C |
| idd (stretch) | <= 3 mA | 6.66 mA | ff_rlow, 85 C |
| eye (stretch) | >= 80 % | -5.6 % (closed) | ss_rlow, -40 C |

Every row holds at tt and at both ff corners over the five temperatures at the locked supplies (1.8 V at tt, 1.98 V at ff), and zt, noise and cmrr also hold there with the supply at 1.62 V. The bandwidth at 1.62 V fails at tt and ff at -40 C and 0 C on the schematic, and after extraction also at tt, 27 C. At ss, 1.62 V bw fails from -40 C up to 27 C, and noise and cmrr fail at -40 C, where the CSDA runs on 5 uA. The supply current stays under the 3 mA stretch row at tt (2.04 mA at 27 C) and exceeds it at ff, where the inverters' own current rises steeply with the supply less their thresholds.
