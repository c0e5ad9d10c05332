# opamphybridfilter datasheet

opamphybridfilter is the baseband channel-select filter of one I path of a
WLAN receiver on SKY130. It is a fifth-order low-pass with a -3 dB cutoff of
4.5 MHz that holds within 12% over process, supply (1.62 to 1.98 V) and
temperature (0 to 70 C) without a tuning loop. A passive-RC pole and an
active-RC Tow-Thomas biquad with 12 dB of gain form a continuous-time front
end placed above the band. A switched-capacitor biquad clocked at 80 MHz sets
the cutoff with capacitor ratios and places the Hourglass zero pair near
11 MHz, and a track-and-hold presents one held sample a clock period to the
ADC. A DC-offset canceller (DOC) closes around the Tow-Thomas biquad. Its
corner is wide (about 0.6 MHz) in preamble mode, so the offset is acquired
quickly after a gain change, and narrow (about 11 kHz) in normal mode. A
mode sequencer in SystemVerilog holds preamble mode for a programmed number
of clock cycles after reset and after each gain-change strobe, and loads the
gain code of the first biquad on the same clock edges.

The deliverables are the transistor-level SPICE subcircuits under `design/`
(top level `hybrid_filter`), the drawn SC biquad core (`make layout`), the
sequencer's RTL `rtl/mode_sequencer.sv`, and the real-number SystemVerilog
model `model/hybrid_filter_model.sv` for chip simulations.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode vdd/2 within 0.1 V, driven through 100 ohm per side, up to 0.25 V peak-to-peak differential |
| outp, outn | output | held differential output to the ADC (0.5 pF per side), up to 1.0 V peak-to-peak, valid while clk is low |
| clk | input | 80 MHz sampling clock, 50% duty, CMOS levels |
| iref | input | 10 uA reference current into the pin |
| rst | input | active-high reset of the clock phases, the SC biquad and the DOC's integrating capacitance |
| preamble | input | high for the DOC's wide corner, low for normal mode; drive it from the mode sequencer |
| doc_en | input | high to close the DOC loop |
| gain1, gain0 | input | gain code of the first biquad (gain[1:0]), CMOS levels; drive them from the mode sequencer's gain outputs |
| vdd, vss | supply | 1.62 to 1.98 V |

The mode sequencer (`rtl/mode_sequencer.sv`) is a separate block with the pins
clk, rst_n, gain_strobe, gain_in[1:0], hold_cycles[11:0], preamble and
gain[1:0].

## Operation

The filter runs from clk. The clock generator derives two non-overlapping
phases: p1 while clk is high and p2 while it is low. The SC biquad samples the
front end on p1, and the track-and-hold tracks the SC biquad's output on p1
and holds it from the end of the early phase p1eb through p2, so the ADC must
sample outp and outn while clk is low.
The passband gain is 12 dB at gain code 0, and the group delay in the band
is about 80 to 110 ns on the model.

Hold rst high for at least 100 ns after the supply and clk are up, and for
0.5 us after vdd reaches 90% when rst comes from a power-on reset. While rst
is high p1 is held, so the track-and-hold tracks, the SC integrators are
reset, and the DOC's integrating capacitance is shorted, so the canceller
starts from zero offset. While rst is high the DOC also presets its bias,
and while rst and preamble are both high (the mode sequencer holds preamble
high during reset) it lifts its integrator to its common mode and charges
its normal-mode capacitors, so the first preamble after a power-on reset
acquires the offset as any later one does. Every amplifier's output common mode, and the DOC
integrator's, is within 50 mV of its target within 2 us of the supply
reaching 90% (0.61, 1.74 and 0.57 us at tt, ss_cold and ff_hot). With
10 mV at the input, the first preamble after a power-on reset leaves -1.59,
0.31 and -0.95 mV at the Tow-Thomas output (benches startup and
offset_powerup, CI run of d051069, schematic front end and extracted SC
core in startup).

Keep doc_en high in operation. The DOC removes the offset of the front end
at the Tow-Thomas output. In normal mode its corner is about 11 kHz. After
reset and after each gain change, drive preamble high through the mode
sequencer, which widens the corner to about 0.6 MHz so that the offset is
acquired within about 1 us, and then returns to normal mode. The offset
benches use hold_cycles = 96 (1.2 us).

