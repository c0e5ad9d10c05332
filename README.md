# opamphybridfilter

opamphybridfilter is the baseband channel-select filter of one I path of a WLAN
receiver on SKY130. It is a fifth-order low-pass with a -3 dB cutoff of 4.5 MHz
that holds within 12% over process, supply (1.62 to 1.98 V) and temperature
(0 to 70 C) with no tuning loop. A passive-RC real pole and an active-RC
Tow-Thomas biquad form a continuous-time front end placed above the band. A
switched-capacitor biquad clocked at 80 MHz sets the cutoff with capacitor
ratios and places the Hourglass zero pair near 11 MHz, and a track-and-hold
presents one held sample a clock period to the ADC. A DC-offset canceller
(DOC) closes around the Tow-Thomas biquad, with a wide corner in preamble mode
and a narrow one in normal mode.

```
        passive pole      Tow-Thomas biquad (12 dB)          SC biquad (80 MHz)       track-and-hold
 in --> R -+- C --> [op-amp A]-->[op-amp B]--+--> tt --> [OTA 1]-->[OTA 2] --> sc --> [gates + Ch] --> out --> ADC
          12 MHz      13 MHz, Q 0.8          |          4.44 MHz, Q 0.9, zeros 11.1 MHz
                          ^                  |
                          +---- DOC <--------+   correction current into op-amp A's virtual grounds
 clk 80 MHz --> clock_phases --> p1, p2, p1b, p2b, p1eb, p2eb --> SC biquad, SC CMFB, track-and-hold
 iref 10 uA --> bias --> mirrored currents, vcm = vdd/2, vcmi = 0.68 vdd
 gain strobe --> mode_sequencer (SystemVerilog) --> preamble --> DOC
```

## Results

