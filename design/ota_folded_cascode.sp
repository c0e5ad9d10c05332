* Gain-boosted folded-cascode OTA

.subckt ota_booster_n sense ref out pbias nbias vbncas vdd vss

* input pair
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 40 uA, about 500 MHz loop crossover on the schematic
XM1 fold1 sense tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ LVT, senses a node 0.27 V above vss
XM2 fold2 ref tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ LVT, senses a node 0.27 V above vss

* fold into NMOS cascodes
XMS1 fold1 nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA, 20 uA left in the cascode for a folding pole clear of the crossover
XMS2 fold2 nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA, 20 uA left in the cascode
XMC1 out vbncas fold1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, folding pole above 1 GHz
XMC2 mirror vbncas fold2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, folding pole above 1 GHz

* mirror load
XML1 out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ LVT keeps XMC2 saturated at ss_cold
XML2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ LVT keeps XMC2 saturated at ss_cold
.ends ota_booster_n

.subckt ota_booster_p sense ref out pbias nbias vbpcas vdd vss

* input pair
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 30 uA, drives the 130 fF LVT cascode gate
XM1 fold1 sense tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ LVT, gm/Id 22 at 15 uA
XM2 fold2 ref tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ LVT, gm/Id 22 at 15 uA

* fold into PMOS cascodes
XMS1 fold1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 60 uA, 45 uA left in the cascode
XMS2 fold2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 60 uA, 45 uA left in the cascode
XMC1 out vbpcas fold1 vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 45 uA in the cascode, widened to keep its Vdsat
XMC2 mirror vbpcas fold2 vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 45 uA in the cascode, widened to keep its Vdsat

* mirror load
XML1 out mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5 keeps the mirror's mismatch out of the PMOS folding nodes
XML2 mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5 keeps the mirror's mismatch out of the PMOS folding nodes
.ends ota_booster_p

.subckt ota_folded_cascode_core inp inn outp outn cmfbp cmfbn ibias gatenp gatenn gatepp gatepn foldnp foldnn foldpp foldpn refn refp nbias pbias vbpcas vdd vss

* input pair and tail
XMTAIL tail nbias vss vss sky130_fd_pr__nfet_01v8 W=132 L=0.5 nf=66 ad=19.14 as=19.72 pd=151.14 ps=155.72 $ 66 units, 0.66 mA, slews 0.14 V/ns into 2.3 pF
XMINP foldpn inp tail vss sky130_fd_pr__nfet_01v8 W=100 L=0.18 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 18 um2, 1.1 mV offset sigma, 6 mS
XMINN foldpp inn tail vss sky130_fd_pr__nfet_01v8 W=100 L=0.18 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 18 um2, 1.1 mV offset sigma, 6 mS

* folding sources and PMOS cascodes
XMFP foldpp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=280 L=0.5 nf=70 ad=40.6 as=41.76 pd=300.3 ps=308.88 $ 70 units, 0.7 mA, above the tail so the fold never starves
XMFN foldpn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=280 L=0.5 nf=70 ad=40.6 as=41.76 pd=300.3 ps=308.88 $ 70 units, 0.7 mA, above the tail so the fold never starves
XMCPP outp gatepp foldpp vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ LVT, Vdsat 0.18 V at ss_cold
XMCPN outn gatepn foldpn vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ LVT, Vdsat 0.18 V at ss_cold

* NMOS cascodes and sinks
XMCNP outp gatenp foldnp vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ short, source pole near 8 GHz
XMCNN outn gatenn foldnn vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ short, source pole near 8 GHz
XMSP foldnp nbias vss vss sky130_fd_pr__nfet_01v8 W=38 L=0.5 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ 19 units, fixed half of 0.37 mA
XMSN foldnn nbias vss vss sky130_fd_pr__nfet_01v8 W=38 L=0.5 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ 19 units, fixed half of 0.37 mA
XMCMP foldnp cmfbp vss vss sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ 18 units, steered half, 90 fF gate
XMCMN foldnn cmfbp vss vss sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ 18 units, steered half, 90 fF gate

* Bias the NMOS mirrors. The ibias pin sits 0.27 V above nbias and doubles
* as the cascode bias, so the unit drain matches the 0.27 V folding nodes.
XR1 ibias nbias vss sky130_fd_pr__res_high_po W=0.69 L=58 $ 27 kohm at 10 uA
XMB1C nbias ibias nbias1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XMB1 nbias1 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 10 uA

* bias the PMOS mirrors
XMB2 pbias2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 10 uA
XMB2C pbias vbpcas pbias2 pbias2 sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, body to source for headroom
XR2 pbias vbpcas vss sky130_fd_pr__res_high_po W=0.69 L=45.5 $ 21.3 kohm, leaves XMB3 55 mV over its Vdsat at ss_cold
XMB3 vbpcas nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 10 uA

* set the folding-node references
XMB4 refn4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 10 uA
XMB4C refn vbpcas refn4 refn4 sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
XR3 refn vss vss sky130_fd_pr__res_high_po W=0.69 L=58 $ 27 kohm, NMOS folding nodes at 0.27 V
XR4 vdd refp vss sky130_fd_pr__res_high_po W=0.69 L=51.6 $ 24 kohm, PMOS folding nodes 0.24 V below vdd, 0.28 V at ss_cold
XMB5C refp ibias refp5 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XMB5 refp5 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 10 uA

* Copy nbias for the CMFB. A separate branch keeps the refresh kicks off the mirrors.
XMB6 cmfbn6 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 10 uA
XMB6C cmfbn vbpcas cmfbn6 cmfbn6 sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
XMB7C cmfbn ibias cmfbn7 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XMB7 cmfbn7 cmfbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, matches the steered sinks
.ends ota_folded_cascode_core

.subckt ota_folded_cascode inp inn outp outn cmfbp cmfbn ibias vdd vss
Xcore inp inn outp outn cmfbp cmfbn ibias gatenp gatenn gatepp gatepn foldnp foldnn foldpp foldpn refn refp nbias pbias vbpcas vdd vss ota_folded_cascode_core

* boost the NMOS cascodes
Xbnp foldnp refn gatenp pbias nbias ibias vdd vss ota_booster_n
Xbnn foldnn refn gatenn pbias nbias ibias vdd vss ota_booster_n

* boost the PMOS cascodes
Xbpp foldpp refp gatepp pbias nbias vbpcas vdd vss ota_booster_p
Xbpn foldpn refp gatepn pbias nbias vbpcas vdd vss ota_booster_p
.ends ota_folded_cascode