### Gain step

The gain code selects how many of the eight input segments of each side feed
the first biquad's virtual ground: all eight at code 0, four, two or one at
codes 1 to 3. The others go to a differential short, and as many dummy
segments join the virtual ground, so the passive pole and op-amp A see the
same resistance at every code. The canceller's loop does not depend on the
code. The table gives the front end's gain at 1 MHz (the Tow-Thomas output,
canceller off) from bench gain_ac of the CI run of commit d051069, on the
schematic.

| Code | Nominal | tt | ss_cold | ff_hot | Input-referred noise at 1 MHz, tt |
|---|---|---|---|---|---|
| 0 | 12 dB | 12.003 dB | 12.005 dB | 11.973 dB | 23.7 nV/rtHz |
| 1 | 6 dB | 5.985 dB | 5.988 dB | 5.954 dB | 52.7 nV/rtHz |
| 2 | 0 dB | -0.035 dB | -0.032 dB | -0.066 dB | 108 nV/rtHz |
| 3 | -6 dB | -6.055 dB | -6.052 dB | -6.087 dB | 218 nV/rtHz |

Each step is within 0.005 dB of 6.02 dB at every corner. The whole channel
at code 3 gives -6.02 dB at 1 MHz, a cutoff of 4.476 MHz and 44.7 dB of
rejection at 11 MHz at tt (model bench, transistor channel with the core
extracted, same CI run). The model's cutoff stays within 4.32 to 4.53 MHz and
its group-delay variation under 31.4 ns over every code and corner. The
input-referred noise rises about 6 dB a step, because the output noise
changes little while the gain falls. At code 3 the input may swing 2 V
peak-to-peak differential for 1 V at the output.

A gain change is a mode change. Send gain_in with gain_strobe, so that the
sequencer loads the code and raises preamble on the same clock edge, and the
canceller acquires the offset at the new gain. In bench offset_gain_step the
canceller first acquires at 0 dB with hold_cycles of 32, and a strobe then
moves the code to 12 dB with a count of 96, with 10 mV at the input and
12.5 mV training lines at 1.25, 2.5 and 3.75 MHz at the input while preamble
is high. The output offset after the switch-over is 11.91, 11.78 and 10.48 mV
at tt, ss_cold and ff_hot, inside 15 mV (same CI run, core extracted). Most
of it is the step at the switch-over (12.6, 11.4 and 12.1 mV), the training
lines' ripple that the canceller holds when preamble falls.

### Mode sequencer timing

| Event | preamble | gain |
|---|---|---|
| rst_n low | high at once (asynchronous) | 00 at once (asynchronous) |
| rst_n rises | falls hold_cycles cycles after the third rising clk edge that follows | takes gain_in on that third edge |
| gain_strobe rises | rises on the third rising clk edge that follows, then stays high for exactly hold_cycles cycles | takes gain_in on that third edge |
| gain_strobe rises during a count | the count restarts from hold_cycles | takes gain_in on that third edge |
| hold_cycles = 0 | a strobe gives no preamble | takes gain_in on that third edge |

| gain[1:0] | Gain of the first biquad |
|---|---|
| 0 (reset) | 12 dB |
| 1 | 6 dB |
| 2 | 0 dB |
| 3 | -6 dB |

gain_strobe may come from another clock domain. It must stay high for at
least one clock period and 0.2 ns, and low for as long between strobes.
hold_cycles must be stable from the strobe's rising edge until the count is
loaded, three clock edges later. gain_in is sent with the strobe and is not
synchronised, so you must hold it for three clock periods after gain_strobe
rises or rst_n is released. It is sampled one edge ahead of the load edge,
which leaves a clock period of margin at either end of that window.

The sequencer with its gain ports routes at 80 MHz on sky130hd with 0.27 ns
of slack at the slow corner and 0.12 ns at the fast corner (bench
sequencer_flow, scratch run of 24 December 2026, worse of setup and hold with
a 5% derate).

## Electrical characteristics

