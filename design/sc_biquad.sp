* Switched-capacitor biquad

* Signal switch, LVT transmission gate
.subckt sc_tg a b g gb vdd vss
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74 $ LVT, about 0.2 V overdrive at mid-rail at ss_cold 1.62 V, 330 ohm with XMP
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=46.16 ps=57.9 $ LVT at its shortest length, covers the top of the swing
.ends sc_tg

* Switch on vcmi or on a virtual ground, which sit at 0.68 vdd
.subckt sc_swp a b gb vdd
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=8 ad=4.64 as=5.8 pd=41.28 ps=51.6 $ LVT, body effect leaves 0.4 V of overdrive at vcmi at ss_cold 1.62 V, 330 ohm for 0.1% settling
.ends sc_swp

* Reset switch from an OTA output to its CMFB control node
.subckt sc_swn a b g vss
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ LVT, 2 kohm near 0.8 V at ss_cold is plenty for a 100 ns reset
.ends sc_swn

* Switches of a charge-transfer capacitor pair: signal on phase ph, reset on phase other
* The reset shorts the two left plates instead of tying them to vcm, so the network draws no current from vcm
.subckt sc_switches_b sigp sign leftp leftn rightp rightn vgp vgn ph phb pheb other otherb vcmi vdd vss
Xs1p sigp leftp ph phb vdd vss sc_tg
Xs1n sign leftn ph phb vdd vss sc_tg
Xs2p rightp vgp pheb vdd sc_swp
Xs2n rightn vgn pheb vdd sc_swp
Xs3 leftp leftn other otherb vdd vss sc_tg
Xs4p rightp vcmi otherb vdd sc_swp
Xs4n rightn vcmi otherb vdd sc_swp
.ends sc_switches_b

* Switches of a capacitor pair that samples on phase 1 and dumps on phase 2
.subckt sc_switches_a sigp sign leftp leftn rightp rightn vgp vgn p1 p1b p1eb p2 p2b vcmi vdd vss
Xs1p sigp leftp p1 p1b vdd vss sc_tg
Xs1n sign leftn p1 p1b vdd vss sc_tg
Xs2p rightp vcmi p1eb vdd sc_swp
Xs2n rightn vcmi p1eb vdd sc_swp
Xs3 leftp leftn p2 p2b vdd vss sc_tg
Xs4p rightp vgp p2b vdd sc_swp
Xs4n rightn vgn p2b vdd sc_swp
.ends sc_switches_a

.subckt sc_biquad inp inn outp outn p1 p2 p1b p2b p1eb p2eb rst vcm vcmi ibias_1 ibias_2 vdd vss
* OTA 1; g1a is the virtual ground of v1p
Xota1 g1b g1a v1p v1n cmfb1 cmref1 ibias_1 vdd vss ota_folded_cascode
Xcmfb1 v1p v1n cmfb1 cmref1 vcm p1 p2 p1b p2b vdd vss sc_cmfb
XCAp g1a v1p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=32 $ 1.6 pF, 32 units of 50 fF; C1, C4 and C2 set the zero pair near 11 MHz against it
XCAn g1b v1n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=32 $ 1.6 pF
XCcomp1p v1p vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=16 $ 0.8 pF, the rest of the p2 load that the dummy pair does not give
XCcomp1n v1n vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=16 $ 0.8 pF

* Dummy pair on OTA 1's virtual grounds, closed on p2 and floating on p1. It is
* never reset, because a reset would add a kT/C sample every period.
XCDp dp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=5 $ 0.25 pF, about an equal OTA 1 crossover in both phases
XCDn dn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=5 $ 0.25 pF
Xsdp dp g1a p2b vdd sc_swp
Xsdn dn g1b p2b vdd sc_swp

* OTA 2; g2a is the virtual ground of outp
Xota2 g2b g2a outp outn cmfb2 cmref2 ibias_2 vdd vss ota_folded_cascode
Xcmfb2 outp outn cmfb2 cmref2 vcm p1 p2 p1b p2b vdd vss sc_cmfb
XCBp g2a outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=30 $ 1.5 pF, the scale of C5, C6 and C2
XCBn g2b outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=30 $ 1.5 pF
XCcomp2p outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10 $ 0.5 pF, margin on p2 where the output is light
XCcomp2n outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10 $ 0.5 pF

* Input into OTA 1 on phase 1, C1/CA = 9/32
XS1 inp inn c1lp c1ln c1rp c1rn g1a g1b p1 p1b p1eb p2 p2b vcmi vdd vss sc_switches_b
XC1p c1rp c1lp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=9 $ 0.45 pF
XC1n c1rn c1ln sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=9 $ 0.45 pF

* Output back into OTA 1 on phase 1, crossed, C4/CA = 9/32
XS4 outn outp c4lp c4ln c4rp c4rn g1a g1b p1 p1b p1eb p2 p2b vcmi vdd vss sc_switches_b
XC4p c4rp c4lp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=9 $ 0.45 pF
XC4n c4rn c4ln sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=9 $ 0.45 pF

* OTA 1 into OTA 2 on phase 2, C5/CB = 1/3
XS5 v1p v1n c5lp c5ln c5rp c5rn g2a g2b p2 p2b p2eb p1 p1b vcmi vdd vss sc_switches_b
XC5p c5rp c5lp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10 $ 0.5 pF
XC5n c5rn c5ln sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10 $ 0.5 pF

* Damping of OTA 2, crossed, C6/CB = 0.3 sets the pole radius
XS6 outn outp c6lp c6ln c6rp c6rn g2a g2b p1 p1b p1eb p2 p2b vcmi vdd vss sc_switches_a
XC6p c6rp c6lp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=9 $ 0.45 pF
XC6n c6rn c6ln sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=9 $ 0.45 pF

* Input straight into OTA 2, crossed, C2/CB = 2/15 places the zero pair near 11 MHz
XC2p g2a inn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=4 $ 0.2 pF
XC2n g2b inp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=4 $ 0.2 pF

* Reset the integrators. The virtual grounds go to vcmi, and each OTA's
* outputs go to its own CMFB control node, which makes the steered sinks
* diode-connected and sets the output common mode without loading vcm. The
* clock holds p1 during reset, so the SC CMFB cannot do it.
XMrstn rstb rst vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter for the PMOS resets
XMrstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for equal edges
Xr1 g1a vcmi rstb vdd sc_swp
Xr2 g1b vcmi rstb vdd sc_swp
Xr3 v1p cmfb1 rst vss sc_swn
Xr4 v1n cmfb1 rst vss sc_swn
Xr5 g2a vcmi rstb vdd sc_swp
Xr6 g2b vcmi rstb vdd sc_swp
Xr7 outp cmfb2 rst vss sc_swn
Xr8 outn cmfb2 rst vss sc_swn

.ends sc_biquad
