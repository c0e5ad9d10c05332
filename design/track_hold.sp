* Output track-and-hold

.subckt th_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=10.4 L=0.15 nf=4 ad=1.51 as=2.26 pd=11.56 ps=17.34 $ drives both sides' gates and dummies, about 0.2 pF
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=20.8 L=0.15 nf=4 ad=3.02 as=4.52 pd=21.96 ps=32.94 $ 2x for equal edges
.ends th_inv

.subckt th_inv_small a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=2 ad=0.38 as=0.75 pd=3.18 ps=6.36 $ fan-out 4 into th_inv, small load on the early phase
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 nf=2 ad=0.75 as=1.51 pd=5.78 ps=11.56 $ 2x for equal edges
.ends th_inv_small

.subckt th_gate in out ng pg vdd vss
XMN in ng out vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=20.64 ps=30.96 $ LVT, about 0.2 V overdrive at mid-rail at ss_cold 1.62 V
XMP in pg out vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=8 ad=4.64 as=5.8 pd=41.28 ps=51.6 $ LVT at its shortest length, covers the top of the swing
XDN out pg out vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ half-size dummy takes back the switch charge
XDP out ng out vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=2.32 as=3.48 pd=20.64 ps=30.96 $ half-size dummy takes back the switch charge
XCH out vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ 0.5 pF, kT/C of 91 uV beside the ADC's own 0.5 pF
.ends th_gate

* The gates are driven from the early phase p1eb and close before p1 falls.
* When p1 falls, the SC biquad's own gates on OTA 2's output kick it in
* proportion to the signal, and a gate still open at that moment holds part of the kick.
.subckt track_hold inp inn outp outn trkeb vdd vss
Xinvert trkeb ng vdd vss th_inv
Xdelay trkeb early vdd vss th_inv_small
Xbuffer early pg vdd vss th_inv
Xp inp outp ng pg vdd vss th_gate
Xn inn outn ng pg vdd vss th_gate
.ends track_hold
