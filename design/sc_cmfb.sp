* Switched-capacitor CMFB

.subckt sc_cmfb outp outn cmfbp cmfbn vcm p1 p2 p1b p2b vdd vss

* sensing capacitors
XCCP outp cmfbp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=2 $ 100 fF against 180 fF of sink gates on cmfbp
XCCN outn cmfbp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=2 $ 100 fF against 180 fF of sink gates on cmfbp

* refresh capacitors
XCSP refreshp1 refreshp2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF, a third of the error each period
XCSN refreshn1 refreshn2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF, a third of the error each period

* Charge to vcm and cmfbn on p1. Both nodes sit near 0.8 V, where nfet_01v8
* hardly conducts at ss_cold, so these single switches are LVT.
XM1P refreshp1 p1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, 53 fF in under 1 ns
XM2P refreshp2 p1 cmfbn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, 53 fF in under 1 ns
XM1N refreshn1 p1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, 53 fF in under 1 ns
XM2N refreshn2 p1 cmfbn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, 53 fF in under 1 ns

* share with the outputs and cmfbp on p2
XM3P refreshp1 p2 outp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT gate, output swings 0.56 to 1.06 V
XM4P refreshp1 p2b outp vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT gate, output swings 0.56 to 1.06 V
XM5P refreshp2 p2 cmfbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, cmfbp sits near 0.8 V
XM3N refreshn1 p2 outn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT gate, output swings 0.56 to 1.06 V
XM4N refreshn1 p2b outn vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT gate, output swings 0.56 to 1.06 V
XM5N refreshn2 p2 cmfbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, cmfbp sits near 0.8 V
.ends sc_cmfb
