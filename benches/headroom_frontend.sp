* Front-end headroom at the signal extremes
.include ../design/hybrid_filter.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u
xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd 0 bias
rota1 ibias_ota1 0 60k
rota2 ibias_ota2 0 60k

* DC input through 100 ohm per side
vcommon common 0 {vdd/2}
vdiff diff 0 0
esourcep sourcep common diff 0 0.5
esourcen sourcen common diff 0 -0.5
rsourcep sourcep inp 100
rsourcen sourcen inn 100

* Hold the canceller's integrator with rst, because its loop cannot settle
* against a DC input. doc_en stays high, so the output pair and its cancel
* sources sit at the virtual grounds as they do in operation.
vrst rst 0 {vdd}
vpreamble preamble 0 0
vdoc_en doc_en 0 {vdd}

xf inp inn outp outn vcm ibias_opa ibias_opb ibias_doc rst preamble doc_en 0 0 vdd 0 front_end
cloadp outp 0 0.6p
cloadn outn 0 0.6p

.control
set num_threads=1

* series stacks, drain end first
echo "stack xf.xdoc.xm3a xf.xdoc.xm3b xf.xdoc.xm3c" > headroom.txt
echo "stack xf.xdoc.xm4a xf.xdoc.xm4b xf.xdoc.xm4c" >> headroom.txt
echo "stack xf.xdoc.xm5a xf.xdoc.xm5b xf.xdoc.xm5c xf.xdoc.xm5d xf.xdoc.xm5e" >> headroom.txt
echo "stack xf.xdoc.xm6a xf.xdoc.xm6b xf.xdoc.xm6c xf.xdoc.xm6d xf.xdoc.xm6e" >> headroom.txt
echo "stack xf.xdoc.xmpb2 xf.xdoc.xmpb3 xf.xdoc.xmpb4" >> headroom.txt
echo "stack xf.xdoc.xmpb5 xf.xdoc.xmpb6 xf.xdoc.xmpb7" >> headroom.txt
echo "stack xf.xdoc.xmnb1 xf.xdoc.xmnb2 xf.xdoc.xmnb3 xf.xdoc.xmnb4 xf.xdoc.xmnb5" >> headroom.txt

* devices that are not judged
echo "other switch xf.xdoc.xs*" >> headroom.txt
echo "other inverter xf.xdoc.xi*" >> headroom.txt
echo "other capacitor xf.xdoc.xcn*" >> headroom.txt
echo "other bias xbias.*" >> headroom.txt

* measure the DC gain to the biquad output
op
let half = v(vdd)/2
set half = "$&half"
alter vdiff dc = 0.1
op
let gain = (v(outp) - v(outn))/0.1
set gain = "$&gain"
echo "headroom_frontend: DC gain $gain to the biquad output"

foreach shift -0.1 0.1
  foreach side 1 -1
    if $side gt 0
      set case = "cm$shift/outp_high"
    else
      set case = "cm$shift/outp_low"
    end

    * set the input common mode and drive the output to 0.25 V a side
    let common = $half + $shift
    alter vcommon dc = $&common
    let drive = 0.5*$side/$gain
    set drive = "$&drive"
    alter vdiff dc = $drive
    op
    let drive = $drive*0.5*$side/(v(outp) - v(outn))
    alter vdiff dc = $&drive
    op

    * list the devices once the output sits at the extreme
    let swing = (v(outp) - v(outn))/2
    let output_common = (v(outp) + v(outn))/2
    let virtual_common = (v(xf.dinp) + v(xf.dinn))/2
    echo "headroom_frontend: $case, output $&swing V a side about $&output_common V, op-amp A inputs at $&virtual_common V"
    if abs(swing - 0.25*$side) lt 0.002
      echo "case $case" >> headroom.txt
      show m : vds vdsat >> headroom.txt
    else
      echo "fail $case: output $&swing V a side, not 0.25 V" >> headroom.txt
    end
  end
end
.endc
.end
