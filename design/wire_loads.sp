* Estimated wire loads

* Pole to biquad, about 0.1 fF/um of routing
.subckt front_end_wires polep polen vss
Cpolep polep vss 20f
Cpolen polen vss 20f
.ends front_end_wires

* Nets between the top-level blocks, and the clock phases across the SC biquad
.subckt hybrid_filter_wires ttp ttn scp scn outp outn p1 p2 p1b p2b p1eb p2eb vcm vcmi vss
Cttp ttp vss 20f
Cttn ttn vss 20f
Cscp scp vss 15f
Cscn scn vss 15f
Coutp outp vss 20f
Coutn outn vss 20f
Cp1 p1 vss 40f
Cp2 p2 vss 40f
Cp1eb p1eb vss 40f
Cp2eb p2eb vss 40f
Cp1b p1b vss 40f
Cp2b p2b vss 40f
Cvcm vcm vss 30f
Cvcmi vcmi vss 30f
.ends hybrid_filter_wires
