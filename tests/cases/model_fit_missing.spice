* Small SC biquad netlist with known capacitor units, for the model bench's capacitor reading
.subckt ota_folded_cascode inp inn outp outn cmfbp cmfbn ibias vdd vss
Cw0 inp vss 10f
Cw1 inp inn 2e-15
.ends ota_folded_cascode

.subckt sc_biquad inp inn outp outn p1 p2 p1b p2b p1eb p2eb rst vcm vcmi ibias_1 ibias_2 vdd vss
X1 g1a v1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=32
X2 g1b v1n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=32
X3 outp g2a sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=30
X4 g2b outn sky130_fd_pr__cap_mim_m3_1
+ l=4.85 w=4.85 m=30
X5 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=5
X6 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X7 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X8 c1lp c1rp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X9 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X10 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=10
X11 g2a inn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=4
X12 g2b inp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=4
X13 c4rp c4lp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=9
X15 c5rp c5lp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=10
X16 c5rn c5ln sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=10
X17 c6rp c6lp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=9
X18 c6rn c6ln sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=9
X19 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X20 v1p cmfb1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=2
X21 g1a g1b xota1_xcore_tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=10
Cw0 c1lp c1rp 20f
Cw1 g1a vss 100f
Cw2 g1a g1b 5f
Cw3 g1b vss 110e-15
Cw4 c1rp g1a 10f
Cw5 g2a vss 50f
Cw6 g2b vss 50f
Cw7 g2a outp 0.03p
Cw8 inp vss 40f
Cw9 inp g2b 8f
.ends sc_biquad
