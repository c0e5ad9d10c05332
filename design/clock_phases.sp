* Two-phase clock generator

* Logic cells, standard-Vt, minimum length
.subckt cp_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ unit pull-down
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ 2x for equal edges
.ends cp_inv

.subckt cp_inv_slow a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel, about 0.07 ns a stage
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel, matched to the pull-down
.ends cp_inv_slow

.subckt cp_inv_x4 a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=2 ad=0.38 as=0.75 pd=3.18 ps=6.36 $ fan-out 4 stage
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 nf=2 ad=0.75 as=1.51 pd=5.78 ps=11.56 $ 2x for equal edges
.ends cp_inv_x4

.subckt cp_inv_x16 a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=10.4 L=0.15 nf=4 ad=1.51 as=2.26 pd=11.56 ps=17.34 $ drives about 0.3 pF of switch gates
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=20.8 L=0.15 nf=4 ad=3.02 as=4.52 pd=21.96 ps=32.94 $ 2x for equal edges
.ends cp_inv_x16

.subckt cp_nand2 a b y vdd vss
XMNA y a mid vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ series pair, 2x
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ series pair, 2x
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ unit pull-up
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ unit pull-up
.ends cp_nand2

.subckt cp_nor2 a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ unit pull-down
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ unit pull-down
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ series pair, 4x
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ series pair, 4x
.ends cp_nor2

* One phase: early complement, delay, late output and its complement
.subckt cp_phase start peb p pb vdd vss
* Delay both outputs, which sets the non-overlap. One slow stage leaves
* 0.31 ns at ff_hot, the least allowed, and gives the rest to the window.
Xg1 start g1 vdd vss cp_inv
Xg2 g1 g2 vdd vss cp_inv_slow
Xd1 g2 d1 vdd vss cp_inv
Xe1 d1 e1 vdd vss cp_inv_x4
Xe2 e1 peb vdd vss cp_inv_x16

* The late phase opens 0.2 ns after the early one, for bottom-plate sampling,
* but closes one gate after it, so the settling window loses little at its start
Xs1 d1 s1 vdd vss cp_inv_slow
Xs2 s1 s2 vdd vss cp_inv_slow
Xs3 d1 s2 s3 vdd vss cp_nand2
Xs4 s3 s4 vdd vss cp_inv_x4
Xl1 s4 p vdd vss cp_inv_x16
Xb1 s3 b1 vdd vss cp_inv_x4
Xb2 b1 b2 vdd vss cp_inv_x4
Xb3 b2 pb vdd vss cp_inv_x16
.ends cp_phase

.subckt clock_phases clk rst p1 p2 p1b p2b p1eb p2eb vdd vss
* Hold phase 1 while rst is high, so every capacitor has a DC path
Xor clk rst clkb vdd vss cp_nor2
Xck clkb ck vdd vss cp_inv

* Cross-coupled NORs; each waits for the other's late phase to fall
Xn1 clkb p2 start1 vdd vss cp_nor2
Xn2 ck p1 start2 vdd vss cp_nor2
Xph1 start1 p1eb p1 p1b vdd vss cp_phase
Xph2 start2 p2eb p2 p2b vdd vss cp_phase
.ends clock_phases
