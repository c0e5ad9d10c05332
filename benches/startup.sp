* Start-up from a 1 us supply ramp
.include ../design/hybrid_filter.sp

* Supply ramp; reset held until 0.5 us after vdd reaches 90%, as a power-on reset would
.param rst_release=1.4u
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_bench vdd_bench 0 pwl(0 0 1u {vdd})
iref vdd_bench iref 10u
Brst rst 0 V = time < {rst_release} ? v(vdd_bench) : 0
vrelease release 0 {rst_release}
Bpreamble preamble 0 V = v(vdd_bench)
Bdoc_en doc_en 0 V = v(vdd_bench)

* Quiet input at mid-supply
Bsource source 0 V = v(vdd_bench) / 2
Rsourcep source inp 100
Rsourcen source inn 100

vclock clock_ideal 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 6.15n 12.5n)
xclock clock_ideal 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
* Gain code 0 (12 dB) unless the run sets another
.param gain_code=0
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vgain0 gain0 0 {vdd*(gain_code-2*floor(gain_code/2))}

xdut inp inn outp outn clk iref rst preamble doc_en gain1 gain0 vdd 0 hybrid_filter
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
set num_threads=1
save vdd release xdut.vcm xdut.xfront.xtt.ap xdut.xfront.xtt.an xdut.ttp xdut.ttn xdut.xsc.v1p xdut.xsc.v1n xdut.scp xdut.scn xdut.ibias_doc xdut.xfront.xdoc.intp xdut.xfront.xdoc.intn
tran 1n 4.5u

* Write the supply, the four amplifier output common modes, then the canceller's bias node and integrator common mode
let opamp_a = (v(xdut.xfront.xtt.ap) + v(xdut.xfront.xtt.an)) / 2
let opamp_b = (v(xdut.ttp) + v(xdut.ttn)) / 2
let ota_1 = (v(xdut.xsc.v1p) + v(xdut.xsc.v1n)) / 2
let ota_2 = (v(xdut.scp) + v(xdut.scn)) / 2
let integrator = (v(xdut.xfront.xdoc.intp) + v(xdut.xfront.xdoc.intn)) / 2
wrdata startup.dat v(vdd) opamp_a opamp_b ota_1 ota_2 v(xdut.ibias_doc) integrator

* Read vcm against vdd/2 from 1.1 us, once the supply is up, until reset is released
let release_time = v(release)[0]
if release_time gt 1.2e-6
  let inside = (time gt 1.1e-6) * (time lt release_time - 10e-9)
  let vcm_error = abs(v(xdut.vcm) - v(vdd) / 2) * inside
  let vcm_reset_mv = 1000 * vecmax(vcm_error)
  echo "vcm_reset_mv = $&vcm_reset_mv"
else
  echo "startup: reset released before the supply is up, vcm during reset not read"
end
rusage all
.endc
