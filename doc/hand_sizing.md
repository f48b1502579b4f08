# Hand sizing of the SKY130 twin TIA

The hand point in `blocks/twin_tia/sizing_sky130.toml` is the working point of the twin TIA with CSDA on SKY130. It is drawn from the devices that the specification names, nfet_01v8, pfet_01v8 and res_high_po, and it meets zt, bw, noise, cmrr and pm at tt and ff at their locked supplies (1.8 V and 1.98 V), also with res and cap high and low at tt, and zt, noise and cmrr also at 1.62 V. At -40 C bw fails at tt for any supply under 1.76 V (under 1.74 V with typical resistors) and at ff for any supply up to 1.70 V, and at 0 C it fails at tt under 1.68 V. At ss bw fails from -40 C up to 50 C with high resistors and up to 27 C with low resistors, and noise and cmrr fail at ss at -40 C, because the self-biased CSDA is starved there. The optimiser (`wood size`) starts from the seed of `wood seed` instead.

The operating-point figures below come from ngspice runs of the generated netlist `blocks/twin_tia/twin_tia_sky130.spice` with the explicit SKY130 model includes (`wood.kits.sky130.model_includes`) at tt, 1.8 V, 27 C, unless a corner is named.

## Sizing

| Group | Devices | n width | p width | n length | p length | Fingers |
|---|---|---|---|---|---|---|
| tia | mnl mpl, mnd mpd | 30.8 um | 83.2 um | 0.15 um | 0.15 um | 8 |
| csda_pair | mna mnb, mpa mpb | 51.9 um | 71.4 um | 0.15 um | 0.15 um | 6 |
| csda_tail | mnt, mpt | 25.8 um | 115.5 um | 0.6 um | 0.23 um | 6 |

| String | Pieces | Piece w | Piece l | R at tt, 27 C |
|---|---|---|---|---|
| Rf (rfl, rfd) | 2 | 2.85 um | 15.5 um | 3.82 kOhm |
| RL (rl) | 1 | 0.35 um | 10.0 um | 10.91 kOhm |

Two dummy Rf pieces stand at the ends of the Rf pair with both terminals on vss. Every finger width stays off the edges of the kit's model bins (1, 3, 5 and 7 um), and every length off the edges of its length bins (0.18, 0.25, 0.5 and 1 um).

## TIA

The inverter sits at its own trip point, because Rf carries no DC current. With a p to n width ratio of 2.7 the trip point is 0.858 V at tt (0.718 V at ss_rlow, 1.62 V, -40 C), close to mid supply.

The width was set by the weak corner, not by tt. At ss, 1.62 V, -40 C the sum Vthn + |Vthp| of the inverter devices is about 1.71 V, so both sit in weak inversion at the trip point, where gm = Id/(n Vt) and the TIA's pole is close to gm/(2 pi CinT). The n device carries 1.45 uA per um of width there, so 30.8 um gives 45 uA and gm = gmn + gmp = 1.84 mS. With Rf = 3.16 kOhm at that corner (low resistance, -40 C), gm Rf = 5.8, above the floor of 3 that keeps the TIA away from its transimpedance null (design review, finding 1). At tt the same devices give the following.

| Quantity | Value |
|---|---|
| Id per inverter | 1.06 mA |
| gm = gmn + gmp | 9.04 + 7.37 = 16.4 mS |
| ro = 1/(gdsn + gdsp) | 1/(0.53 + 0.93 mS) = 684 Ohm |
| A = gm ro | 11.2 |
| gm Rf | 63 |
| CinT = Cpd + Cgg | 0.286 + 0.103 = 0.39 pF |

The photodiode capacitance of 286 fF is the architecture's figure at 0.9 V reverse, and the trip point of 0.858 V raises it by about 1 %. The loaded bandwidth of the TIA is then

BW = (1 + A) / (2 pi CinT (Rf + ro)) = 12.2 / (2 pi x 0.39 pF x 4.50 kOhm) = 1.11 GHz,

and equation (1) of Hermans and Steyaert ("A High-Speed 850-nm Optical Receiver Front-End in 0.18-um CMOS", Section III), BW = A / (2 pi CinT Rf), gives 1.20 GHz. The Miller capacitance of the inverter's Cgd and the CSDA's input capacitance on the TIA output are left out, so the estimate is optimistic.

