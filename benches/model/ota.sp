* Model bench, OTA DC gain and input capacitance, and the MIM unit
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u
Xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd 0 bias
Ropa ibias_opa 0 60k
Ropb ibias_opb 0 60k
Rdoc ibias_doc 0 60k

* A second bias block for the OTA that is read for its input capacitance
Xbias_input iref_input vcm_input vcmi_input ibias_input_opa ibias_input_opb ibias_input ibias_input_spare ibias_input_doc vdd 0 bias
iref_input vdd_bench iref_input 10u
Rinput_opa ibias_input_opa 0 60k
Rinput_opb ibias_input_opb 0 60k
Rinput_spare ibias_input_spare 0 60k
Rinput_doc ibias_input_doc 0 60k

* SC CMFB in its refresh phase
vphase_on phase_on 0 {vdd}
vphase_off phase_off 0 0

vdrive drive 0 dc 0 ac 1

* One OTA from the bias block. The gates sit at vcmi with the drive
* between them. A bench-only servo subtracts the output difference below
* 1e-9 Hz, so the outputs stay centred whatever the extracted offset, and
* the gain is read from the gate voltages themselves. cmfbp follows the
* output common mode with a gain of 20 through 1 Gohm, as in the OTA loop
* bench. cout of 1 F holds the outputs at AC ground, for the input
* capacitance.
.subckt ota_case drive outp outn ibias vcm vcmi phase_on phase_off vdd vss cout=1a
Bgatep gatep 0 V = v(vcmi) + 0.5*(v(drive) - v(servo))
Bgaten gaten 0 V = v(vcmi) - 0.5*(v(drive) - v(servo))
Vsensep gatep inp 0
Vsensen gaten inn 0
Gservo 0 servo outp outn 1
Rservo servo 0 1
Cservo servo 0 1e9
Xota inp inn outp outn cmfbp cmfbn ibias vdd vss ota_folded_cascode
Xcmfb outp outn cmfbp cmfbn vcm phase_on phase_off phase_off phase_on vdd vss sc_cmfb
Bhold hold 0 V = v(cmfbn) + 20 * ((v(outp) + v(outn))/2 - v(vcm))
Rhold hold cmfbp 1e9
Coutp outp 0 {cout}
Coutn outn 0 {cout}
.ends ota_case

xota1 drive out1p out1n ibias_ota1 vcm vcmi phase_on phase_off vdd 0 ota_case
xota2 drive out2p out2n ibias_ota2 vcm vcmi phase_on phase_off vdd 0 ota_case
xinput drive out3p out3n ibias_input vcm_input vcmi_input phase_on phase_off vdd 0 ota_case cout=1

* one MIM unit of each size in the netlist
@UNITS@

.control
set num_threads=1
save out1p out1n out2p out2n out3p out3n vcm vcm_input xota1.inp xota1.inn xota2.inp xota2.inn xinput.inp v.xinput.vsensep#branch @UNIT_SAVES@

* output common mode and offset of each OTA
op
let ota1_output_offset_v = v(out1p) - v(out1n)
let ota2_output_offset_v = v(out2p) - v(out2n)
let ota3_output_offset_v = v(out3p) - v(out3n)
let ota1_cm_shift_v = (v(out1p) + v(out1n))/2 - v(vcm)
let ota2_cm_shift_v = (v(out2p) + v(out2n))/2 - v(vcm)
let ota3_cm_shift_v = (v(out3p) + v(out3n))/2 - v(vcm_input)
echo "ota1_output_offset_v = $&ota1_output_offset_v"
echo "ota2_output_offset_v = $&ota2_output_offset_v"
echo "ota3_output_offset_v = $&ota3_output_offset_v"
echo "ota1_cm_shift_v = $&ota1_cm_shift_v"
echo "ota2_cm_shift_v = $&ota2_cm_shift_v"
echo "ota3_cm_shift_v = $&ota3_cm_shift_v"

* gain far below the dominant pole, input capacitance at 1 MHz
ac lin 1 0.1 0.1
let ota1_gain = mag((v(out1p) - v(out1n)) / (v(xota1.inp) - v(xota1.inn)))
let ota2_gain = mag((v(out2p) - v(out2n)) / (v(xota2.inp) - v(xota2.inn)))
echo "ota1_gain = $&ota1_gain"
echo "ota2_gain = $&ota2_gain"
ac lin 1 1meg 1meg
let input_c = imag(i(v.xinput.vsensep) / v(xinput.inp)) / (2*pi*1e6)
echo "ota_input_c = $&input_c"
@UNIT_MEASURES@
rusage time
.endc
.end
