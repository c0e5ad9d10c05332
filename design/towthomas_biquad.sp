* Tow-Thomas biquad
.include input_segments.sp

* component values
* R2 and C are pre-distorted for the op-amps' finite gain-bandwidth. The ideal
* values (7.5 kohm, 1.3 pF) give about 10.8 MHz and Q 1.0 in place at tt, these
* give 13.0 MHz and 0.80.
.param tt_r2=5.74k
.param tt_r3=9.4k
.param tt_r4=9.4k
.param tt_c=1.01p

* geometry: res_high_po at W=1.41 is 230.3 ohm/um plus 278 ohm of heads (tt, 27 C),
* MIM is 2 fF/um2 over (W+0.15) by (L+0.15)
.param tt_r2_len={(tt_r2-278)/230.3}
.param tt_r3_len={(tt_r3-278)/230.3}
.param tt_r4_len={(tt_r4-278)/230.3}
.param tt_c_side={sqrt(tt_c/2f)-0.15}

.subckt towthomas_biquad inp inn outp outn vcm ibias_a ibias_b dinp dinn gain1 gain0 vdd vss

* lossy integrator
XRIN inp inn dinn dinp gain1 gain0 vdd vss input_segments  $ 1.5 kohm a side at every code, sets the pole's Thevenin resistance with Rs and Rp
XA dinp dinn ap an vcm ibias_a vdd vss opamp_two_stage
XR21 ap dinn vss sky130_fd_pr__res_high_po W=1.41 L={tt_r2_len}  $ damping, Q = w0 R2 C1, 33 um2
XR22 an dinp vss sky130_fd_pr__res_high_po W=1.41 L={tt_r2_len}  $ matches XR21
XC11 ap dinn sky130_fd_pr__cap_mim_m3_1 W={tt_c_side} L={tt_c_side}  $ C1, w0 = 1/sqrt(R3 R4 C1 C2), 500 um2
XC12 an dinp sky130_fd_pr__cap_mim_m3_1 W={tt_c_side} L={tt_c_side}  $ matches XC11

* loop resistors, crossed for the inversion
XR31 outn dinn vss sky130_fd_pr__res_high_po W=1.41 L={tt_r3_len}  $ DC gain R3/(Rs+Rp+Rin) = 4 from the source, 56 um2
XR32 outp dinp vss sky130_fd_pr__res_high_po W=1.41 L={tt_r3_len}  $ matches XR31

* integrator
XR41 ap bn vss sky130_fd_pr__res_high_po W=1.41 L={tt_r4_len}  $ equal to R3, 56 um2
XR42 an bp vss sky130_fd_pr__res_high_po W=1.41 L={tt_r4_len}  $ matches XR41
XB bp bn outp outn vcm ibias_b vdd vss opamp_two_stage
XC21 outp bn sky130_fd_pr__cap_mim_m3_1 W={tt_c_side} L={tt_c_side}  $ C2 equal to C1
XC22 outn bp sky130_fd_pr__cap_mim_m3_1 W={tt_c_side} L={tt_c_side}  $ matches XC21

* estimated wire loads
XWIRES ap an bp bn outp outn dinp dinn vss towthomas_biquad_wires

.ends towthomas_biquad