Every figure below comes from the CI run of 24 December 2026 on commit
d051069 (`signoff run signoff/hybrid_filter.toml` and `signoff run
signoff/sc_biquad.toml`, as `make test` makes them). The view is transistors
throughout, but for the group delay and the model's cutoff figures, which come
from the model. The SC biquad core is simulated from its extracted layout
(capacitance only, parallel fingers merged) in every bench that holds it
(channel, linearity, offset, offset_sequencer, offset_gain_step, startup,
ota_settle, sc_tones, and the transistor channels of the model bench), and
the lone OTA from its own extracted layout in ota_loop, whose
booster margins are read on a copy of the extracted OTA with its outp-side
cascode gates cut from their boosters (`scripts/probe_boosters.py`, written
by `make extract`). Every other block is schematic with estimated wire
loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high
resistors and capacitors) and ff_hot (ff, 1.98 V, 70 C, low resistors and
capacitors). Signoff marks every channel row "on the schematic" because the
other blocks have no layout. Figures at gain code 0 (12 dB) unless a row
names another code.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | View of the core |
|---|---|---|---|---|---|---|
| Cutoff (-3 dB below the 1 MHz gain) | 3.96 to 5.04 MHz | 4.461 MHz | 4.312 MHz | 4.525 MHz | channel | extracted |
| Rejection at 11 MHz | 32 dB or more | 44.6 dB | 49.4 dB | 43.6 dB | channel | extracted |
| SC biquad alone, 1 MHz over 11 MHz | 32 dB or more | 40.6 dB | 42.0 dB | 42.2 dB | sc_tones | extracted |
| Gain at 1 MHz | 11.5 to 12.5 dB at tt, 11 to 13 dB | 12.03 dB | 12.03 dB | 12.09 dB | channel | extracted |
| Power | 14 mW at tt | 12.80 mW | | | channel | extracted |
| In-band IM3 at 1 V peak-to-peak differential out | -50 dBc at tt | -63.9 dBc | | | linearity | extracted |
| Output offset within 15 mV, 30 samples at 1.62 V | 29 of 30 | 29 of 30 (sigma 6.5 mV) | | | offset | extracted |
| Output offset with 10 mV at the input, after preamble and switch-over | 15 mV | -0.48 mV | 0.42 mV | -1.81 mV | offset_sequencer | extracted |
| Offset at the Tow-Thomas output after a power-on reset and the first preamble, 10 mV at the input | 15 mV | -1.59 mV | 0.31 mV | -0.95 mV | offset_powerup | none |
| DOC corner, normal mode | 20 kHz or less | 11.5 kHz | 11.0 kHz | 11.9 kHz | doc | none |
| DOC corner, preamble mode | 0.5 MHz or more | 0.612 MHz | 0.591 MHz | 0.616 MHz | doc | none |
| DOC peaking | 1 dB or less | 0.75 dB | 0.79 dB | 0.71 dB | doc | none |
| DOC loop margin, sign checked | 45 deg or more | 72.0 deg | 74.9 deg | 70.4 deg | doc | none |
| DOC bias buffer margin, sign checked | 55 deg or more | 75.5 deg | 75.9 deg | 75.3 deg | bias_buffers | none |
| Op-amp differential margin in place, every gain code | 55 deg or more | 63.0 deg | 62.9 deg | 57.6 deg | opamp_loop | none |
| Op-amp CMFB margin | 45 deg or more | 65.3 deg | 73.8 deg | 57.9 deg | opamp_loop | none |
| OTA margin, integrating phase | 55 deg or more | 63.6 deg | 65.7 deg | 60.4 deg | ota_loop | extracted OTA |
| OTA margin, other phase | 55 deg or more | 63.8 deg | 68.0 deg | 59.6 deg | ota_loop | extracted OTA |
| Booster margin, integrating phase | 45 deg or more | 57.8 deg | 60.1 deg | 55.4 deg | ota_loop | extracted OTA |
| Booster margin, other phase | 45 deg or more | 58.0 deg | 57.4 deg | 55.4 deg | ota_loop | extracted OTA |
| Slowest booster crossover over its main loop's | 1 or more | 0.81 | 0.89 | 0.76 | ota_loop | extracted OTA (missed, open) |
| OTA settling error in the clock generator's window | 0.1% or less | 0.20% | 2.13% | 0.52% | ota_settle | extracted (missed, open) |
| Slowest fitted settling tail | 0.7 ns or less | 12.2 ns | 20.1 ns | 1.47 ns | ota_settle | extracted (missed, open) |
| Clock non-overlap | 0.3 ns or more | 0.440 ns | 0.683 ns | 0.314 ns | ota_settle | extracted |
| Start-up, 90% supply to every amplifier common mode and the DOC integrator's settled | 2 us or less | 0.61 us | 1.74 us | 0.57 us | startup | extracted |
| vcm from vdd/2 while reset is held | 10 mV or less | 0.22 mV | 4.93 mV | 0.02 mV | startup | extracted |
| Input-referred noise at 1 MHz, .noise estimate of the continuous-time part | 20 nV/rtHz (stretch) | 23.7 | 24.0 | 23.8 | noise | none |
| Group-delay variation, 0.3 to 4 MHz, normal mode (model) | 150 ns or less | 30.8 ns | 30.2 ns | 31.1 ns | model | extracted capacitors |
| Model cutoff against the transistors' | 5% or less | 0.60% | 0.18% | 0.09% | model | extracted |
| Gain step error against 6.02 dB a step, codes 1 to 3 | 0.2 dB or less | 0.004 dB | 0.005 dB | 0.003 dB | gain_ac | none |
| Front end's fitted pole, f0 and Q at codes 1 to 3 against code 0 | 10%, 25%, 15% | +5.2%, -2.7%, -4.2% | +4.9%, -2.5%, -4.0% | +5.5%, -3.0%, -4.8% | gain_ac | none |
| Segment switch on-resistance | 120 ohm or less | 30.8 ohm | 89.9 ohm | 20.4 ohm | segment_ron | none |
| Cutoff over gain codes 0 to 3 (model) | 3.96 to 5.04 MHz | 4.435 to 4.450 MHz | 4.319 to 4.334 MHz | 4.521 to 4.534 MHz | model | extracted capacitors |
| Rejection at 11 MHz over gain codes (transistors at code 0, moved by the model) | 32 dB or more | 44.6 dB | 49.5 dB | 43.6 dB | model | extracted |
| Group-delay variation over gain codes (model) | 150 ns or less | 31.2 ns | 30.8 ns | 31.4 ns | model | extracted capacitors |
| Model cutoff against the transistors' at code 3 (-6 dB) | 5% or less at tt | 0.58% | | | model | extracted |
| Output offset after a gain step from 0 to 12 dB with training lines | 15 mV | 11.91 mV | 11.78 mV | 10.48 mV | offset_gain_step | extracted |
| Step at the switch-over to normal mode with training lines | 2 mV | 12.6 mV | 11.4 mV | 12.1 mV | offset_gain_step | extracted (missed, open) |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | | | sequencer | logic |
| Sequencer routing violations, worse of setup and hold slow and fast | 0, 0 ns or more | 0, 0.274 ns, 0.118 ns | | | sequencer_flow | routed sky130hd |

