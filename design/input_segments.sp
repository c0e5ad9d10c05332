* Segmented input resistor with the gain select

* geometry: 12 kohm less the switch's 23 ohm at mid-rail at tt, so eight
* segments in parallel give the 1.5 kohm of the unsegmented resistor
.param seg_r=11.977k
.param seg_len={(seg_r-278)/230.3}

* One segment, steered to the virtual ground or to the differential short at
* its virtual-ground end, where the swing is smallest
* Each switch body sits on the node it switches to. With the body on vss the
* source-bulk bias of 0.81 V left 107 ohm at mid-rail and 328 ohm at the
* highest virtual-ground level at ss_cold, over 1% of the segment. The drain,
* four inner strips, faces end because the body shorts the other side.
.subckt input_segment in vg short sel selb vss
XR in end vss sky130_fd_pr__res_high_po W=1.41 L={seg_len}  $ 12 kohm, 72 um2 for step matching
XMA end sel vg vg sky130_fd_pr__nfet_01v8_lvt W=96 L=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9  $ LVT in a deep n-well with its body on vg, 44 ohm at mid-rail at ss_cold 1.62 V and 90 ohm 70 mV above it, under 1% of the segment
XMB end selb short short sky130_fd_pr__nfet_01v8_lvt W=96 L=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9  $ equal to XMA, so the pole's load does not change with the code
.ends input_segment

* Gate driver for up to 16 switch gates (75 to 125 fF each, off and on) of a
* four-segment group
.subckt select_inverter in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ edges of 1.2 to 2.4 ns into 2 pF at ss_cold, short beside the preamble that follows a gain change
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ twice XMN for equal edges
.ends select_inverter

.subckt select_nand2 a b out vdd vss
XMN1 out a mid vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives one inverter
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal to XMN1
XMP1 out a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives one inverter
XMP2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal to XMP1
.ends select_nand2

.subckt select_nor2 a b out vdd vss
XMN1 out a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one inverter
XMN2 out b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal to XMN1
XMP1 mid a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two in series, four times XMN1
XMP2 out b mid vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to XMP1
.ends select_nor2

* Eight segments a side and seven dummies. gain[1:0] = 0, 1, 2, 3 gives 12, 6,
* 0 and -6 dB, with 8, 4, 2 or 1 segments on the virtual ground.
.subckt input_segments inp inn outp outn gain1 gain0 vdd vss

* isolated p-wells of the switches: 15 XMA a virtual ground, 30 XMB on the
* short, each about 65 um2 of well with its tap
* The well junctions are estimated capacitors (the kit's 0.38 fF/um2 and
* 0.37 fF/um at 0.8 V reverse bias), because the kit's pw2dn diode sourced
* current in ngspice and took a floating well to 1.66 V.
CWELLP outp vdd 0.32p
CWELLN outn vdd 0.32p
CWELLS short vdd 0.6p

* decode the code into three groups
Xnand gain1 gain0 one_off vdd vss select_nand2
Xone_b one_off sel1b vdd vss select_inverter
Xone sel1b sel1 vdd vss select_inverter
Xtwo_in gain1 two_n vdd vss select_inverter
Xtwo_b two_n sel2b vdd vss select_inverter
Xtwo sel2b sel2 vdd vss select_inverter
Xnor gain1 gain0 four_on vdd vss select_nor2
Xfour_b four_on sel4b vdd vss select_inverter
Xfour sel4b sel4 vdd vss select_inverter

* positive side: a fixed segment, then groups of one, two and four
XP0 inp outp short vdd vss vss input_segment
XP1 inp outp short sel1 sel1b vss input_segment
XP2A inp outp short sel2 sel2b vss input_segment
XP2B inp outp short sel2 sel2b vss input_segment
XP4A inp outp short sel4 sel4b vss input_segment
XP4B inp outp short sel4 sel4b vss input_segment
XP4C inp outp short sel4 sel4b vss input_segment
XP4D inp outp short sel4 sel4b vss input_segment

* positive dummies, on the virtual ground while their group is off it
* At code 0 every switch to the short is open. Its well then holds it near the
* segments' level by junction leakage (0.90 V at tt). Do not tie it to vcm: a
* keeper there passed the supply ramp into vcm, 12 mV off vdd/2 at ss_cold.
XDP1 short outp short sel1b sel1 vss input_segment
XDP2A short outp short sel2b sel2 vss input_segment
XDP2B short outp short sel2b sel2 vss input_segment
XDP4A short outp short sel4b sel4 vss input_segment
XDP4B short outp short sel4b sel4 vss input_segment
XDP4C short outp short sel4b sel4 vss input_segment
XDP4D short outp short sel4b sel4 vss input_segment

* negative side
XN0 inn outn short vdd vss vss input_segment
XN1 inn outn short sel1 sel1b vss input_segment
XN2A inn outn short sel2 sel2b vss input_segment
XN2B inn outn short sel2 sel2b vss input_segment
XN4A inn outn short sel4 sel4b vss input_segment
XN4B inn outn short sel4 sel4b vss input_segment
XN4C inn outn short sel4 sel4b vss input_segment
XN4D inn outn short sel4 sel4b vss input_segment

* negative dummies
XDN1 short outn short sel1b sel1 vss input_segment
XDN2A short outn short sel2b sel2 vss input_segment
XDN2B short outn short sel2b sel2 vss input_segment
XDN4A short outn short sel4b sel4 vss input_segment
XDN4B short outn short sel4b sel4 vss input_segment
XDN4C short outn short sel4b sel4 vss input_segment
XDN4D short outn short sel4b sel4 vss input_segment

.ends input_segments