Rf is two pieces of 2.85 um width rather than narrow 0.35 um pieces, because the matching of the two Rf strings sets the CMRR under mismatch. A relative error d between the strings turns a common current I into a differential voltage I Rf d, so CMRR <= 1/d. The kit's mismatch coefficients give a body sigma of 2.06 %/sqrt(w l) and a head sigma of 6.3 %/sqrt(w). For a 2.85 um by 15.5 um piece this is 0.31 % for the body and 0.23 % for its share of the head (115 of 1908 Ohm), so the difference of two strings of two pieces has sigma 0.38 %. Three sigma (1.2 %) leaves 39 dB for the resistors alone. The pieces are 15.5 um long, because the wiring and contacts that join a string to the TIA add about 70 Ohm after extraction, and the string's extracted resistance must stay within 2 % of the schematic's (design review, finding 6).

## CSDA

The CSDA is a four-high stack whose two tail gates both sit on vb, so the tails share the supply between their gate-source voltages, Vgs(mnt) + Vsg(mpt) = VDD, whatever their size. The pair gates sit at the TIA trip point Vm, so the tail drains sit at ns = Vm - Vgs(mna) and ps = Vm + Vsg(mpa). Two conditions follow.

1. The tails conduct in strong inversion only while their thresholds add up to less than the supply, Vth(mnt) + |Vth(mpt)| < VDD.
2. Both tails stay in saturation only while the pairs' gate-source voltages add up to less than the tails' thresholds, Vgs(mna) + Vsg(mpa) < Vth(mnt) + |Vth(mpt)|. Where this fails, vb leaves one tail in triode.

At 1.62 V and -40 C the first condition cannot hold with nfet_01v8 and pfet_01v8. For 1 uA per square at tt, -40 C a pfet_01v8 needs a gate drive of 1.02 V at 0.15 um (narrow fingers) rising to 1.28 V at 4 um, and an nfet_01v8 needs 0.79 V at 0.15 um falling to 0.66 V at 4 um, so the tails' sum is at least about 1.7 V. The lengths trade current at the cold, low-supply points against the tails' output conductance at the warm, high-supply points. The pairs are at 0.15 um. The p tail is at 0.23 um, in the kit's 0.18 to 0.25 um bin, where its threshold is lower than at 0.3 um: the CSDA gets 11.7 uA at tt, 1.62 V, -40 C against 8.2 uA at 0.3 um. At 0.2 um its gds took the nominal cmrr at tt, 85 C to about 32 dB, which leaves cmrr_mismatch no room. The n tail is at 0.6 um, where its threshold is lower than at 0.4 um and its gds holds the cmrr at tt and ff at 85 C. RL is 10 um (10.9 kOhm): with 16 um the wiring on out and vb took the bandwidth under the row at tt, 1.8 V, -40 C with high resistors and at ss_rhigh, 85 C, and the tail current now gives the gain that zt, noise and cmrr at 1.62 V need. The wider TIA and pairs raise the bandwidth at the warm ss corners. The operating points of the stack give these margins.

| Point | Vth(mnt) + \|Vth(mpt)\| | VDD less the tails' sum | Vgs(mna) + Vsg(mpa) | Tails' sum less the pairs' | CSDA current |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.525 V | 0.275 V | 1.452 V | 0.072 V | 207 uA |
| tt, 1.62 V, -40 C | 1.709 V | -0.089 V | 1.376 V | 0.333 V | 11.7 uA |
| ss_rlow, 1.62 V, -40 C | 1.748 V | -0.128 V | 1.429 V | 0.319 V | 7.1 uA |
| ff_rlow, 1.98 V, 85 C | 1.325 V | 0.655 V | 1.394 V | -0.069 V | 706 uA |

At 1.62 V and -40 C both tails are in saturation but in weak inversion, and the CSDA runs on 11.7 uA at tt and 7.1 uA at ss, against 207 uA at tt, 1.8 V, 27 C. The gain and the common-mode rejection still hold at tt there, but the bandwidth falls to 204.7 MHz after extraction. At tt, 1.8 V, 27 C the n tail sits at the edge of saturation (Vds 0.178 V against Vdsat 0.178 V), and at ff, 1.98 V, 85 C it is in triode (Vds 0.289 V against Vdsat 0.350 V). At tt the operating point gives the following.

| Device | Id | Vds | Vdsat | gm | gm/gds |
|---|---|---|---|---|---|
| mpt (p tail) | 207 uA | 0.167 V | 0.128 V | 2.57 mS | 13.1 |
| mpa (p pair) | 103 uA | 0.819 V | 0.103 V | 1.47 mS | 7.7 |
| mna (n pair) | 103 uA | 0.633 V | 0.053 V | 1.87 mS | 16.3 |
| mnt (n tail) | 207 uA | 0.178 V | 0.178 V | 1.71 mS | 5.1 |

The common-mode gain of the Bazes stage is about (gds,pt + gds,nt)/(gm,pt + gm,nt) = (0.197 + 0.337)/(2.57 + 1.71) = 1/8.0.

