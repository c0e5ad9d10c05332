* Bias currents and reference voltages

* vcmi as a fraction of vdd, and the divider resistances
* Both dividers draw 60 uA: the SC biquad's bottom-plate switches pump charge into vcmi every period,
* and its CMFB refresh capacitors into vcm
.param bias_vcmi_fraction=0.68
.param bias_vcm_divider=30k
.param bias_vcmi_divider=30k

* res_high_po at W=1.41 is 230.3 ohm per um plus 278 ohm of heads
.param bias_half_len={(bias_vcm_divider/2-278)/230.3}
.param bias_low_len={(bias_vcmi_divider*bias_vcmi_fraction-278)/230.3}
.param bias_high_len={(bias_vcmi_divider*(1-bias_vcmi_fraction)-278)/230.3}

.subckt bias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd vss

* take the reference current
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 0.18 V saturation voltage at 10 uA
XMN1 pmirror iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ copy of XMN0

* source 10 uA out of each bias pin
XMP0 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 0.23 V saturation voltage, 0.7 V of room at ss_cold
XMP1 ibias_opa pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ same as XMP0
XMP2 ibias_opb pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ same as XMP0
XMP3 ibias_ota1 pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ same as XMP0
XMP4 ibias_ota2 pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ same as XMP0
XMP5 ibias_doc pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ same as XMP0

* divide vdd in half for vcm, decoupled equally to both rails so vcm follows vdd/2
XRM1 vdd vcm vss sky130_fd_pr__res_high_po W=1.41 L={bias_half_len}  $ 15 kohm, 60 uA, stiff against the CMFB refresh of the SC biquad
XRM2 vcm vss vss sky130_fd_pr__res_high_po W=1.41 L={bias_half_len}  $ 15 kohm
XCM1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32  $ 2 pF, with XCM2 4 pF on the divider's 7.5 kohm, 30 ns against switching kickback
XCM2 vdd vcm sky130_fd_pr__cap_mim_m3_1 W=32 L=32  $ 2 pF, matches XCM1

* divide vdd for vcmi
XRI1 vdd vcmi vss sky130_fd_pr__res_high_po W=1.41 L={bias_high_len}  $ upper 32% of 30 kohm, 60 uA
XRI2 vcmi vss vss sky130_fd_pr__res_high_po W=1.41 L={bias_low_len}  $ lower 68%, the OTAs' NMOS input pairs
XCI1 vcmi vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32  $ 2 pF, same as XCM1
XCI2 vdd vcmi sky130_fd_pr__cap_mim_m3_1 W=32 L=32  $ 2 pF, same as XCM2

.ends bias
