* DC-offset canceller

.subckt offset_canceller sensep sensen injp injn preamble en rst ibias vcm vdd vss

* vcm is not used inside, because the integrator common mode is referred to the sense inputs.
* A current drawn from injp raises sensep through R3, so injp goes to the virtual ground fed from sensep.

* invert the mode, enable and reset inputs
XIP1 preamble_b preamble vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives only switch gates
XIP2 preamble_b preamble vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives only switch gates
XIE1 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives only switch gates
XIE2 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives only switch gates
XIR1 rst_b rst vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives only switch gates
XIR2 rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives only switch gates

* take the 10 uA input in two 5 uA units
XMB1A ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS mirror unit, 0.13 V overdrive at 5 uA
XMB1B ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS mirror unit

* reference for the current sources that cancel the pair's standing current
XMB2 pcancel ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS mirror unit, 5 uA
XMPB1 pcancel pcancel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS mirror unit, same width as the cancel units

* reference for the integrator's 0.6 uA sources and sinks
* pref and nref carry only their own diodes, which settle in 0.2 to 0.3 us. Buffers copy them onto pload and nsink,
* whose 7 and 3 pF a 0.6 uA diode would take over 10 us to charge at power-up.
XMB3 pref ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.6 uA for the integrator sources
XMPB2 pref pref pload_1 vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ diode stack equal to XM3
XMPB3 pload_1 pref pload_2 vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ diode stack
XMPB4 pload_2 pref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ diode stack
XMPB5 nref pload pcopy_1 vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy of XM3 feeding the sink diode
XMPB6 pcopy_1 pload pcopy_2 vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy stack
XMPB7 pcopy_2 pload vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy stack
XMNB1 nref nref nsink_1 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode stack equal to XM5
XMNB2 nsink_1 nref nsink_2 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode stack
XMNB3 nsink_2 nref nsink_3 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode stack
XMNB4 nsink_3 nref nsink_4 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode stack
XMNB5 nsink_4 nref vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode stack

* bias the LVT sources of the buffer, the replica and the lift
XMSD1 sbias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA
XMSD2 sbias sbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ LVT, so the sources work from about 0.8 V of supply

* follow pref onto the source gates
XMPT1 ptail sbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 units, 20 uA
XMPT2 ptail sbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail unit
XMPT3 ptail sbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail unit
XMPT4 ptail sbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail unit
XMPA pmir pref ptail vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ LVT in weak inversion, pload is 0.26 V at ss_cold
XMPB pload pload ptail vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ matches XMPA
XMPM1 pmir pmir vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ long, so the Vds difference gives under 6 mV of offset
XMPM2 pload pmir vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches XMPM1

* follow nref onto the sink gates
XMNT1 ntail ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 units, 20 uA
XMNT2 ntail ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMNT3 ntail ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMNT4 ntail ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMNA nmir nref ntail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ small, its gate loads nref
XMNB nsink nsink ntail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ matches XMNA
XMNM1 nmir nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ LVT, long, nsink is 0.55 V below vdd at ss_cold
XMNM2 nsink nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches XMNM1

* preset pref from a short replica of its diode while rst is high
XMRP1 prep_s ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 units, 20 uA
XMRP2 prep_s ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink unit
XMRP3 prep_s ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink unit
XMRP4 prep_s ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink unit
XMRP0 prep rst prep_s vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ no current with rst low
XRP1 prep prep prep_1 vdd sky130_fd_pr__pfet_01v8 W=32 L=1.6 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ current per square of XMPB2 to XMPB4, presets pref within 6 mV over the corners
XRP2 prep_1 prep prep_2 vdd sky130_fd_pr__pfet_01v8 W=32 L=1.6 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRP3 prep_2 prep vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1.6 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSRP prep rst pref vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pref sits below 0.72 V