RL joins vb and out. For a differential signal its midpoint is nearly still, so each side sees RL/2 in parallel with the pair's own gds. The out node conductance is 2/RL + gds,mpb + gds,mnb = 0.183 + 0.190 + 0.115 = 0.488 mS, so Rout = 2.05 kOhm and the CSDA gain is (gm,n + gm,p) Rout = 3.34 mS x 2.05 kOhm = 6.8. The transimpedance is then Rf x 6.8 = 26.1 kOhm (88.3 dBOhm), against 87.4 dBOhm simulated, and the CMRR is about 6.8 x 8.0 = 55 (34.8 dB), against 37.3 dB simulated.

## Checks at the corners

The schematic was run through the committed benches with `signoff sim signoff/twin_tia_sky130.toml ac cmrr noise loop eye --schematic -j 4` on the sizing of this page, which runs the rows at the low supply at 1.62 V, the rows at tt_rhigh and tt_rlow from 1.62 V to 1.98 V and the mismatch rows with 30 samples. You can repeat any row this way. The worst values per row are in the table. `doc/twin_tia_sky130_signoff.md` gives the same rows on the extracted cell.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| zt | >= 60 dBOhm | 64.8 dBOhm | ss_rlow, -40 C |
| bw | >= 400 MHz | 170.7 MHz (fails at 4 of 35 points, at ss at -40 C and 0 C) | ss_rhigh, -40 C |
| noise | <= 250 nA | 570.4 nA (fails at 2 of 35 points, both at ss, -40 C) | ss_rlow, -40 C |
| cmrr | >= 30 dB | 23.2 dB (fails at 2 of 35 points, both at ss, -40 C) | ss_rlow, -40 C |
| zt_tt_ff | >= 60 dBOhm | 83.6 dBOhm | tt, -40 C |
| bw_tt_ff | >= 400 MHz | 652.8 MHz | tt, -40 C |
| noise_tt_ff | <= 250 nA | 79.6 nA | ff_rlow, 85 C |
| cmrr_tt_ff | >= 30 dB | 33.0 dB | ff_rlow, 85 C |
| zt_low_supply | >= 60 dBOhm | 72.2 dBOhm | tt, 1.62 V, -40 C |
| bw_low_supply | >= 400 MHz | 251.4 MHz (fails at 3 of 15 points, all at -40 C) | tt, 1.62 V, -40 C |
| noise_low_supply | <= 250 nA | 165.6 nA | tt, 1.62 V, -40 C |
| cmrr_low_supply | >= 30 dB | 31.4 dB | tt, 1.62 V, -40 C |
| zt_tt_rcorners | >= 60 dBOhm | 69.5 dBOhm | tt_rlow, 1.62 V, -40 C |
| bw_tt_rcorners | >= 400 MHz | 242.4 MHz (fails at 2 of 30 points, both at 1.62 V, -40 C) | tt_rhigh, 1.62 V, -40 C |
| noise_tt_rcorners | <= 250 nA | 200.2 nA | tt_rlow, 1.62 V, -40 C |
| cmrr_tt_rcorners | >= 30 dB | 30.3 dB | tt_rlow, 1.62 V, -40 C |
| cmrr_mismatch | >= 30 dB | 31.8 dB | tt, 85 C, sample 25 of 30 |
| cmrr_mismatch_corners (project row) | >= 30 dB | 21.4 dB, 30 of 150 samples under the row | ss_rlow, -40 C, sample 14 |
| pm | >= 50 deg | 53.8 deg | ss_rlow, 27 C |
| idd (stretch) | <= 3 mA | 7.25 mA | ff_rlow, 85 C |
| eye (stretch) | >= 80 % | 19.7 % | ss_rlow, -40 C |

Every row holds at tt, tt_rhigh, tt_rlow and both ff corners over the five temperatures at the locked supplies (1.8 V at tt, 1.98 V at ff), and zt, noise and cmrr also hold there with the supply at 1.62 V. On the schematic the bandwidth at 1.62 V fails at -40 C only. After extraction it also fails at tt, 0 C, and at -40 C it fails at tt for any supply under 1.76 V (`doc/twin_tia_sky130_signoff.md`). At ss, 1.62 V bw fails at -40 C and 0 C on the schematic, and after extraction up to 50 C with high resistors and up to 27 C with low resistors. noise and cmrr fail at ss at -40 C, where the CSDA runs on 7 uA. The supply current stays under the 3 mA stretch row at tt (2.25 mA at 27 C) and exceeds it at ff, where the inverters' own current rises steeply with the supply less their thresholds.