Every figure comes from the CI run of commit d051069 (`signoff run
signoff/hybrid_filter.toml` and `signoff run signoff/sc_biquad.toml`, made by
`make test` in `.ci/run`) at the corners tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 70 C, low
resistors and capacitors). Min and max are over those three corners, and
typical is tt. The view is transistors: the SC biquad core (and the OTA
alone in ota_loop) is its extracted layout with capacitance only, every other
block is schematic with estimated wire loads, and group delay and the model's
cutoff figures come from the model. Figures are at gain code 0 (12 dB) unless
the condition names another code.

| Parameter | Condition | Min | Typ | Max | Limit | Bench, view |
|---|---|---|---|---|---|---|
| Cutoff (-3 dB below the 1 MHz gain) | normal mode | 4.312 MHz | 4.461 MHz | 4.525 MHz | 3.96 to 5.04 MHz | channel, extracted core |
| Passband gain at 1 MHz | | 12.03 dB | 12.03 dB | 12.09 dB | 11.5 to 12.5 dB at tt, 11 to 13 dB | channel, extracted core |
| Rejection at 11 MHz | relative to 1 MHz | 43.6 dB | 44.6 dB | 49.4 dB | 32 dB or more | channel, extracted core |
| SC biquad alone, 1 MHz over 11 MHz | two tones | 40.6 dB | 40.6 dB | 42.2 dB | 32 dB or more | sc_tones, extracted core |
| Power | multitone record, clock phases included | | 12.80 mW | | 14 mW at tt | channel, extracted core |
| In-band IM3 | two tones at 1 V peak-to-peak differential out | | -63.9 dBc | | -50 dBc at tt | linearity, extracted core |
| Group-delay variation, 0.3 to 4 MHz | normal mode | 30.2 ns | 30.8 ns | 31.1 ns | 150 ns | model |
| Model cutoff error against the transistors | same corner | 0.09% | 0.60% | 0.60% | 5% | model and channel |
| Gain step error | codes 1 to 3 against 6.02 dB a step | | 0.004 dB | 0.005 dB | 0.2 dB | gain_ac, schematic |
| Cutoff over gain codes | codes 0 to 3, model | 4.319 MHz | 4.435 to 4.450 MHz | 4.534 MHz | 3.96 to 5.04 MHz | model |
| Rejection at 11 MHz over gain codes | transistors at code 0, moved by the model | 43.6 dB | 44.6 dB | 49.5 dB | 32 dB or more | model and channel |
| Group-delay variation over gain codes | codes 0 to 3, model | 30.8 ns | 31.2 ns | 31.4 ns | 150 ns | model |
| Model cutoff error at -6 dB | code 3, tt | | 0.58% | | 5% | model and channel |
| Output offset within 15 mV | 30 mismatch samples at tt and 1.62 V | | 29 of 30 | | 29 of 30 | offset, extracted core |
| Output offset sigma | 30 samples at tt and 1.62 V | | 6.5 mV | | reported | offset, extracted core |
| Output offset after preamble | 10 mV at the input, sequencer RTL | -1.81 mV | -0.48 mV | 0.42 mV | 15 mV | offset_sequencer, extracted core |
| Offset at the Tow-Thomas output after power-up | 1 us supply ramp, power-on reset, first 96-cycle preamble, 10 mV at the input, sequencer RTL | -1.59 mV | -1.59 mV | 0.31 mV | 15 mV | offset_powerup, schematic |
| Output offset after a gain step | 0 to 12 dB, 10 mV at the input, training lines, sequencer RTL | 10.48 mV | 11.91 mV | 11.91 mV | 15 mV | offset_gain_step, extracted core |
| DOC corner, normal mode | | 10.99 kHz | 11.48 kHz | 11.91 kHz | 20 kHz or less | doc, schematic |
| DOC corner, preamble mode | | 0.591 MHz | 0.612 MHz | 0.616 MHz | 0.5 MHz or more | doc, schematic |
| DOC peaking | either mode | 0.71 dB | 0.75 dB | 0.79 dB | 1 dB or less | doc, schematic |
| Input-referred noise at 1 MHz | .noise estimate of the continuous-time part | 23.7 nV/rtHz | 23.7 nV/rtHz | 24.0 nV/rtHz | 20 nV/rtHz (stretch) | noise, schematic |
| Start-up | supply at 90% to every amplifier common mode and the DOC integrator's within 50 mV | 0.57 us | 0.61 us | 1.74 us | 2 us | startup, extracted core |
| Op-amp differential margin | in place, every gain code | 57.6 deg | 63.0 deg | 63.0 deg | 55 deg | opamp_loop, schematic |
| Op-amp CMFB margin | in place | 57.9 deg | 65.3 deg | 73.8 deg | 45 deg | opamp_loop, schematic |
| Input segment switch on-resistance | virtual ground 70 mV either side of mid-supply | 20.4 ohm | 30.8 ohm | 89.9 ohm | 120 ohm | segment_ron, schematic |
| OTA margin, worse phase | | 59.6 deg | 63.6 deg | 65.7 deg | 55 deg | ota_loop, extracted OTA |
| Booster margin, worse phase | | 55.4 deg | 57.8 deg | 57.8 deg | 45 deg | ota_loop, extracted OTA |
| Clock non-overlap | | 0.314 ns | 0.440 ns | 0.683 ns | 0.3 ns | ota_settle, extracted core |
| OTA settling error in the clock generator's window | worst OTA and phase | 0.20% | 0.20% | 2.13% | 0.1% (missed) | ota_settle, extracted core |