* preset nref from a short replica of its diode while rst is high
XMRN1 nrep_s sbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 units, 20 uA
XMRN2 nrep_s sbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ source unit
XMRN3 nrep_s sbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ source unit
XMRN4 nrep_s sbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ source unit
XMRN0 nrep rst_b nrep_s vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ no current with rst low
XRN1 nrep nrep nrep_1 vss sky130_fd_pr__nfet_01v8 W=8 L=2.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ current per square of XMNB1 to XMNB5; with XMWN2 pulling up, nref is preset 3 to 78 mV high
XRN2 nrep_1 nrep nrep_2 vss sky130_fd_pr__nfet_01v8 W=8 L=2.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN3 nrep_2 nrep nrep_3 vss sky130_fd_pr__nfet_01v8 W=8 L=2.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN4 nrep_3 nrep nrep_4 vss sky130_fd_pr__nfet_01v8 W=8 L=2.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN5 nrep_4 nrep vss vss sky130_fd_pr__nfet_01v8 W=8 L=2.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRN nrep rst_b nref vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS, since nref sits near 1.07 V

* turn the NMOS stacks on while the supply ramps
XMWN1 nsink rst_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, the buffer and the replica override it; the 100 um stacks settle slowly from off
XMWN2 nref rst_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference for the level-shift follower
XMB4 pfollow ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.3 uA
XMPB8 pfollow pfollow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ equal to XMSB

* convert the biquad output to current
XR1 sensep cgp vss sky130_fd_pr__res_high_po W=0.35 L=750  $ 750 kohm, 262 um2; 0.6 uA bias carries the 0.25 V peak swing
XR2 sensen cgn vss sky130_fd_pr__res_high_po W=0.35 L=750  $ matches XR1
XCF1 sensep cgp sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ 34 fF, zero near 6 MHz offsets the common-gate source pole
XCF2 sensen cgn sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ matches XCF1

* sink the common-gate bias current
XM5A cgp nsink sinkp_1 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ five in series, 200 um2 at 0.4 V overdrive for the 3 mV offset budget
XM5B sinkp_1 nsink sinkp_2 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series element
XM5C sinkp_2 nsink sinkp_3 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series element
XM5D sinkp_3 nsink sinkp_4 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series element
XM5E sinkp_4 nsink vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series element
XM6A cgn nsink sinkn_1 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XM5A
XM6B sinkn_1 nsink sinkn_2 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series element
XM6C sinkn_2 nsink sinkn_3 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series element
XM6D sinkn_3 nsink sinkn_4 vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series element
XM6E sinkn_4 nsink vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series element

* pass the sense current into the integrating nodes
XM1 intp cggate cgp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ weak inversion at 0.6 uA, 40 um2 for 1.2 mV offset sigma
XM2 intn cggate cgn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ matches XM1

* source 0.6 uA into each integrating node
XM3A intp pload loadp_1 vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ three in series, 288 um2 for the 3 mV offset budget
XM3B loadp_1 pload loadp_2 vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series element
XM3C loadp_2 pload vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series element
XM4A intn pload loadn_1 vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches XM3A
XM4B loadn_1 pload loadn_2 vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series element
XM4C loadn_2 pload vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series element

* integrate on MIM in preamble mode
XCP1 intp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3  $ 20 fF plus about 280 fF of device load, 0.5 MHz corner at ff with high resistors and capacitors
XCP2 intn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3  $ matches XCP1

* convert the integrator voltage to the correction current
XM7 outn intp degp vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 25 uA, 2/gm of 3.9 kohm beside 11 kohm of degeneration
XM8 outp intn degn vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ matches XM7
XRD1 degp pairmid vss sky130_fd_pr__res_high_po W=1.41 L=23  $ 5.6 kohm, 1.1 V/V from integrator to biquad output
XRD2 pairmid degn vss sky130_fd_pr__res_high_po W=1.41 L=23  $ matches XRD1
XMT1A degp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ five units, 25 uA for 0.47 V of correction range
XMT1B degp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMT1C degp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMT1D degp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMT1E degp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMT2A degn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMT1A
XMT2B degn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMT2C degn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMT2D degn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMT2E degn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit

* return the pair's standing current so no common-mode current reaches the virtual grounds
XMC1A outp pcancel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ five units, 25 uA, 0.34 V overdrive to keep their noise low
XMC1B outp pcancel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cancel unit
XMC1C outp pcancel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cancel unit
XMC1D outp pcancel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cancel unit
XMC1E outp pcancel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cancel unit
XMC2A outn pcancel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XMC1A
XMC2B outn pcancel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cancel unit
XMC2C outn pcancel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cancel unit
XMC2D outn pcancel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cancel unit
XMC2E outn pcancel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cancel unit

