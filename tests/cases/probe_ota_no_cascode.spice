* ota_folded_cascode, cut down for the probe test
.subckt ota_folded_cascode inp inn outp outn cmfbp cmfbn ibias vdd vss
X2 outn gatenn foldnn vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
X3 foldpp gatepp outp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=14.5 as=11.6 pd=102.9 ps=82.32
X4 gatenp xbnp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
X5 gatepp vbpcas xbpp_fold1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X6 foldnp gatepp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X7 ibias nbias vss sky130_fd_pr__res_high_po w=0.69 l=58
Cw1 gatenp vss 5.06e-15
Cw2 foldpp gatepp 3.46e-15
Cw3 gatenn outn 1e-15
.ends