The noise figure is an estimate from .noise of the continuous-time part,
because ngspice has no periodic noise analysis and its devices are silent in
transient. The sequencer with its gain ports passes its testbench (1,074
checks in Icarus and in Verilator) and its reset test with no failure and no
unknown output bit, and routes with no violation (benches sequencer and
sequencer_flow, CI run of d051069).

The model runs about 2,600 to 3,700 times faster than the transistors per
simulated microsecond (model_speed_ratio of the model bench in the same CI
run, 2,582 to 3,730, eight simulations at once).

### Linearity

Linearity is measured with two equal tones from the channel bench's source
(100 ohm per side), on 500 kHz bins coherent with the clock, with the held
output read once a clock period over the last 2 us of a 3.2 us record. Every
level below is a differential peak voltage at the source. IIP3 is referred to
that source voltage and is also given in dBm into 100 ohm differential, as
Vpeak^2 / (2 x 100 ohm).

| Figure | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| IM3, in band | 1.5 and 2.0 MHz at 62.5 mV each (1 V peak-to-peak differential at the output together), worse of the products at 1.0 and 2.5 MHz against the output tones | -64.1 dBc | -49.8 dBc | -67.0 dBc | -50 dBc at tt |
| IIP3, in band | same | 2.50 V, +15.0 dBm | 1.10 V, +7.8 dBm | 2.95 V, +16.4 dBm | |
| IM3, blockers | 11 and 20 MHz at 62.5 mV each, product at 2 MHz referred to the input against the blockers | -90.1 dBc | -78.7 dBc | -81.2 dBc | |
| IIP3, blockers | same | 11.2 V, +28.0 dBm | 5.81 V, +22.3 dBm | 6.67 V, +23.5 dBm | |

The figures come from the recorded run linearity (`make linearity`) on
commit d266136, on transistors with the redrawn SC biquad core extracted
from its layout and every other block schematic. CI holds the in-band case
at tt in the row linearity_inband. At ss_cold the in-band products are
0.22 dB outside that limit, which stands as an open item.

The blocker product is referred to the input through the channel's gain at
2 MHz. That gain is the mean in dB of two 5 mV pilot tones at 1.5 and
2.5 MHz, because a pilot at 2 MHz would hide the product. At tt it reads
12.21 dB against the 12.22 dB at 2 MHz of the recorded run response, which
was taken before that change. The product at the output is 8 uV at tt,
29 uV at ss_cold and 22 uV at ff_hot in the recorded run linearity, so the
figure at tt is close to the floor of the record.

The hybrid paper (A DC-Offset-Compensated, CT/DT Hybrid Filter with
Process-Insensitive Cutoff and Low In-Band Group-Delay Variation for WLAN
Receivers, Table I) gives an IIP3 of +15 dBm. It states neither its
reference impedance nor its tones, so the comparison is approximate. Into
100 ohm differential this filter reaches +15.0 dBm with in-band tones at
tt, about the paper's figure, +7.8 dBm at ss_cold, and +28.0 dBm with the
blockers.