The drawn core passes DRC in KLayout and Magic and LVS, and its fault
c2_unit is caught, as are the channel's faults doc_polarity, doc_select,
count_short, gain_on_preamble and segment_select. OTA settling, the
settling tail, the booster crossover, the training-line step and the
remaining open figures stand in `signoff/pending`. The crossings of the
specification's ranges are in `doc/runs/crossings.txt`, and both linearity
cases at three corners in `doc/runs/linearity.txt`.

### CPU time

CPU time of each long bench in the CI run of d051069, which ran eight
simulations at once on the 8 cores of the machine of 24 December 2026
(ngspice's total analysis time, one thread a run, over the corners or
samples), unless the row names another run. That machine ran about 1.8
times slower than the one of the CI run of 15302a2 (the canceller before
its start-up fix took 204 to 216 s for a yield sample on it, against 134 s
on average in that run), and the canceller's start-up circuits add about
15% to every whole-channel run (3,316 against 3,005 circuit equations;
234 and 250 s against 204 and 216 s for the same two yield samples, scratch
runs side by side of a95f026, whose circuit is that of d051069).

| Bench | Runs in `signoff run` | CPU time | Time points |
|---|---|---|---|
| channel (3.2 us transient, core extracted and merged) | 3 | 233 s (recorded run `channel_cpu`, commit 054dfc6) | |
| channel with Magic's netlist as written | none | 1,094 s (recorded run `channel_flat`, commit 054dfc6) | |
| linearity (3.2 us, two in-band tones) | 1 (tt) | 397 s | |
| offset, yield sample (1.85 us, PWL preamble, no XSPICE device) | 30 samples at 1.62 V | 6,685 s in all | |
| offset_sequencer (1.85 us, the sequencer's RTL in d_cosim) | 3 | 1,424 s in all | |
| offset_gain_step (2.26 us, the sequencer's RTL in d_cosim) | 3 | 1,852 s in all | |
| offset_powerup (3.3 us, front end and bias with the sequencer's RTL in d_cosim) | 3 | 123 s in all | |
| model (block runs, model, 2.45 us transistor channel beside them, and at tt a second one at code 3) | 3, and 3 more one after another under the fault doc_select | 334 s for the channel at code 3 at tt; 172 to 193 s a transistor channel and 202 s of wall time at tt with both side by side in a scratch run of 31729bc | |
| startup (4.5 us) | 3 | 1,554 s in all | |
| ota_settle (two 0.55 us transients) | 3 | 327 s in all | |
| sc_tones (1.5 us, signoff/sc_biquad.toml) | 3 | 63 to 75 s (CI run of d266136) | 11,759 to 12,867 |
| sequencer_flow (stock OpenROAD flow on two threads) | 1 | 79 s, 68 s of wall time (CI run of d266136) | |
| sequencer (Icarus and Verilator) | 1, and 2 more under the faults count_short and gain_on_preamble | under 20 s, most of it Verilator's build | |
| doc, bias_buffers, ota_loop, opamp_loop, noise, gain_ac, segment_ron | 3 each | under 20 s each | |

`.ci/run` took 53 minutes 32 seconds of wall time and 296 CPU-minutes on
8 cores on d051069, in a fresh clone beside the project (the signoff spec
check of hybrid_filter 2,164 s, its faults 899 s), and 50 minutes 57 seconds
on a95f026, against 35 minutes 9 seconds and 189 CPU-minutes on f804bd7
(spec 1,380 s, faults 608 s). Most of the rise is the slower machine; the
rest is the canceller's start-up circuits, the startup bench's longer
record and bench offset_powerup. Every one of these is over the plan's
30 minutes (open item ci_time). Earlier CI times, and the two-core run, are
in the design notes (CI time).

## Running it

You need the tools that the project uses: ngspice 45 with XSPICE and Icarus
Verilog's ngspice bridge (ivlng), Icarus Verilog, Verilator, Python 3 with
NumPy and the klayout module, GNU make, the SKY130 kit under `PDK_ROOT`
(sky130A), OpenROAD, Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, and
`signoff`, the project's sign-off command. The datasheet's curves
(`make datasheet`) also need matplotlib. `signoff` supplies the kit's models and corners to every bench and
judges each figure against the specification's limits. Only a run whose last
line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has
every failure on the open-item list, `signoff/pending`.

Two commands do everything from a fresh clone:

| Command | What it does |
|---|---|
| `make channel` | Runs the whole channel at typical (the multitone transient through every block, at tt, 1.8 V, 27 C) and prints gain, cutoff, rejection at 11 MHz and power. |
| `make test` | Runs the measurement scripts' tests, then `signoff run` on each configuration in `signoff/`. |

Other targets: `make bench BENCH=doc CORNER=ss_cold` runs one bench at one
corner, `make layout` draws the SC biquad core and the OTA into `build/gds`,
`make extract` extracts them, merges their parallel fingers and writes the
OTA's probed copy into `build/extracted`, `make runs` repeats the recorded
runs of the design review into `doc/runs`, `make linearity` runs both
two-tone cases at the three corners into `doc/runs/linearity.txt`, `make
offset_outlier` reruns offset yield sample 26 with one block's mismatch
switched off at a time into `doc/runs/offset_outlier.txt`, and `make
crossings` runs the short benches at the crossings
of the specification's ranges into `doc/runs/crossings.txt`. The crossings
are corners of their own configuration, `crossings.toml`, which CI does not
run. `.ci/run` installs what is missing, runs `make test`, prints the
open items and ends with a count of passed and failed steps.

## Blocks

Every block is one SPICE subcircuit under `design/`, with supplies vdd and vss
last on each.

| Cell | Ports | Contents |
|---|---|---|
| hybrid_filter | inp inn outp outn clk iref rst preamble doc_en gain1 gain0 | top level with the subcircuit front_end (pole, biquad, DOC) |
| front_end | inp inn outp outn vcm ibias_opa ibias_opb ibias_doc rst preamble doc_en gain1 gain0 | passive pole, Tow-Thomas biquad and DOC, in `design/hybrid_filter.sp` |
| passive_pole | inp inn outp outn | 750 ohm per side, 12.2 pF across |
| opamp_two_stage | inp inn outp outn vcm ibias | Miller two-stage op-amp, NMOS LVT input pair, continuous-time CMFB |
| towthomas_biquad | inp inn outp outn vcm ibias_a ibias_b dinp dinn gain1 gain0 | two op-amps, res_high_po and MIM; dinp, dinn are op-amp A's virtual grounds |
| input_segments | inp inn outp outn gain1 gain0 | the biquad's input resistor as eight 12 kohm segments a side with seven dummies, LVT switches in their own wells and a static decoder; gain[1:0] of 0, 1, 2, 3 gives 12, 6, 0 and -6 dB |
| offset_canceller | sensep sensen injp injn preamble en rst ibias vcm | resistive V-to-I, subthreshold common-gate stage, switched MOS and MIM integrating capacitance, hand-off buffers, switchable output pair, bias diodes buffered onto the current sources, and the start-up presets that act while rst is high |
| ota_folded_cascode | inp inn outp outn cmfbp cmfbn ibias | gain-boosted folded cascode with its two boosters; cmfbp is the CMFB control input, cmfbn the bias it refers to |
| sc_cmfb | outp outn cmfbp cmfbn vcm p1 p2 p1b p2b | switched-capacitor CMFB of one OTA |
| sc_biquad | inp inn outp outn p1 p2 p1b p2b p1eb p2eb rst vcm vcmi ibias_1 ibias_2 | two OTAs with fixed output capacitors of 16 and 10 units per side, OTA 1's dummy pair of 5 units per side (on its virtual grounds on p2, floating on p1), their SC CMFBs, switches, capacitors of 50 fF units and reset switches; drawn |
| track_hold | inp inn outp outn trkeb | LVT transmission gates with half-size dummies and 0.5 pF hold capacitors, driven from the early phase p1eb through their own inverters |
| clock_phases | clk rst p1 p2 p1b p2b p1eb p2eb | non-overlapping two-phase generator; p1eb, p2eb are the early phases, active low |
| bias | iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc | 10 uA mirrors from iref, vcm and vcmi dividers |
| mode_sequencer (`rtl/`) | clk rst_n gain_strobe gain_in[1:0] hold_cycles[11:0] preamble gain[1:0] | preamble high for hold_cycles clock cycles after reset and after each strobe, and gain loaded from gain_in on the same edges |

gain1 and gain0 are static CMOS levels, and code 0 (both low) gives the
specification's 12 dB. Each bias output sources 10 uA into the consumer's
diode-connected NFET. The
input common mode is vdd/2 within 0.1 V, driven through 100 ohm per side, and
the output drives 0.5 pF per side. While rst is high the phases hold p1 high,
the SC integrators' virtual grounds are tied to vcmi and each OTA's outputs to
its own CMFB control node, the DOC's integrating capacitance is reset, and
the mode sequencer holds preamble high. The sequencer's reset is asserted
asynchronously and released through two flops on clk, and gain_strobe passes
two flops before its rising edge is taken; it must be high for at least one
clock period and 0.2 ns, and a new strobe restarts the count.

## Layout

The SC biquad core (cell sc_biquad: both OTAs with their boosters and bias
branches, both SC CMFBs, the five switch networks, OTA 1's dummy pair, the
reset switches and every capacitor) is drawn by the klayout.db scripts under
`layout/`, with devices built from the kit's layers. `layout/sc_biquad.py`
stacks the blocks and routes them with straight hand-placed wires, and `make
layout` writes `build/gds/sc_biquad.gds`.

| Script | Draws |
|---|---|
| `layout/devices.py` | MOSFET rows with fingers, taps, via stacks, res_high_po |
| `layout/ota.py` | ota_folded_cascode, one function a section: bias branches, NMOS sinks, cascodes, folding sources, tail and input pair, boosters |
| `layout/switches.py` | sc_switches_a, sc_switches_b, sc_cmfb, sc_reset and sc_side_switch (one PMOS switch beside a switch network) |
| `layout/capacitors.py` | the 50 fF MIM unit and the arrays sc_caps1 and sc_caps2, each pair common-centroid about its half with a ring of dummy units |
| `layout/sc_biquad.py` | the core |

### Floorplan

Every block is centred on one vertical axis, with the p side on the left and
the n side on the right, so the two halves of the core are mirror images.
The blocks are stacked from the bottom edge up in this order, and each faces
the block it shares most nets with across a routing channel:

| Block | Faces |
|---|---|
| sc_caps1 (CA, C1, C4, CC1, CD) | S1 |
| S1, turned over, with the dummy pair's switches beside it | sc_caps1 below, S4 above (clocks) |
| S4, with OTA 1's PMOS virtual-ground resets beside it | OTA 1's inputs |
| OTA 1, turned over | S4 below, CMFB 1 above (bias and CMFB nets) |
| CMFB 1, turned over | OTA 1 |
| sc_reset (inverter and output resets) | CMFB 1, CMFB 2 |
| CMFB 2 | OTA 2 |
| OTA 2 | CMFB 2 below, S5 above (inputs) |
| S5, turned over, with OTA 2's PMOS virtual-ground resets beside it | OTA 2 below, S6 above (clocks) |
| S6 | sc_caps2 |
| sc_caps2 (CB, C5, C6, C2, CC2), turned over | S6 |

A net that two channels share runs on a met3 trunk beside the blocks it
passes, a mirrored pair of trunks for a net on both sides. The virtual
grounds get the trunks nearest the OTAs, then the outputs, the capacitor
plates and the input, and signal trunks are kept 2.4 um apart. The clock
phases, bias currents, vcm, vcmi, rst and the supplies enter on tracks along
the bottom edge and run up on the outermost trunks, away from the virtual
grounds. The switch networks face their capacitors and their virtual grounds,
and their clocks meet in the channel between two networks. Every port is a
metal label in the top cell.

The halves differ only where a pair crosses over (the OTAs' inputs onto the
virtual grounds, the outputs into S4 and S6 and the input into C2, each on two
tracks of one channel), in the OTA's bias branches, in the reset inverter's
rstb lane and in the pin of cmfb2. `make layout` prints the drawn area that
differs from its mirror image, 1,257 of 91,186 um2 summed over the layers (`make layout` on d266136)
(26,067 of 85,543 um2 in the previous row floorplan). The core measures 134.7 by 672.7 um
(90,632 um2, the figure sc_biquad.area_um2 of `signoff run
signoff/sc_biquad.toml`), against the plan's target of 0.05 mm2. The width
is set by sc_caps1 (101 um), which every bus trunk passes.

![Layout of the SC biquad core](doc/sc_biquad_layout.png)

`scripts/layout_png.py` draws the picture above from `build/gds/sc_biquad.gds`.

### Capacitor and device tables

The unit count of every capacitor pair is the table CAPACITORS in
`layout/capacitors.py`, and `make layout` compares it with the MIM instances
of `design/sc_biquad.sp` and prints each difference. A change of units in
the netlist is drawn after the same change in the table. The OTA's main
branch (tail, input pair, folding sources, cascodes and sinks) takes its
finger counts from the widths in `design/ota_folded_cascode.sp`, so a change
of W and nf there is drawn with no edit. The booster and bias rows are drawn
for the counts in the device table of `layout/ota.py`, which `make layout`
compares with the schematic.
Each array's ROWS entry sets its unit rows, which set its width.

### Checks and extracted figures

`signoff/sc_biquad.toml` judges the core alone: DRC in KLayout and Magic, LVS
against `design/sc_biquad.sp`, and the row sc_rejection_11mhz from the bench
sc_tones on the extracted netlist. Its fault `tests/faults/c2_unit.patch`
leaves a unit of C2 off each side of the array, which LVS must catch. The figures
below come from `signoff run signoff/sc_biquad.toml` in the CI run of
d266136 (SIGNOFF PASS, DRC and LVS clean, the fault caught by LVS). On
f4262e1, before the track-and-hold moved to the early phase, sc_tones gave
41.81, 44.70 and 42.99 dB.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SC biquad alone, 1 MHz over 11 MHz (sc_tones, extracted, 32 dB or more) | 40.59 dB | 41.98 dB | 42.18 dB |

The extracted wiring capacitance of each net, every capacitor of Magic's
merged netlist on that net summed (`make wiring`), is given below for the
row floorplan of commit 054dfc6 and for this one on commit f4262e1. The
middle column is this floorplan
drawn for the previous netlist (OTA 1's fixed capacitors at 32 units, no
dummy pair, sc_caps1 in 12 rows), a scratch run of 23 December 2026.

| Net | Row floorplan | Stack, previous netlist | Stack |
|---|---|---|---|
| g1a, g1b | 281.2, 283.8 fF | 241.3, 242.6 fF | 279.3, 281.0 fF |
| g2a, g2b | 293.5, 292.9 fF | 228.1, 228.6 fF | 228.1, 228.6 fF |
| v1p, v1n | 424.3, 419.7 fF | 459.0, 459.5 fF | 368.1, 368.6 fF |
| outp, outn | 347.1, 355.3 fF | 360.4, 358.9 fF | 360.4, 358.9 fF |

Most of it lies inside the arrays, where each top plate meets the vss mesh
and the bottom plates of its neighbours (g1a takes 100 fF to vss and 78 fF to
v1p, and C2's bottom plates give inn 33 fF to outp). The outputs run the
length of the core, because v1 feeds S5 in the upper stage and out feeds S4
in the lower one.

The channel's configuration gives sc_biquad and ota_folded_cascode their
layouts, so every bench that holds them simulates their extracted netlists
(capacitance only). Magic writes each finger as its own transistor, so
`scripts/merge_fingers.py` merges parallel fingers into multi-finger devices
first; the merged netlist is the one simulated.

## Model

`model/hybrid_filter_model.sv` is a real-number SystemVerilog model of the
channel for chip simulations, one module a section. Its signal ports are real
(inp, inn, outp, outn as node voltages) beside the logic inputs clk, rst,
preamble, doc_en and gain[1:0], and its parameters are real module
parameters. The front end has its own gain, pole, f0 and Q at each gain
code, and a change of gain takes effect at the next step of the model.

| Section | Model |
|---|---|
| Passive pole and Tow-Thomas biquad | one three-state continuous-time system a gain code, trapezoidal rule at 16 steps a clock period |
| DOC | an integrator whose rate follows preamble, subtracted at the biquad's input, shaped by the biquad normalised to unity DC gain |
| SC biquad | the charge equations of each virtual ground at the end of each phase, with the OTAs' finite DC gain and the virtual grounds' parasitic capacitance |
| Track-and-hold | a sample of the SC biquad's output at the fall of p1, held for the period |

The bench model (`scripts/model_bench.py`, a command bench) parameterises the
model at the corner it is given from block runs through the same netlists as
the other benches: an .ac of the front end fitted as a pole times a biquad
(0.3 to 11 MHz) at each gain code, the DOC's -3 dB corner in each mode, the SC biquad's
capacitors read from the extracted core with the MIM unit measured at that
corner, each OTA's DC gain from the extracted OTA, and each block's offset.
It writes `model_params.txt` into its run folder, runs the model in Icarus
with the channel bench's multitone and with 38 tone pairs from 0.3 to 4 MHz,
and prints gd_variation_ns and model_cutoff_mhz. It then runs the transistor
channel at the same corner and prints cutoff_error_pct. The model is run
again at gain codes 1 to 3, and the lowest and highest cutoff, the lowest
rejection at 11 MHz and the largest group-delay variation over the four codes
are printed. At tt the bench also runs the transistor channel at code 3
(-6 dB) with its tones scaled up eight times, so that the output level stays
the same, and prints cutoff_error_code3_pct. The transistor channels start
first and run beside the block runs and the model. That run is 2.45 us
long, with the analysis window from 0.45 us, because the fault doc_select
reruns the whole bench at every corner; at tt its cutoff is 4.45627 MHz
against the channel bench's 4.45607 MHz (CI run of d266136).

The model runs about 2,000 to 3,000 times faster than the transistors: in
the CI run of d266136 the model bench's model_speed_ratio, the ratio of CPU
time a simulated microsecond of the same multitone on the transistors and on
the model, was 2,081 to 2,992 over the corners.

You can run the model alone from a parameter file:

    python3 scripts/model_run.py tests/cases/model_params_nominal.txt build/model --code 0
    python3 scripts/channel_measure.py build/model/multitone.dat
    python3 scripts/model_measure.py build/model/group_delay.dat

## Mode sequencer

`rtl/mode_sequencer.sv` drives the DOC's preamble input and the gain code of
the first biquad.

| Pin | Direction | Function |
|---|---|---|
| clk | input | the 80 MHz sampling clock |
| rst_n | input | active-low reset, asserted asynchronously and released through two flops on clk |
| gain_strobe | input | gain-change strobe from another clock domain; its rising edge passes two flops |
| gain_in[1:0] | input | gain code from the receiver's gain control, sent with gain_strobe and not synchronised |
| hold_cycles[11:0] | input | preamble length in clock cycles, static while a count is loaded |
| preamble | output | high for preamble mode |
| gain[1:0] | output | gain code of the first biquad, 00 while rst_n is low |

preamble is high while rst_n is low and falls hold_cycles cycles after the
third rising clk edge that follows the release of rst_n. After each rising
edge of gain_strobe it rises on the third clk edge and stays high for exactly
hold_cycles cycles. A strobe during a count restarts it, hold_cycles of 0
gives no preamble after a strobe, and gain_strobe must stay high for at least
one clock period and 0.2 ns.

gain loads from gain_in on the same edge as the count, which is the third
clk edge after the release of rst_n and the third after each rising edge of
gain_strobe. It loads whatever preamble and hold_cycles are, so a strobe
during a count and a strobe with hold_cycles of 0 both change the gain, and
the code present at reset release is taken. When preamble rises it rises on
the edge on which gain changes. You must hold gain_in for three clock periods
after gain_strobe rises, or after rst_n is released. The sequencer samples
gain_in on the edge before the load edge, so that window leaves a clock
period of margin on each side.

| gain[1:0] | Gain of the first biquad |
|---|---|
| 0 (reset) | 12 dB |
| 1 | 6 dB |
| 2 | 0 dB |
| 3 | -6 dB |

The bench sequencer (`scripts/sequencer_bench.py`) runs the self-checking
testbench `tb/mode_sequencer_tb.sv` in Icarus and Verilator: reset releases
and strobes at random phases of clk from fixed seeds, strobes of the minimum
width, every change of gain code, hold_cycles of 0, 1 and 4095, long strobes,
strobes during a count (with hold_cycles of 0 too), reset during a count and
gain_in changing with no strobe. Each strobe and reset release brings a new
gain code that is replaced by another three periods later. The testbench
makes 1,074 checks of the preamble count, of the gain code and of the latency
of both from each strobe and reset release. The reset test
`tb/mode_sequencer_reset_tb.sv` runs in Icarus and counts every unknown
output bit (preamble and both gain bits) from the first clock edge after
reset.
The bench sequencer_flow (`flow/run_flow.sh`) takes the RTL through the
kit's stock OpenROAD flow on sky130hd at 80 MHz with a 5% derate, then times
the routed block with the slow and the fast Liberty one at a time and prints
the routing violations and the worse of setup and hold at each corner. The
fault `tests/faults/count_short.patch` loads the count one short, and
`tests/faults/gain_on_preamble.patch` loads gain only when preamble rises.
The testbench must catch both.

## Documents

- `doc/datasheet.md`: the user's guide to the IP, with its pins, modes,
  electrical characteristics and main curves.
- `doc/design_review.rst`: the cases found in the plan, their fixes and the
  row, test or run that covers each.
- `doc/design_notes.rst`: the design failures met so far, with cause and fix.
- `doc/runs/`: recorded runs (on-resistance sweep, headroom listings,
  mismatch runs, training tones, early reset release, CPU time, the channel
  response over 30 tones).