* hold the integrator common mode by shifting pairmid up to the common-gate gates
XMSF vss pairmid cggate cggate sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ own well, sets the integrator 0.25 V above the common-gate sources
XMSB cggate pfollow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ 2.3 uA, saturated within 0.2 V of vdd

* connect the correction current while en is high
XSE1 outp en_b injp vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ passes the full 50 uA swing near mid-supply at ss_cold
XSE2 outn en_b injn vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ matches XSE1
XSD1 outp en vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the pair drain at vdd while off
XSD2 outn en vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XSD1

* short the integrating nodes while rst is high
XSR1 intp rst_b intn vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the nodes sit 0.25 V above mid-supply, where an NMOS alone is weak
XSR2 intp rst intn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS half of the reset gate

* lift the integrator to its common mode while rst and preamble are high
* A reset in normal mode leaves the lift off, so the integrator's operating point there is its own.
XNL1 lift_b rst lift_n vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives only switch gates
XNL2 lift_n preamble vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives only switch gates
XNL3 lift_b rst vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives only switch gates
XNL4 lift_b preamble vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives only switch gates
XNL5 lift lift_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives only switch gates
XNL6 lift lift_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives only switch gates
XMLP1 liftp sbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 0.6 uA, doubles the integrator's charging current
XMLP2 intp lift_b liftp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so it leaks little into intp
XMLN1 liftn sbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XMLP1
XMLN2 intn lift_b liftn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XMLP2
XSC1 sensep lift cgp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ returns the lift current past R1
XSC2 sensen lift cgn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XSC1

* track the integrator on the normal-mode capacitors during preamble
XMH1 holdmirp intp holdtailp vss sky130_fd_pr__nfet_01v8 W=44 L=2 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74  $ 88 um2 pair, 0.9 mV hold offset sigma at the biquad output
XMH2 holdp holdp holdtailp vss sky130_fd_pr__nfet_01v8 W=44 L=2 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74  $ matches XMH1
XMH3 holdmirp holdmirp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=18 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74  $ long LVT load, its offset falls as 1/L
XMH4 holdp holdmirp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=18 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74  $ matches XMH3
XMH5A holdtailp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ three units, 15 uA sets the hold bandwidth near 1.5 MHz
XMH5B holdtailp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMH5C holdtailp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMH6 holdmirn intn holdtailn vss sky130_fd_pr__nfet_01v8 W=44 L=2 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74  $ matches XMH1
XMH7 holdn holdn holdtailn vss sky130_fd_pr__nfet_01v8 W=44 L=2 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74  $ matches XMH1
XMH8 holdmirn holdmirn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=18 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74  $ matches XMH3
XMH9 holdn holdmirn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=18 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74  $ matches XMH3
XMH10A holdtailn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMH5A
XMH10B holdtailn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMH10C holdtailn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit

* speed the hold buffers up while rst and preamble are high, so the normal-mode capacitors are charged by the end of the first preamble
XMHBP0 holdtailp lift hboostp vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ adds 25 uA to the 15 uA tail
XMHBP1 hboostp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHBP2 hboostp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHBP3 hboostp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHBP4 hboostp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHBP5 hboostp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHBN0 holdtailn lift hboostn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHBN1 hboostn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHBN2 hboostn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHBN3 hboostn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHBN4 hboostn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHBN5 hboostn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch the normal-mode capacitors between the hold buffers and the integrating nodes
XSA1 intp preamble normp vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1.5 kohm, 28 ns with 19 pF
XSA2 intn preamble normn vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ matches XSA1
XSB1 holdp preamble_b normp vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1.5 kohm, small beside the hold buffer output
XSB2 holdn preamble_b normn vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ matches XSB1

* integrate on MOS capacitance in normal mode
XCN1 vss normp vss vss sky130_fd_pr__nfet_01v8_lvt W=250 L=10 nf=25 ad=37.7 as=37.7 pd=267.5 ps=267.5  $ 19 pF inverted above 0.9 V, 11 kHz corner
XCN2 vss normn vss vss sky130_fd_pr__nfet_01v8_lvt W=250 L=10 nf=25 ad=37.7 as=37.7 pd=267.5 ps=267.5  $ matches XCN1

.ends offset_canceller