## Curves

![Channel response at the three corners](channel_response.png)

The channel response over 30 tones from 0.5 to 15 MHz, read from held
samples as the channel bench reads them (recorded run response, transistors
with the core extracted). The zero pair sits at 11 MHz, and above it the
response rises again to about -18 dB at 15 MHz at tt.

![Group delay at the three corners](group_delay.png)

The group delay in normal mode from 0.3 to 4 MHz on the model, parameterised
at each corner by the model bench of the CI run above. It includes the
quarter period at which the held output is read.

![Channel response at each gain code](gain_codes.png)

The channel response at gain codes 0 to 3 (12, 6, 0 and -6 dB) on the model,
parameterised at tt by bench model on commit dfb1891 (run folder
`build/m_model`, scratch run of 24 December 2026). The lines are the model's
section equations and the dots are its Icarus multitone run at each code.
The crosses are the transistor channel of the same run at codes 0 and 3,
with the core extracted. The model's cutoff is 4.435 to 4.451 MHz over the
codes. Its zero pair is deeper than the transistors', which reach 45 dB of
rejection at 11 MHz where the model gives 59 dB.

![DOC response in both modes](doc_response.png)

The DOC's high-pass, the front end's response with the loop closed over its
response with the loop open, in normal mode (solid) and preamble mode
(dashed), bench doc of the CI run above on the schematic. The preamble curve
flattens near -37 dB below about 10 kHz, because the canceller's integrator
has a finite DC gain, and both modes peak by about 0.7 dB near 10 MHz.

![Offset of the 30 mismatch samples](offset_histogram.png)

The output offset of the 30 fixed-seed mismatch samples at tt and 1.62 V
after preamble and the switch-over to normal mode, bench offset of the CI run
above with the core extracted.

![Layout of the SC biquad core](sc_biquad_layout.png)

The drawn SC biquad core, 134.7 by 672.7 um (90,632 um2), mirror-symmetric
about its differential axis, which passes DRC in KLayout and Magic and LVS
(`signoff run signoff/sc_biquad.toml` in the CI run of d266136).

## What is not met

These stand in `signoff/pending` and are printed by every CI run.

| Item | Figure | Why |
|---|---|---|
| OTA settling to 0.1% | 0.20% at tt, 2.13% at ss_cold, 0.52% at ff_hot | the error follows the main branch's gm, and 0.1% needs about twice the gm per milliwatt that the folded cascode gives, so the row needs a new OTA; the fitted tail is 1.5 to 20 ns, where the slower figures read a drift of the held value |
| Input-referred noise (stretch) | 23.7 to 24.0 nV/rtHz | over the 20 nV/rtHz stretch figure, which gates nothing |
| Training-tone step at the switch-over | 13.4 mV at tt | the hand-off buffers freeze part of the ripple of 50 mV training lines |
| Booster crossover on the extracted OTA | 0.76 to 0.89 times the main loop's | the wiring on each drawn booster output adds about as much capacitance as the cascode gate |
| Floorplan area | 0.091 mm2 | the blocks are stacked on one axis, and the lower capacitor array, 101 um wide, sets the width of the bus trunks that pass it, so the core is larger than the plan's 0.05 mm2 |
| Model in preamble mode | up to 3.5 dB and 17 deg at tt | the model's DOC is an ideal integrator set to the circuit's corner, while the circuit's preamble loop has a finite DC gain and excess phase near its crossover; normal mode is within 0.12 dB |
| OTA 1 offset, op-amp gain-bandwidth, DOC range at a low sense common mode | 2.04 mV, 287 to 297 MHz, about 0.1 V | allocations of the plan that the rows above do not need |
| In-band IM3 at ss_cold | -49.8 dBc against -50 dBc | the charge of the SC biquad's p1 gates on OTA 2's output, which have no dummies, reaches the held value; row linearity_inband holds the figure at tt only |
| CI time | see the README | no margin against the plan's 30 minutes on 8 cores |
