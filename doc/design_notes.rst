Design notes
============

Each failure below was met while the channel was built and its SC biquad core
drawn. It gives the cause and the fix, so you do not meet it again. Each
figure says whether it comes from the schematic (transistors with estimated
wire loads) or from the extracted core (capacitance only). Where a note names
a bench, row or recorded run, the figure comes from it; the other figures come
from scratch runs of the named bench with the change described, which are not
kept in the project.

Channel and switched-capacitor biquad
-------------------------------------

Switches that did not conduct at ss_cold
   The first SC biquad used standard-Vt NMOS switches on vcm and small LVT
   transmission gates. The on-resistance sweep at ss_cold and 1.62 V gave
   17.6 kohm for the NMOS at vcm and 1.8 kohm for the gate, so a 0.45 pF
   capacitor could not reset in a half period. Standard NMOS at 0.8 V has
   almost no overdrive at 0 C with body effect. The signal gates became LVT
   devices of 10 um and 20 um, and vcm is switched by gates too. The sweep is
   kept as the recorded run ``switch_ron``.

NMOS switches on the virtual grounds
   The OTAs have NMOS input pairs and need an input common mode vcmi of
   0.68 vdd (1.10 V at ss_cold). An NMOS switch there is off. The
   bottom-plate and virtual-ground switches are LVT PMOS, so clock_phases
   delivers the early phases active low (p1eb, p2eb) instead of p1e and p2e.

vcm pumped to 1.5 V by the capacitor network
   In the first whole-channel run the output was 20 mV peak instead of 0.3 V.
   vcm had risen to 1.5 V. The left plates of the 3.3 pF of switched
   capacitors were reset to vcm every period, a switched conductance of about
   260 uS against the 44 uS of the vcm divider, so any common-mode error of
   the OTAs was amplified about six times onto vcm. The OTAs' common-mode
   feedback then followed vcm up until they saturated. The reset phase now
   shorts the two left plates of each differential pair together instead,
   which needs no reference, and the network draws no current from vcm.

vcm and vcmi moved by the reset switches and the bottom-plate switches
   During rst the OTA outputs are held at vcm through the reset switches,
   and their standing imbalance pulled vcm from 0.81 V to 0.67 V at 1.62 V.
   In operation the charge that the PMOS bottom-plate switches inject into
   the virtual grounds pulled vcmi 80 mV low. Both dividers are now 30 kohm
   (60 uA each). In whole-channel runs vcm is then within 3 mV of vdd/2 and
   vcmi within 30 mV of 0.68 vdd at tt and ss_cold.

Non-overlap under 0.3 ns at ff_hot
   The first clock generator gave 0.20 ns of non-overlap at ff_hot. Two
   long-channel inverters ahead of each phase's chain raised it to 0.33 ns at
   ff_hot (0.42 ns at tt, 0.60 ns at ss_cold), with the early phases leading
   by 0.23 to 0.42 ns.

Whole-channel transient over 4 CPU-minutes
   With a 0.1 ns print step ngspice's maximum step was 0.1 ns, and the 3.2 us
   channel run took 4 min 47 s of CPU. A 1 ns step leaves the step to the
   error control and the clock edges. It moved the gain by 0.02 dB and the
   cutoff by 0.1%, and the recorded run channel_cpu takes 216 s.

Two-stage op-amp
----------------

No room for a PMOS input pair
   At ss_cold a PMOS pair's source would need 1.6 V. The pair is NMOS LVT
   (W=60 L=0.5, weak inversion), and every NMOS mirror runs at 0.5 uA/um,
   so the tail keeps 52 mV over its Vdsat with the input common mode 0.1 V
   low.

Open-loop gain of 47 to 52 dB
   The LVT PMOS loads at L=0.5 have an Early voltage of about 4 V, and the
   second stage drives 4.2 kohm. An NMOS cascode on the pair and loads at
   L=1 raised the gain to 60 dB at tt (57 dB at ff_hot).

Common-mode feedback with 29 deg of margin, and a second operating point
   The first CMFB crossed at 70 MHz with a pole near 80 MHz at its control
   node. Split, degenerated CMFB tails and a diode at half the load current
   moved the crossover to 30 to 45 MHz, with 58 to 74 deg. A fixed share of
   the load gave a second operating point with the outputs at vss, so the
   whole load stays under CMFB control.

Tow-Thomas f0 17% low with ideal values
   At about 300 MHz of gain-bandwidth the ideal values gave f0 10.8 MHz and
   Q 1.0. The capacitors (1.01 pF) and the damping resistor (5.74 kohm) were
   pre-distorted from in-place runs for 13.0 MHz and Q 0.80 at tt.

Op-amp B's margin at ff_hot
   B sees a feedback factor near 1 into the SC biquad's sampling load. A
   smaller cascode, pair and driver with Cc 0.40 pF and Rz 1.3 kohm gave
   57.8 deg. The cost is gain-bandwidth of 287 to 297 MHz at ss_cold
   (opamp_loop bench), under the 300 MHz budget (no specification row).

Gain-boosted OTA and SC CMFB
----------------------------

Bias that latched at zero current
   A Sooch mirror whose cascode bias needed itself solved to zero current.
   The bias is now a chain of plain mirrors with a resistor for the cascode
   voltage, so nothing depends on a loop.

Mirror ratios 27% high
   Wide devices and the 2 um unit sat in different model bins. Every mirror
   device now uses the unit finger with nf.

Folding node starved in slewing
   With the folding current below half the tail current the PMOS folding node
   dropped 0.4 V and the booster took 10 ns to recover. The folding sources
   now carry 0.7 mA against a 0.66 mA tail.

Booster pole and booster margin
   The PMOS booster's own cascode put a pole near 600 MHz and cut OTA 1's
   margin to 46 deg. More current in its folding branch fixed it; more tail
   current instead made the booster loop unstable.

Common mode 150 mV high at ss_cold
   Standard NMOS CMFB switches on nodes near 0.8 V did not refresh the
   capacitors at ss_cold. They are LVT.

Headroom of the bias and cascode devices
   The headroom listing at ss_cold found the bias sink XMB3 at 48.5 mV and the
   PMOS cascodes at 50.0 mV, because the resistor drops follow the
   high-resistor corner. The cascode-bias resistor went from 22 to 21.3 kohm
   and the PMOS folding-node resistor from 27 to 24 kohm.

OTA loads taken in the wrong phase
   The first ota_loop bench loaded each OTA with the next stage's capacitors
   while it integrated, but those capacitors reach an OTA's output only in its
   other phase. With the loads that the switches really give (OTA 1 holding on
   p2 with a bare virtual ground and C5 on its output, OTA 2 holding on p1 with
   C4, C6, the track-and-hold and the ADC on its output) OTA 1 had 27.0 deg
   while holding at tt on the schematic. The bench now runs each OTA in both
   phases with their own loads and CMFB phase, and each OTA has a fixed output
   capacitor of whole 50 fF units: 28 units per side on OTA 1 and 8 on OTA 2.
   On the schematic the margins are then 57.2 deg or more and the boosters'
   45.9 deg or more at tt, ss_cold and ff_hot (rows ota_pm, ota_pm_hold,
   ota_booster_pm, ota_booster_pm_hold).

The bench's CMFB law hid the ss_cold margins
   With 1.5 times the OTA bias the ota_loop bench stopped reading margins at
   ss_cold, because its stand-in for the SC CMFB (cmfbp following the output
   common mode with a gain of 1) left the outputs 91 mV from vcm. The SC CMFB
   integrates that error to zero, so the stand-in now has a gain of 20 and the
   outputs sit within 5 mV of vcm at every corner.

Settling slower than the loop crossover predicts
   The first settling runs at ss_cold gave 0.73% for OTA 1 on p1 and 1.83% for
   OTA 2 on p2 in a 4.8 ns window on the schematic. Each charge transfer runs
   through a transmission gate (900 ohm at ss_cold, recorded run switch_ron)
   and a PMOS on the virtual ground (656 ohm), about 0.7 ns with 0.45 pF.
   Doubling both switches took OTA 1 to 0.07% and OTA 2 to 0.85%, and tripling
   them changed nothing more. The late phase now closes one gate after the
   early one instead of three slow gates after it, which adds 0.2 ns to each
   window. More OTA current was tried and dropped: 1.5 times the bias met
   0.1% at ss_cold but took the boosters to 34 deg at ss_cold and the power to
   14 mW, and 1.25 times still left the boosters at 42 deg. On the extracted
   core with its larger output capacitors the error is 0.42% at tt, 2.1% at
   ss_cold and 0.15% at ff_hot (bench ota_settle), so settling stays open
   (row ota_settling). At ss_cold the extracted core's errors fall with a time
   constant of about 0.9 ns (OTA 1 on p1) and 1.0 ns (OTA 2 on p2) after
   about 2 ns of slewing, and reach 0.1% only 6.9 and 7.7 ns after the phase
   opens (scratch run of bench ota_settle with each phase held, 23 December
   2026). Meeting 0.1% in the 4.8 to 4.9 ns windows needs the whole response
   1.4 to 1.6 times faster at the same margin, and more current alone cannot
   give that within the booster margins and the 14 mW.

Settling held back by the boosters and by gm per milliwatt
   A fourth attempt searched the drawn OTA's own freedom: scratch runs of
   bench ota_settle at ss_cold on the extracted core with its netlist edited
   (38 configurations, each phase held in turn, 23 December 2026); each
   figure is the worst of OTA 1 and 2 in p1 and p2 unless one is named.

   * The settling is linear: with the tone at 0.15 instead of 0.5 the worst
     error stays 0.59% against 0.50% (main branch at 1.5 times, below), so
     slewing does not set it.
   * OTA 2's loop, taken in the extracted core with the phases frozen in p2
     and a probe at its input gates, crosses over at 316 MHz with 92 deg;
     bench ota_loop gives 421 MHz and 59 deg on lighter loads, since the
     drawn core puts about 290 fF of wiring on each virtual ground and 350 to
     420 fF on each output. A charge step into that frozen loop rings at
     about 530 MHz with a damping ratio near 0.35, where the boosters' loops
     cross over (377 to 548 MHz, 46.5 deg in bench ota_loop). With 200 fF on
     each cascode gate the step decays without ringing.
   * The main branch at 1.5 times (m=1.5 on tail, pair, folding sources,
     cascodes and sinks; boosters as drawn) with 24 and 6 output units gives
     0.50% (OTA 2 in p2) and 0.39% (OTA 2 in p1); OTA 2 at twice gives 0.26%.
     By the supply currents, 1.5 times costs about 2.5 mW, which would take
     the power at tt to about 13.9 mW.
   * On top of that, 100 to 500 fF on the PMOS or NMOS cascode gates of one
     or both OTAs, 1.5 or 2 times the PMOS boosters' current and 20 to 32 and
     4 to 10 output units gave at best 0.21% (300 fF on the NMOS and 200 fF
     on the PMOS cascode gates): slowing the PMOS cascodes' boosters settles
     OTA 2 (0.08% in p1) but leaves a slow tail in OTA 1 in p1 (0.21%), and
     capacitance on the NMOS cascode gates alone changes little. Read 0.3 ns
     later, as a clock generator with a faster late phase would allow, the
     best worst case is still 0.16%.
   * At the drawn power, a tail and pair at 1.5 times with the folding
     sources as drawn and the sinks cut to 0.54 times (the cascodes then
     carry 0.2 mA instead of 0.37 mA) gave 0.87 to 1.1% with 24 and 6 output
     units, and 0.39% with 200 fF on every cascode gate: the cascodes' lower
     gm brings the folding poles down.
   * Cutting 60% of the drawn wiring to vss on the virtual grounds, outputs
     and right plates takes the worst error only from 2.11% to 1.70% as
     drawn, and from 0.50% to 0.43% at 1.5 times.

   The row needs an OTA that gives more gm per milliwatt than a folded
   cascode, whose folding branch draws the tail current a second time, and
   boosters whose loops settle clear of the main loop in both directions.
   That is a new OTA and a new drawing, so ota_settling stays open with its
   figures from the CI run of 238e046 (0.42%, 2.11% and 0.15%).

Booster damping, OTA 1's dummy and a shorter non-overlap
   Three further attempts followed the plan for the booster loops, OTA 1's
   compensation and the clock. Each figure below comes from a scratch run of
   23 December 2026 of bench ota_settle at ss_cold on the extracted core,
   with Magic's merged netlist edited to the new booster sizes, dummy pair
   and fixed-capacitor count (the layout is to follow it), unless a row says
   otherwise. Each entry gives the error at the end of the window and the
   tail time constant (settle_tau_ns).

   ========================================  ============  ============  ============  ============  =====
   Circuit                                   OTA 1, p1     OTA 2, p1     OTA 1, p2     OTA 2, p2     Worst
   ========================================  ============  ============  ============  ============  =====
   As drawn (32 fixed units, no dummy)       1.35%, 0.84   1.13%, 1.10   0.22%, 1.14   2.11%, 1.43   2.11%
   1: damped boosters, dummy 10, fixed 4     0.52%, 1.71   1.40%, 1.22   0.26%, 1.18   2.38%, 1.47   2.38%
   2: damped boosters, dummy 7, fixed 12     0.31%, 1.99   1.32%, 1.22   0.26%, 1.17   2.34%, 1.49   2.34%
   2 with the drawn boosters                 0.36%, 1.84   1.27%, 1.23   0.26%, 1.19   2.45%, 1.48   2.45%
   2 with every signal switch doubled        0.69%, 1.67   1.26%, 1.24   0.28%, 1.22   2.32%, 1.49   2.32%
   3: as 2, one slow clock stage less        0.18%, 2.00   1.56%, 1.21   0.25%, 1.18   2.19%, 1.47   2.19%
   3 with dummy 4, fixed 20                  0.25%, 1.47   1.45%, 1.18   0.24%, 1.16   2.14%, 1.47   2.14%
   3 with dummy 5, fixed 16 (kept)           0.005%, 1.89  1.50%, 1.20   0.24%, 1.17   2.14%, 1.47   2.14%
   ========================================  ============  ============  ============  ============  =====

   The damped boosters carry twice the current in each NMOS booster (40 uA
   in the tail, 20 uA left in each cascode) and 45 uA instead of 15 uA in
   the PMOS boosters' cascodes, with short mirrors at first (see Short booster mirrors below). On the schematic in
   bench ota_loop they cross over at 408 to 531 MHz with 59.9 to 67.7 deg
   at tt, ss_cold and ff_hot (dummy 7, fixed 12), against 333 to 548 MHz
   with 46.1 to 57.8 deg as drawn, so each is above its main loop's
   crossover. The error did not follow: the tail stays near 1.2 ns for OTA 2
   in both phases and for OTA 1 holding, whatever the boosters.

   The dummy helps OTA 1 integrating on p1 (1.35% down to 0.3% or less) but
   costs OTA 2 on p2. On p2 the charge of C5 is drawn from OTA 1's output,
   and 1.6 pF of fixed capacitance there supplied it at once, so with 0.8 pF
   OTA 1 must deliver it through its own loop. With 4 fixed units OTA 1's
   margin on p1 falls to 49.4 deg at tt, so 16 units and a dummy of 5 are
   kept, which give nearly equal crossovers (375 and 399 MHz at tt).

   One slow inverter less in each phase's delay shortens the non-overlap to
   0.307 ns at ff_hot, the least allowed, and to 0.674 ns at ss_cold (from
   0.73 ns), measured between the two late phases at 10% of the supply. The
   ss_cold window grows from 4.81 to 4.86 ns. Gate delays at ss_cold are
   about twice those at ff_hot, so 0.3 ns at ff_hot cannot give less than
   about 0.65 ns at ss_cold.

   The kept circuit gives these figures (bench ota_settle):

   ==========================================  =======  ========  =======
   Figure                                      tt       ss_cold   ff_hot
   ==========================================  =======  ========  =======
   Worst error, edited extracted core          0.48%    2.14%     0.23%
   Slowest tail, edited extracted core         1.61 ns  1.89 ns   2.36 ns
   Non-overlap (ns), edited extracted core     0.432    0.674     0.307
   Worst error, schematic                      0.083%   0.74%     0.026%
   Slowest tail, schematic                     1.34 ns  1.66 ns   0.92 ns
   Non-overlap (ns), schematic                 0.453    0.681     0.333
   ==========================================  =======  ========  =======

   On the redrawn core, with the PMOS boosters' mirrors back at L=0.5
   (Short booster mirrors, below), the CI run of d266136 gives a worst error
   of 0.20% at tt, 2.13% at ss_cold and 0.52% at ff_hot, and 0.099% to
   1.67% at the crossings (recorded run crossings).

   On the edited extracted OTA, bench ota_loop
   gives the main loops 64.5 to 67.6 deg integrating and 63.8 to 69.9 deg
   holding, and the boosters 59.3 to 66.4 deg, but their crossovers fall to
   275 to 360 MHz, 0.74 to 0.90 times their main loops' (row
   ota_booster_crossover). On the schematic the main loops have 68.2 to
   77.7 deg. Power at tt is 12.28 mW (channel bench at tt, edited extracted
   core), against 11.40 mW before.

Where the slow tail comes from
   Scratch runs of the same date at ss_cold on attempt 2's netlist, edited
   further, show what moves the tail.

   =================================================  =====  ===========
   Change                                             Worst  OTA 2, p2
   =================================================  =====  ===========
   None (attempt 2)                                   2.34%  2.34%, 1.49
   OTA 2's main branch at 1.5 times                   1.01%  1.01%, 1.33
   Both OTAs' main branches at 1.5 times              0.63%  0.63%, 2.09
   OTA 2's wiring capacitance removed                 1.73%  1.73%, 1.58
   OTA 1's wiring capacitance removed                 2.15%  2.15%, 1.28
   OTA 2's fixed capacitors from 10 to 4 units        1.74%  1.74%, 1.49
   =================================================  =====  ===========

   The error scales with the main branch's gm, as if the main loop crossed
   over near 130 MHz in place, while the tail below about 0.2% decays with 2 to 3 ns
   and does not follow the boosters, the switches or the OTAs' current.
   With both main branches at 1.5 times, OTA 2's error on p2 falls with
   0.8 ns down to 0.2% and then with that slow tail. Reaching 0.1% in the
   4.86 ns window at ss_cold needs that fast part about twice as fast as
   drawn, which is twice the gm per milliwatt of the main branch (about
   2.8 mW per OTA at tt), and the slow tail gone as well. The folded
   cascode cannot give that factor of 2 within 14 mW, so ota_settling and
   ota_settle_tau stay open.

Short booster mirrors that doubled the offset spread
   The damped PMOS boosters first had mirror loads of W=2 L=0.15, for a
   mirror pole well above their crossover. In the CI run of commit 7022916
   on the redrawn core the offset yield fell to 27 of 30 with a sigma of
   10.2 mV (31.3 mV in sample 23). Sample 23 rerun with one block's mismatch
   off at a time (the offset_outlier bench, scratch run of 23 December 2026)
   gave 2.6 mV with OTA 1 quiet and 10.0 mV with only OTA 1's boosters
   quiet, and 30 samples of bench ota1_offset on the schematic gave an
   input offset sigma of 2.86 mV against 1.94 mV before. A booster's offset
   moves its folding node, and the folding sources and sinks sit close to
   the edge of saturation there, so their current follows it. The loads are
   back at W=2 L=0.5, which gives 2.04 mV (recorded run ota1_mismatch) and costs little
   margin: on the redrawn, extracted OTA the boosters keep 55.4 deg or more
   and the main loops 59.6 deg or more at tt, ss_cold and ff_hot (bench
   ota_loop, scratch run of the same date).

The drawn OTA's folding nodes
   Extracted, each PMOS folding node of the first drawn OTA carried 142 fF of
   wiring on top of about 300 fF of devices, so the non-dominant pole fell and
   the OTA's margin at tt dropped from 64 to 48 deg integrating and from 62 to
   45 deg holding (bench ota_loop on the OTA's extracted netlist). Most of it
   sat inside the finger rows, where every drain strip ran full length on met1
   beside the source strips, and in channel tracks across the cell. The drain
   strips of the folding sources, the pair and the sinks now carry current on
   li1 and keep met1 only under their own track, the fold tracks across the
   channels are gone, and the boosters' sense spines land directly on the fold
   rows. The folding nodes fell to 78 fF and the margins came back to 57.1 and
   54.9 deg. Output capacitors of 32 units on OTA 1 and 10 on OTA 2, up from
   28 and 8, then give 56.1 deg or more at tt, ss_cold and ff_hot on the
   extracted OTA, at a cost in settling. Note that the li1 drain strips of the
   pair carry 40 to 60 uA each, which the kit's current-density rules must be
   checked against.

Capacitor ratios on whole units
   Rounding every capacitor to 50 fF units (C6 from 0.32 to 10/30 of CB and C2
   from 0.14 to 4/30) moved the channel's cutoff at tt from 4.456 to 4.401 MHz
   and its rejection at 11 MHz from 46.3 to 37.6 dB on the schematic, because
   the zero pair depends on C1 C5 / (CA C2). CA of 32 units and C6 of 9 units
   put the zero pair back: 4.466 MHz and 44.4 dB (channel bench at tt, with
   the estimated wire loads still in place).

vcm pulled to 1.0 V in reset
   The reset switches tied the OTA outputs to vcm while the OTAs ran on their
   nominal sink currents, so vcm carried the difference and sat 100 mV high.
   They now tie each OTA's outputs to its own CMFB control node, which makes
   the steered sinks diode-connected and sets the common mode from inside the
   OTA. During reset vcm is now 0.06 mV from vdd/2 at tt and 1.34 mV at
   ss_cold on the extracted core (row vcm_reset in the CI run of commit
   b5e81ad).

Drawn core
----------

Block labels joined nets in the assembly
   Each block carries its own port labels (outp on the CMFB is v1p in the
   core, inp on OTA 1 is g1b). Flattened for extraction, these would name or
   join the wrong nets, so the assembly removes every label below the top
   cell and labels only the core's ports.

OTA supply reached only at its rails
   The first assembly dropped its vdd lanes onto the OTA's supply spines at
   the cell's bottom edge, where the spines do not reach, so LVS found each
   OTA's vdd as a floating well. The lanes now run up to the OTA's rails,
   where the spines meet them.

Extracted transients seven times slower
   Magic writes every finger as its own transistor, 1,128 of them in the core
   against 195 merged, and one channel run at tt on the extracted core took
   1,094 CPU-s against 233 s with the fingers merged. The merged netlist gave
   the same cutoff within 0.06% and the same rejection within 0.01 dB
   (recorded runs channel_flat and channel_cpu), so every bench simulates the
   merged one (scripts/merge_fingers.py).

Booster loops on the extracted OTA
   With the OTA's layout key, ota_loop stopped with an unknown subcircuit,
   because the extracted OTA is flat and the bench broke the booster loops
   inside the schematic's core and booster subcircuits. make extract now
   writes a copy of the merged extracted OTA in which the gate of each
   outp-side cascode is cut from its booster's output net
   (scripts/probe_boosters.py), and the bench breaks the loops there. The
   booster's output keeps all its wiring. On the drawn OTA the boosters then
   cross over at only 183 to 230 MHz with 50.3 to 53.8 deg, against 333 to
   548 MHz on the schematic (bench ota_loop at tt, ss_cold and ff_hot,
   scratch run of 23 December 2026), because the wiring of each booster
   output adds about as much capacitance as the cascode gate. Keep those
   nets short in the redrawn OTA.

Stacked core over 0.1 mm2
   The first mirror-symmetric stack measured 185.7 by 639.2 um (0.119 mm2),
   because sc_caps1 in 8 unit rows is 152 um wide and every bus trunk passes
   it. sc_caps1 took 12 or 13 rows and sc_caps2 10 rows, both 101 um wide, and
   the core measures 0.091 mm2. Rows also move the wiring inside an array:
   sc_caps2 in 8 rows gave g2a 291 fF against 246 fF in 10 rows (scratch
   runs of 23 December 2026, make extract).

No plan for sc_caps1 in 12 rows
   With the dummy pair at 5 units and OTA 1's fixed capacitors at 16, the 71
   units of a half found no column plan in 7 columns, because the 13 spare
   units could share no column with v1p or dp, whose other plates are vss,
   and the array grew to 9 columns (127 um). A spare unit may now share a
   column with such a net before the half is widened, and sc_caps1 takes
   11 rows in 7 columns (101 um).

Clock lanes crossed between two switch networks
   S5 and S6 face each other across their clock channel, and sc_switches_a
   places p1 and p2 where sc_switches_b places p2 and p1, so no order of one
   track a net kept every lane clear. Where no order exists, a channel now
   gives each net a lower track for the lanes from below and an upper one for
   the lanes from above, joined by the net's trunks.

Via cuts merged on a shared virtual ground
   The array's and the switch network's g1a lanes landed 0.2 um apart on one
   track, and their via2 cuts merged into one (KLayout via2.1a_b, 8 places).
   Only one via is now dropped for a net within 0.6 um.

Via pads closer than the met3 spacing
   A met3 pad on a via2 grows to 0.61 um for its minimum area, so on tracks
   0.9 um apart the lanes of two nets 0.23 um apart left 0.29 um between
   their pads (met3.2 at the reset's g1b and CMFB 2's cmref2). Tracks are now
   1.0 um apart.

Trunks side by side
   With trunks 0.9 um apart, inn ran beside outp for 380 um and gave it
   51 fF. Signal trunks are now 2.4 um apart, which leaves 33 fF between inn
   and outp, mostly between C2's and CB's bottom plates inside sc_caps2, and
   spacing of 4 or 5 um changed no net by more than 1 fF (scratch runs of
   23 December 2026, make wiring).

Virtual-ground resets in the middle of the stack
   With every reset switch in one block between the CMFBs, each virtual
   ground ran a trunk of about 230 um to it. The PMOS resets now sit beside S4
   and S5, next to their virtual grounds, and only rstb runs to the
   inverter. This took g1a from 312 to 291 fF and g2a from 245 to 228 fF,
   with the dummy pair at 10 units (scratch runs of 23 December 2026, make
   wiring).

Booster cascode implants too close
   With three fingers each, the PMOS booster's two cascode rows left their
   p implant edges 0.05 um apart (KLayout psdm.1, 4 places). One implant now
   covers both rows.

Offset canceller and bias
-------------------------

Preamble corner at the crossings
   With ff transistors and high resistors and capacitors the preamble corner
   was 0.483 MHz at 1.98 V and 0.465 MHz at 1.62 V, under the 0.5 MHz limit.
   About 280 fF of the preamble integrating capacitance is device load and
   84 fF was MIM, so the MIM went to 20 fF. The corner is now 0.529 MHz or more
   at every corner and crossing, with 0.78 dB of peaking at the most (bench
   doc, recorded run crossings).

BSIM4 bins
   Some long devices fell outside or at the edge of the model bins and
   stopped ngspice (Pclm not positive). Long current sources are stacks of
   devices of 20 um or less, and ratioed mirrors are built from identical
   units, since 7 to 21% ratio errors between bins leaked 13 uA of common-mode
   current into the virtual grounds.

Hold-buffer offset and hand-off step
   The unity-gain buffers that hold the normal-mode capacitors had 2.4 mV of
   offset with short LVT PMOS loads; loads of L=18 bring it to 0.92 mV sigma
   referred to the biquad output (scratch mismatch runs). A 5.8 kohm mode
   switch made the hand-off slower than the buffer and gave a 4.8 mV step;
   W=5 switches bring it to 0.1 to 1.6 mV for an 80 mV offset (scratch runs
   of the canceller around an ideal biquad).

Preamble peaking
   The pole at the common-gate source added phase and gave 0.84 dB of
   peaking. A 34 fF capacitor across each sense resistor brings it to 0.6 dB.

Correction range at ss_cold
   The enable switch saturated at a 0.3 V correction. Tails of 25 uA and a
   W=40 L=0.5 enable switch fixed it. With the sense common mode 0.1 V low at
   ss_cold the range still drops to about 0.1 V.

Plan's 50 kHz hand-off
   A 50 kHz low-pass into the normal-mode capacitor acquires only 25% in a
   1.2 us preamble. The buffers track at about 1.5 MHz instead, which acquires
   in the preamble but freezes part of a training tone. In the whole channel
   at tt, 50 mV lines at 1.25, 2.5 and 3.75 MHz at the biquad output leave
   an 11.9 mV switch-over step (recorded run offset_tones).

PTAT bias
   The output pair is degenerated by resistors, so a PTAT current, which
   carries the resistor corner, moved the preamble crossover over 0.56 to
   0.77 MHz against 0.60 to 0.68 MHz with a current mirrored from iref.
   ibias_doc is mirrored from iref and the PTAT generator was removed.

Canceller not ready after a power-on reset
   After a 1 us supply ramp and rst held until 0.5 us after vdd reached
   90%, the first 96-cycle preamble left 39.2, 39.5 and 39.2 mV at the
   Tow-Thomas output at tt, ss_cold and ff_hot (bench offset_powerup), and
   the integrator's common mode still moved 46 mV/us at the end of bench
   startup at tt. pload and nsink, the gates of twelve PMOS of L=12 and
   fifteen NMOS of L=20 (about 10 and 5 pF), were pulled from the rails
   only by the 0.6 uA of their diodes and took 10 to 15 us, and the 19 pF
   normal-mode capacitors started from 0 V. The first startup bench missed
   it because it watched ibias_doc, which follows iref at once, and every
   offset bench starts from an operating point.

   Three fixes were tried on a copy of the front end with the bias block,
   ramped as in bench startup (scratch runs, not kept, schematic).

   1. Amplifiers that drove pload and nsink from their diodes' drains while
      rst or preamble was high. The stacks of 36 and 100 um have transit
      times of 0.2 to 0.6 us, so the loops rang at about 1 MHz and left
      nsink 100 mV off at the end of the preamble.
   2. Short replicas of the two diodes that preset pload and nsink while rst
      was high. They landed within 3 to 57 mV, but the stacks had been on
      for only 0.3 to 0.5 us when rst fell and were still settling, so nsink
      fell 40 mV at ss_cold and the integrator common mode stayed 60 to
      130 mV high for a microsecond.
   3. The fix kept. The reference diodes now drive only their own gates
      (pref and nref) and settle in 0.2 to 0.3 us, and two unity-gain
      buffers copy them onto pload and nsink at all times. While rst is
      high, replicas preset pref and nref, weak pull-ups turn the sink stacks
      on as the supply ramps, 0.6 uA lifts each integrating node (with
      switches across the sense resistors returning that current), and
      25 uA more tail lets the hold buffers charge the normal-mode
      capacitors before the first preamble ends.

   Without the lift or the hold-buffer boost the offset after the first
   preamble was 12 to 31 mV. The lift, the switches across the sense
   resistors and the boost act only while rst and preamble are both high,
   as after a power-on reset. In the first CI run they also acted during
   the 100 ns reset of the channel and linearity benches, which stay in
   normal mode, and left the integrator's common mode about 60 mV high on
   its 19 pF for the whole record; in-band IM3 at tt read -59.1 dBc against
   -64.8 dBc before (CI run of e77c066). Gated, it reads -63.9 dBc (scratch
   run of bench linearity at tt). The buffers' systematic offsets are 2 to 5 mV,
   1 to 3% of the 0.6 uA and common to both sides, and they add about
   0.08 mW (12.80 mW at tt). Bench startup settles in 0.61, 1.74 and
   0.57 us at tt, ss_cold and ff_hot, now waiting for the integrator, and
   the offset after the first preamble is -1.59, 0.31 and -0.95 mV (CI run
   of d051069, SC core extracted in startup). At the crossings the offset
   is -1.96 to -0.43 mV (recorded run crossings), and startup gives 0.59 us
   at ss_cold_hv and 1.51 us at ss_lowrc_lv (scratch runs of e77c066, whose
   canceller differs only in the gating of the lift). ss_cold is the tight
   corner, because ibias_doc arrives only at about 0.9 us there and the
   sink stacks then need about a microsecond to settle.

Offset yield
------------

The yield samples moved with the canceller's new devices
   Every device draws its mismatch from one sequence in netlist order, so
   the devices added to the canceller change every later draw and give new
   samples. In the CI runs of a95f026 and d051069 the yield is 29 of 30 with a sigma of
   6.5 mV, against 30 of 30 and 4.7 mV before; sample 5 gives -16.1 mV.
   The canceller before its start-up fix, with 60 unconnected dummies at
   its top, gave 30 of 30 and 5.1 mV on its own new draws. To compare on
   the same draws, samples 1 to 6 were rerun with the new devices kept in
   the netlist but tied off and the old bias connections restored: they
   gave -1.24, -0.06, -9.09, 4.09, -15.28 and 1.92 mV, against -1.58, 0.09,
   -9.87, 4.48, -16.06 and 2.71 mV in CI. With only the integrator lift,
   its sense-resistor switches and the hold-buffer boost tied off, they gave
   within 0.2 mV of the old circuit. Those three, which act while rst and
   preamble are both high, so leave about 0.4 to 0.8 mV more offset, about
   5% of it: the bench's preamble begins with the integrator's common mode
   still returning from the lift. The rest of the rise in sigma, and sample
   5, come with the new draws (scratch runs at tt and 1.62 V, not kept).

Yield sample 26 at -17.7 mV, from the input pair of OTA 1
   The offset yield holds at 29 of 30 because sample 26 gives -17.7 mV,
   already at the end of preamble. signoff seeds sample k with
   ``.option seed=k``, so the command bench offset_outlier rebuilds that
   sample's deck alone with seed 26. It copies the kit's device models with
   a parameter device_mm on each device subcircuit that scales the mismatch
   term, which switches off single devices of the flat extracted core, and
   it gives ``mismatch_factor=0`` to an instance of a schematic block, which
   reaches every kit device below it. Every random draw is still made, so
   the other devices keep theirs. In a deck of four diode-connected
   transistors, switching off one of them by either route left the other
   three's voltages unchanged to seven digits (scratch run). With nothing
   switched off the sample gives
   -17.743 mV, as in the yield run (-17.7 mV), and with everything switched
   off -0.35 mV.

   .. list-table:: Sample 26 with one block's mismatch switched off (recorded runs offset_outlier and offset_outlier_ota1, extracted core)
      :header-rows: 1

      * - Mismatch switched off
        - Output offset
        - Share of the block
      * - none
        - -17.74 mV
        -
      * - OTA 1
        - -3.30 mV
        - -14.44 mV
      * - OTA 1 input pair only
        - -5.52 mV
        - -12.22 mV
      * - OTA 1 folding sources, sinks, boosters
        - -16.90, -16.91, -17.20 mV
        - -0.84, -0.84, -0.54 mV
      * - canceller and its hold buffers
        - -15.48 mV
        - -2.26 mV
      * - SC switches and reset switches
        - -17.16 mV
        - -0.58 mV
      * - OTA 2, track-and-hold, clock phases
        - -17.63, -17.62, -17.70 mV
        - -0.12, -0.12, -0.04 mV
      * - op-amp A, op-amp B, SC CMFBs, bias, passives
        - -17.73 to -17.77 mV
        - 0.03 mV or less
      * - every block
        - -0.35 mV
        -

   The shares and the -0.35 mV left with every block switched off add up
   to the sample's offset within 0.13 mV. The block is OTA
   1 and the mechanism is the threshold mismatch of its input pair. In this
   draw the two pair devices have delvto of +2.16 mV (on g1a) and -2.67 mV
   (on g1b), so the pair's offset is 4.83 mV (scratch run of 23 December
   2026 that prints the devices' delvto from the same deck). Two design assumptions made that draw a miss. The kit's
   mismatch grows at short length (by 1.35 at L=0.18), so the 18 um2 pair has
   1.46 mV of differential sigma against the 1.1 mV that its sizing assumed.
   The SC biquad also carries OTA 1's offset to the output with a gain of
   about 2.5 (12.22 mV out for 4.83 mV in) against the 2 of C1 and C4. The
   extra half is most likely the parasitic capacitance that the switches
   put on the virtual ground each period, which was not checked separately.
   The pair's draw is 3.3 sigma, which one of 30 samples reaches with a
   probability of about 3%. With the budget's 1.1 mV and gain of 2, the
   same draw would have given about 7 mV.

   The fault is therefore in the design as much as in the dice. A pair of
   W=100 L=0.5 (50 um2) would halve its sigma to 0.73 mV and bring OTA 1 to
   about 3.7 mV at the output. The cost is about 2.8 times the gate
   capacitance on each virtual ground (about 0.18 pF more per side,
   estimated from the oxide capacitance), which slows the settling that row
   ota_settling already misses, and a new drawing of the OTA. Offset
   compensation of OTA 1 would remove the pair and folding offsets at the
   cost of switches and capacitors on its inputs and their kT/C noise. The
   mend was not made in the redrawn core, because either change puts
   capacitance or switches on OTA 1's virtual grounds and so trades against
   row ota_settling, which is already missed. It stays open (ota1_offset in
   the open items).

Offset budget from the runs
   The budget is redone from the runs. Single shares of sample 26 are not
   sigmas, so the table gives a sigma only where a mismatch run exists.

   .. list-table:: Output offset sigma at tt and 1.62 V
      :header-rows: 1

      * - Block
        - Allocation before
        - From the runs
        - Allocation now
      * - DOC, with its hand-off buffers
        - 3 mV and 1 mV
        - 2.18 mV sigma (recorded run doc_mismatch), -2.26 mV in sample 26
        - 2.2 mV
      * - SC biquad (OTA 1)
        - 3.3 mV
        - 1.94 mV sigma at the input (recorded run ota1_mismatch at commit 054dfc6, schematic OTA; 2.04 mV with the damped boosters) times a gain of 2.5 gives 4.9 mV, of which the pair alone 3.7 mV
        - 4.9 mV
      * - SC switches and OTA 2
        - none
        - -0.70 mV in sample 26
        - 0.5 mV
      * - track-and-hold
        - 1 mV
        - -0.12 mV in sample 26
        - 0.5 mV
      * - front-end residual (op-amps A and B)
        - 1 mV
        - 0.03 mV in sample 26, since the DOC removes it
        - 0.2 mV
      * - total (root sum of squares)
        - 4.9 mV
        - 5.8 mV over the 30 samples of the offset bench, 4.7 mV without sample 26 (CI run of 238e046); 5.7 mV and 30 of 30 on the redrawn core (CI run of d266136), whose new devices draw a new set of samples
        - 5.4 mV

   At 5.4 mV, 15 mV is 2.8 sigma, so a sample falls outside with a
   probability of 0.5% and two of 30 with about 1%. The yield row holds on
   that budget, but without margin against the architecture's 4 mV. Reaching
   4 mV needs OTA 1 at about 3.3 mV at the output, 1.3 mV at its input with
   the gain of 2.5. The longer pair alone gives about 4.4 mV in all, so 4 mV
   also needs larger folding devices in OTA 1 or offset compensation.

Linearity
---------

In-band intermodulation held from a kick on OTA 2's output
   With two in-band tones at 1 V peak-to-peak differential at the output,
   the worse third-order product was -52.4 dBc at tt, -46.6 dBc at ss_cold
   and -66.4 dBc at ff_hot (recorded run linearity, commit 9ba9340), while
   the gates tracked on p1 and held on p2. The same tones read at the inner
   nodes gave the results below (scratch runs of 23 December 2026 with those
   nodes saved, extracted core).

   .. list-table:: Worse in-band product at each node, before the fix
      :header-rows: 1

      * - Node
        - tt
        - ss_cold
      * - passive pole output
        - -107.4 dBc
        - -109.5 dBc
      * - Tow-Thomas biquad output
        - -66.4 dBc
        - -56.5 dBc
      * - SC biquad output, read in p2 while OTA 2 integrates
        - -63.8 dBc
        - -53.3 dBc
      * - track-and-hold output while it tracks, 0.6 ns after the clock falls
        - -55.2 dBc
        - -62.5 dBc
      * - track-and-hold output, held
        - -52.4 dBc
        - -46.6 dBc

   The track-and-hold alone does not make these products. With the clock
   generator, the ADC's 0.5 pF and a stiff two-tone staircase that steps in
   p2, it held them at -89.9 dBc at ss_cold, and at -72.7 and -68.9 dBc
   behind 1 and 3 kohm per side. A continuous two-tone source gave -72.5 dBc
   (scratch bench of 23 December 2026, schematic). Gates and dummies of
   twice the width gave -47.8 dBc in the channel, so neither the gates' own
   charge nor their on-resistance is the cause.

   The cause is the moment at which the gates opened. After the clock
   falls at ss_cold, p1eb rises at 0.96 ns, p1 falls from 1.14 to 1.41 ns
   (90% to 10%), p1b rises from 1.24 to 1.99 ns and p2 rises at 2.28 ns.
   From 1.2 ns OTA 2's differential output jumps by about 30 mV on a sample
   of 0.48 V and by 0.3 mV on a sample near zero, and it recovers over about
   1 ns. The jump comes from the SC biquad's p1 transmission gates that
   connect C4 and C6 to OTA 2's output. Both devices of such a gate release
   charge that follows the signal with the same sign, and these gates have
   no dummies. It keeps its size when the track-and-hold closes before it,
   so the track-and-hold's own charge adds little to it. The track-and-hold's
   PMOS stayed on until p1b had risen, so the held value followed part of
   the jump and was cut off at an instant that depends on the signal. A
   cubic fit of the held value less the tracked value gives 0.056 /V^2,
   which alone makes a product near -52 dBc (scratch run of 23 December 2026,
   extracted core, the channel with OTA 2's output saved).

   The fix drives the gates from the early phase p1eb through a local
   inverter for the NMOS and two stages for the PMOS, so both are off
   before p1 falls. The inverters are placed in the track-and-hold, because
   the SC biquad's bottom-plate switches share p1eb and a heavier load would
   move their edge. The table gives every attempt at ss_cold (bench
   linearity, extracted core). The first three are scratch runs of
   23 December 2026 and the last is the kept version through the sign-off
   command.

   .. list-table:: Attempts at ss_cold
      :header-rows: 1

      * - Attempt
        - Worse product
        - Mean output tone
        - Cubic of held less tracked
      * - gates on p1 and p1b (before)
        - -46.6 dBc
        - 257.2 mV
        - 0.056 /V^2
      * - 1. PMOS gates and NMOS dummies on p1eb directly, NMOS gates from a local inverter
        - -50.36 dBc
        - 253.2 mV
        - 0.032 /V^2
      * - 2. both gates through local inverters from p1eb
        - -50.36 dBc
        - 258.0 mV
        - 0.027 /V^2
      * - 3. as 2, with 1.0 pF hold capacitors
        - -50.42 dBc
        - 257.5 mV
        - 0.014 /V^2
      * - 2, kept, commit 4457716
        - -50.36 dBc
        - 258.0 mV
        - as 2

   The first attempt loaded p1eb with 0.2 pF of PMOS gates and lowered the
   gain by 0.14 dB, so the second is kept. The third halved the remaining
   hold error again but gained 0.06 dB, for twice the capacitor area and
   twice the load on OTA 2 in p1, so it is not kept. It also shows that most
   of the remaining products are already in the value that the gates track
   in the last nanosecond of p1. That value takes a smaller kick, of about 1.7 mV on a 0.48 V sample, when
   p1eb opens the SC biquad's PMOS switches on vcmi.

   On the redrawn core with the damped boosters and OTA 1's dummy pair the
   worse in-band product is -64.1 dBc at tt, -49.8 dBc at ss_cold and
   -67.0 dBc at ff_hot (recorded run linearity, commit d266136), so ss_cold
   stays 0.22 dB outside -50 dBc (open item linearity_ss_cold). The next
   step is dummies on the SC biquad's p1 gates at OTA 2's output, which are
   in the drawn core.

   Bottom-plate sampling was not tried. The ADC's 0.5 pF sits on the held
   node, so it would still take the charge of the gate on that node.

   .. list-table:: Kept version, commit 4457716 (signoff sim, extracted core)
      :header-rows: 1

      * - Row
        - tt
        - ss_cold
        - ff_hot
      * - Cutoff
        - 4.414 MHz
        - 4.255 MHz
        - 4.508 MHz
      * - Rejection at 11 MHz
        - 45.0 dB
        - 47.6 dB
        - 42.0 dB
      * - Gain at 1 MHz
        - 12.08 dB
        - 12.11 dB
        - 12.10 dB
      * - Power
        - 11.44 mW
        - 9.48 mW
        - 13.42 mW
      * - Worse in-band product
        - -53.16 dBc
        - -50.36 dBc
        - -68.60 dBc

   Against the CI run of commit 238e046, the gain moves by 0.09 dB or less
   and the cutoff by 0.2% or less, and the rejection at 11 MHz falls by 0.8
   to 1.3 dB. The inverters add 0.04 mW at tt and 0.05 mW at ff_hot, where
   the former track-and-hold gave 13.37 mW (scratch run of 23 December 2026,
   channel bench). The margin at ss_cold is 0.36 dB. If you change the clock generator's
   edges or the SC biquad's output gates, run bench linearity at ss_cold
   again.

Gain step in the first biquad
-----------------------------

The input resistor of the Tow-Thomas biquad is ``input_segments``: eight
segments of 12 kohm a side, of which 8, 4, 2 or 1 feed op-amp A's virtual
ground at codes 0 to 3 while the rest go to a differential short, and seven
dummy segments a side that join the virtual ground as signal segments leave
it. The pole therefore always sees 1.5 kohm a side, and the virtual ground
always sees eight segments with eight closed and seven open switches. The
table gives the reason for each size.

.. list-table:: Sizes of the segmented input resistor
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Segment resistor
     - res_high_po, W=1.41, 11.977 kohm
     - 12 kohm less the switch's 23 ohm at mid-rail at tt, so eight in
       parallel give the former 1.5 kohm; 72 um2 keeps a segment's mismatch
       near 0.24%, far below the 0.2 dB step limit
   * - Segment switches
     - LVT NMOS, W=96, L=0.15, nf=8, body on the switched node
     - under 1% of a segment (120 ohm) with the virtual ground 70 mV either
       side of mid-rail at ss_cold (90 ohm at worst)
   * - Switch wells
     - 1,000 um2 on each virtual ground, 2,000 um2 on the short
     - 15 and 30 switches of about 65 um2 each with their taps, modelled as
       0.32 and 0.6 pF to vdd
   * - Select inverters
     - W=4 and 8, L=0.15
     - 16 gates of 75 to 125 fF on sel4, with edges of 1.2 to 2.4 ns at
       ss_cold, short beside the preamble that follows a gain change

The switch capacitance on each virtual ground is 1.41 pF at every code, and
differs by under 0.01% between codes 0 and 3 (scratch .ac of input_segments
at tt, 24 December 2026). Note that this is about as much as C1, so the
switches should not grow.

Segment switches over 1% at ss_cold
   The first cut put the switch bodies on vss. Bench segment_ron then gave
   107 ohm at mid-rail at ss_cold and 328 ohm at the highest level of the
   virtual ground (0.87 V with the input common mode 0.1 V high), because
   0.81 V of source-bulk bias leaves the LVT device little overdrive at 0 C.
   A PMOS beside it does not help at mid-rail (382 ohm for an LVT PMOS of the
   same width at L=0.35). Each switch now sits in an isolated p-well with its
   body on the node it switches to: on the virtual ground for XMA and on the
   short for XMB. That gives 44 ohm at mid-rail and 90 ohm at worst at
   ss_cold (bench segment_ron, schematic, commit ee24cfa). The drain, four
   inner strips, faces the segment because the body shorts the other side.

The kit's well diode in ngspice
   The kit's pw2dn diode between a well and vdd drew current from no source
   in ngspice, and a floating well reached 1.66 V. The wells are modelled as
   capacitors from the kit's 0.38 fF/um2 and 0.37 fF/um at 0.8 V of reverse
   bias instead. If you use that diode elsewhere, check its DC currents
   first.

A keeper on the short pulled vcm at start-up
   At code 0 every switch to the short is open. A small LVT keeper from vcm
   to the short, on at code 0, held it at vcm. In bench startup it took vcm
   12.2 mV from vdd/2 at ss_cold while reset was held (row vcm_reset, 10 mV),
   and 3.9 mV at tt against 0.22 mV without it, because the short's well
   capacitance to vdd passed the supply ramp into vcm through the keeper
   (schematic, scratch runs of 24 December 2026). The keeper was removed.
   The short's well now holds it near the segments' level by junction
   leakage (0.90 V at tt), and the next gain change starts from there.

Pole, f0 and Q still move with the code
   The dummies keep the virtual ground's load, but not the pole's. op-amp
   A's virtual ground is not at zero at high frequency, and at code 0 all
   eight segments end there, while at codes 1 to 3 most end on the short.
   So the pole's load moves with the code, and the fitted pole rises by
   about 5%, f0 falls by about 3% and Q by about 4% (table below). The
   response itself moves by a few hundredths of a dB in the band (Gain codes
   in the model). Resizing
   the dummies does not cure it. With 15 kohm dummies the shifts were +5.1%,
   -1.0% and -5.6%, and with 20 kohm +4.8%, +1.1% and -7.1% (scratch runs of
   bench gain_ac at tt, 24 December 2026). The 12 kohm dummies are kept, and
   the shifts are held by the rows below.

Code 0 against the unsegmented resistor
   At code 0 the switches add about 1.4 pF to each virtual ground. The front
   end at tt then fits to a pole of 9.01 MHz, f0 of 13.94 MHz and Q of 0.944,
   against 9.69 MHz, 13.88 MHz and 0.863 with the single 1.5 kohm resistor
   (bench gain_ac at tt, schematic, commits ee24cfa and fb484c4). The two
   changes nearly cancel in the channel. The table compares code 0 with the
   CI run of d266136, which had the single resistor.

   .. list-table:: Code 0 against the single input resistor (commit ee24cfa, extracted core where the bench holds it)
      :header-rows: 1

      * - Figure
        - Code 0
        - CI run of d266136
      * - Gain at 1 MHz, tt (channel)
        - 12.033 dB
        - 12.04 dB
      * - Cutoff, tt (channel)
        - 4.461 MHz
        - 4.456 MHz
      * - Rejection at 11 MHz, tt (channel)
        - 44.74 dB
        - 45.1 dB
      * - Power, tt (channel)
        - 12.724 mW
        - 12.72 mW
      * - DOC normal corner, tt, ss_cold, ff_hot (doc)
        - 11.48, 10.99, 11.91 kHz
        - 11.5, 11.0, 11.9 kHz
      * - DOC preamble corner, tt, ss_cold, ff_hot (doc)
        - 0.614, 0.593, 0.617 MHz
        - 0.614, 0.593, 0.617 MHz
      * - DOC peaking, tt, ss_cold, ff_hot (doc)
        - 0.75, 0.79, 0.71 dB
        - 0.71, 0.75, 0.66 dB
      * - DOC loop margin, tt, ss_cold, ff_hot (doc)
        - 72.1, 75.0, 70.4 deg
        - 72.1, 75.0, 70.4 deg
      * - Start-up, tt, ss_cold, ff_hot (startup)
        - 0.56, 0.20, 0.56 us
        - 0.56, 0.20, 0.56 us
      * - vcm while reset is held, tt, ss_cold, ff_hot (startup)
        - 0.22, 4.93, 0.02 mV
        - 0.22, 4.93, 0.02 mV
      * - Op-amp differential margin, tt, ss_cold, ff_hot (opamp_loop)
        - 63.0, 62.9, 57.6 deg
        - 63.1, 63.0, 57.8 deg
      * - Input-referred noise at 1 MHz, tt (noise)
        - 23.7 nV/rtHz
        - 23.7 nV/rtHz

   The DOC's peaking rises by about 0.04 dB with the front end's higher Q,
   and the rejection at 11 MHz falls by 0.4 dB. Both stay well inside their
   limits (1 dB and 32 dB).

   A trim of R2 for the lost Q was tried and not taken. Against the single
   resistor's front end, code 0 is within 0.007 dB up to 4 MHz and 0.35 dB
   high at 11 MHz. R2 of 5.5 kohm brings 11 MHz within 0.02 dB but takes
   0.05 dB off at 4 MHz and 0.10 dB at 9 MHz, and 5.25 kohm takes 0.12 dB
   off at 4 MHz (scratch .ac of both front ends at tt with the canceller
   off, commit b810934, schematic). The trim moves the band edge, which sets
   the cutoff, to buy back rejection that has 12 dB of margin, so R2 stays
   at 5.74 kohm.

Limits on the shifts
~~~~~~~~~~~~~~~~~~~~

The rows gain_step_pole, gain_step_f0 and gain_step_q take their limits from
the channel's margins at code 0 at the worst corner (CI run of d266136):
8.0% of cutoff below at ss_cold (4.306 against 3.96 MHz), 11.4% above at
ff_hot, 11.9 dB of rejection at ff_hot and 118.7 ns of group-delay variation.
The sensitivities come from the model at tt, with each of f0, Q and the pole
changed by 3% either way in the parameter file of a model bench run (scratch
runs of 24 December 2026 on commit ca63795).

.. list-table:: Model figures a percent of change in the front end
   :header-rows: 1

   * - Changed
     - Cutoff
     - Rejection at 11 MHz
     - Group-delay variation
   * - Pole
     - +0.121%
     - -0.051 dB
     - +0.060 ns
   * - f0
     - -0.044%
     - -0.026 dB
     - -0.044 ns
   * - Q
     - +0.083%
     - -0.073 dB
     - +0.007 ns

Half of the 8.0% cutoff margin is given to the gain step and split in thirds
over the three shifts, which gives 11%, 30% and 16%, rounded down to 10%, 25%
and 15%. The cutoff limits the rows, because at these shifts the rejection
and the group delay use at most 2.3 dB and 1.8 ns. The model run at the
corners of the limits (pole -10%, f0 +25%, Q -15% and the reverse) moved
the cutoff by -3.0% and +4.3%, the group delay by up to 2.7 ns, and with all
three high the rejection by -1.3 dB. Note that the model's rejection at
11 MHz is deeper than the transistors', so only its change is used.

Figures at each code
~~~~~~~~~~~~~~~~~~~~

The front end is run in .ac with the canceller off and fitted from 0.3 to
11 MHz (bench gain_ac, schematic, commit ee24cfa). The step error is each
code's 1 MHz gain less code 0's and less 6.02 dB a step.

.. list-table:: Front end at each code (bench gain_ac)
   :header-rows: 1

   * - Corner, code
     - Gain at 1 MHz
     - Step error
     - Pole
     - f0
     - Q
   * - tt, 0
     - 12.003 dB
     -
     - 9.012 MHz
     - 13.943 MHz
     - 0.944
   * - tt, 1
     - 5.985 dB
     - +0.003 dB
     - 9.358 MHz
     - 13.657 MHz
     - 0.913
   * - tt, 2
     - -0.035 dB
     - +0.004 dB
     - 9.453 MHz
     - 13.583 MHz
     - 0.906
   * - tt, 3
     - -6.055 dB
     - +0.004 dB
     - 9.479 MHz
     - 13.566 MHz
     - 0.904
   * - ss_cold, 0
     - 12.005 dB
     -
     - 7.271 MHz
     - 11.553 MHz
     - 0.907
   * - ss_cold, 1
     - 5.988 dB
     - +0.004 dB
     - 7.532 MHz
     - 11.336 MHz
     - 0.880
   * - ss_cold, 2
     - -0.032 dB
     - +0.005 dB
     - 7.605 MHz
     - 11.280 MHz
     - 0.873
   * - ss_cold, 3
     - -6.052 dB
     - +0.005 dB
     - 7.627 MHz
     - 11.268 MHz
     - 0.871
   * - ff_hot, 0
     - 11.973 dB
     -
     - 11.265 MHz
     - 16.902 MHz
     - 1.017
   * - ff_hot, 1
     - 5.954 dB
     - +0.002 dB
     - 11.729 MHz
     - 16.513 MHz
     - 0.980
   * - ff_hot, 2
     - -0.066 dB
     - +0.003 dB
     - 11.856 MHz
     - 16.413 MHz
     - 0.971
   * - ff_hot, 3
     - -6.087 dB
     - +0.003 dB
     - 11.890 MHz
     - 16.390 MHz
     - 0.968

The worst shifts against code 0 are +5.18%, -2.70% and -4.23% for pole, f0
and Q at tt, +4.90%, -2.46% and -4.00% at ss_cold, and +5.55%, -3.03% and
-4.76% at ff_hot. These are nominal figures, with no mismatch.

.. list-table:: Op-amp margins and noise at each code (benches opamp_loop and noise, schematic, commit ee24cfa)
   :header-rows: 1

   * - Figure
     - Code 0
     - Code 1
     - Code 2
     - Code 3
   * - Op-amp A margin, tt
     - 89.5 deg
     - 89.9 deg
     - 90.0 deg
     - 90.0 deg
   * - Op-amp A margin, ss_cold
     - 93.2 deg
     - 93.1 deg
     - 93.4 deg
     - 93.4 deg
   * - Op-amp A margin, ff_hot
     - 84.4 deg
     - 85.7 deg
     - 85.9 deg
     - 86.0 deg
   * - Op-amp B margin, tt, ss_cold, ff_hot
     - 63.0, 62.9, 57.6 deg
     - 63.0, 62.9, 57.6 deg
     - 63.0, 62.9, 57.6 deg
     - 63.0, 62.9, 57.6 deg
   * - Input-referred noise at 1 MHz, tt
     - 23.7 nV/rtHz
     - 52.7 nV/rtHz
     - 108 nV/rtHz
     - 218 nV/rtHz

In 12 mismatch samples at tt (fixed seeds, bench gain_ac, scratch run of
24 December 2026) the step error stayed within -0.076 to +0.076 dB (sigma
0.055 dB over the worst of each sample), the pole shift within 4.4% to 6.0%,
the f0 shift within -3.1% to -2.2% and the Q shift within -6.2% to -3.1%.

The whole channel at code 3 (-6 dB) gives -6.010 dB at 1 MHz, a cutoff of
4.481 MHz and 44.96 dB of rejection at 11 MHz at tt (bench channel with
gain_code of 3, extracted core, commit ee24cfa), against 12.033 dB,
4.461 MHz and 44.74 dB at code 0. The step of -18.043 dB is 0.019 dB off the
nominal, and the cutoff is 0.45% higher, where the model's sensitivities
above predict 0.40%.

Op-amp A's loop crosses over at 70 MHz at tt at code 0 (75 MHz at ss_cold,
60 MHz at ff_hot), against 83 MHz and 92.3 deg on the first cut, with the
switch bodies on vss (bench opamp_loop at tt on commit ca63795). The
noise roughly doubles a step because the output noise stays about the same
while the gain halves, and the dummies carry the noise of the segments that
left the virtual ground.


Offset after a gain step
~~~~~~~~~~~~~~~~~~~~~~~~

Bench offset_gain_step runs the channel with the sequencer's RTL in d_cosim.
The gain control sends code 2 (0 dB) at reset release with hold_cycles of
32, so the canceller makes a short first acquisition, and about 15 ns
after preamble falls it raises gain_strobe with code 0 (12 dB) and hold_cycles of
96, today's preamble length. The input holds 10 mV of offset and, while
preamble is high, 12.5 mV training lines at 1.25, 2.5 and 3.75 MHz (50 mV at
the biquad output at 12 dB). The row gain_step_sequence checks that the
code was taken at reset release and on the strobe and that the second
preamble fell on time, so the offset is read after the intended sequence.
The output offset after the switch-over is 11.97, 11.62 and 10.46 mV at tt,
ss_cold and ff_hot (CI run of ea260b5), within 15 mV, and almost all of it
is the step at the switch-over (12.9, 11.2 and 12.5 mV), the training
lines' ripple that the canceller holds when preamble falls (open row
training_ripple). Without the lines, the acquisition after reset in row
offset_acquired ends within 1.4 mV.

The first cut started the strobe at 0.6 us and read the offset 0.28 us after
the switch-over, a 2.45 us record that took 440 s of ngspice analysis at
tt. Starting the strobe right after the first count and reading 0.18 us
after the switch-over gives 2.26 us and 396 s (scratch runs at tt on
4c50182 and 15302a2).

Benches
-------

A reversed canceller passed the doc bench
   With the DOC's injection swapped the loop is positive feedback, but .op
   finds the unstable balanced point and .ac shows the same high-pass
   magnitude. The doc bench now recovers the loop gain from the on and off
   responses and takes its sign from the phase at 100 Hz, and the row
   doc_stability holds its margin.

Start-up read the switching glitches
   The first startup bench found OTA 1's common mode outside the 50 mV band
   at 3.5 us, on the glitches at each clock edge. The settling script now
   averages each common mode over whole clock periods.

A final value read from a record that was still moving
   The startup figure takes each bias node's target from the end of its own
   record. On the canceller before its start-up fix, the integrator common
   mode was still 0.4 V from its final value at 3.5 us yet moved only
   46 mV/us, so a settling time read against its last value would have
   passed. The script now refuses a signal held to its own final value that
   moves faster than 10 mV/us over the last 0.5 us, and the record is
   4.5 us long so that the mended canceller is still at ss_cold (it moved
   33 mV/us at 3.5 us, 3 mV from its final value).

The power-up offset run turned time back under d_cosim
   With the sequencer's outputs 10 ps after the clock edge, ngspice rejected
   the step that held both the edge and the first switch-over of the front
   end and went back in time, which the Icarus shim refuses. In bench
   offset_powerup the outputs move 1 ns after the edge, a plausible
   clock-to-output delay of the flops. Up to 3be9f41 the input bridge and
   the reset inverter also fell 1 ns late, by a global replace, which moved
   the switch-over a clock period later; the offset after it changed by
   0.08 to 0.34 mV.

ngspice control language
   In .control, ``>`` redirects output to a file, so a comparison wrote a
   file named 0.8; use ``gt``. An ``.if`` block in the offset deck broke the
   parameters of the kit's MIM model (undefined parameter crdlm5), so the deck
   selects the preamble source with a behavioural source instead. ``meas`` does not work on a .noise analysis,
   so the noise bench runs .noise at the single frequency of 1 MHz.

Benches ran ngspice on two threads
   The channel, offset, startup, doc, noise and switch_ron decks did not set
   num_threads, so a plain ngspice run of them took ngspice's default of two
   OpenMP threads (a 0.2 us channel run: 30 s of CPU in 16 s of wall time,
   scratch run of 22 December 2026). Each deck now sets one thread, as the
   other benches did. Under ``signoff`` the runs of that day's CI already
   held one core each.

XSPICE devices cut trtol for the whole circuit
   The offset runs took twice the time points a microsecond of the channel's,
   with preamble from the mode sequencer's RTL and from a PWL source alike
   (46,565 and 46,612 over the 1.85 us record at tt, recorded run
   offset_preamble_source at commit 410497b). Both decks held the d_cosim
   sequencer and its bridges, and with any XSPICE device in the circuit
   ngspice lowers trtol from 7 to 1 for every device ("Reducing trtol to 1
   for xspice 'A' devices" in each log). The yield samples now run from a
   deck with no XSPICE device (offset), and the sequencer's runs from their
   own (offset_sequencer). The first yield sample at tt and 1.62 V fell from
   26,038 time points and 179 CPU-s, at the reltol of 2e-3 that the samples
   then ran at, to 14,809 and 102 CPU-s at ngspice's default tolerances, and
   its offset moved from -4.083 to -4.104 mV (scratch runs of 23 December
   2026, three at once).

A script edited while it ran
   bash reads a script as it goes, so an edit to ``scripts/record_run.sh``
   while ``make runs`` and ``make crossings`` were running shifted the lines
   under the running copies, which then failed with a syntax error after
   their simulations had finished. Let the recorded runs finish before you
   edit the script, or run them again.

CPU time on a slower machine
   On the machine of 22 December 2026 one channel transient at tt took
   451 CPU-s alone, against 216 s on the first machine, and ``.ci/run`` took
   74 minutes. KLU in place of Sparse 1.3 saved 8% on a 0.4 us channel run and
   Gear integration cost 28% more (scratch runs, same day); the matrix load,
   that is the BSIM4 evaluation, is 73% of the time. On such a machine with
   only 2 cores, the CI run of commit 92d531e, which took 66 minutes on two
   cores of the machine of 23 December 2026, would take about 140 minutes,
   over the 120-minute limit.

The sequencer released reset on different edges
   Every flop of the first mode sequencer took rst_n directly, so a release
   between recovery and removal could free the restart flop one edge before
   the count and preamble flops, and preamble would then fall after one or
   two cycles. rst_n is now released through two flops on clk and the other
   flops take the synchronized reset. Preamble therefore falls hold_cycles
   cycles after the third clock edge that follows the release, and the
   testbench checks that edge for releases at random phases (row
   sequencer_bench; the old RTL gave 33 failures in it in a scratch run in Icarus).

The model's canceller set from its loop crossover
   The model bench first gave the model's canceller integrator the unity
   crossing of the circuit's loop. In normal mode that is exact, but in
   preamble mode the circuit's loop has a finite DC gain and excess phase
   near its 0.75 MHz crossover, so the model put its high-pass corner at
   0.75 MHz where the circuit's is 0.61 MHz (doc bench, tt). With the
   capacitance select inverted, normal mode then read 132 ns of group-delay
   variation on the model, under the 150 ns limit, although the circuit's
   own loop phase added to the model's other sections gives about 164 ns
   (scratch runs of the model bench at tt). The rate now puts the model's
   -3 dB corner where the circuit's is, which gives 155 to 157 ns under the
   fault and 30.5 ns without it. A normal-mode capacitor ten times too small
   (98 kHz corner) gives only 143 ns, so group_delay catches only a
   canceller left at a corner of several hundred kHz. The preamble-mode
   shape stays open (model_doc_preamble in signoff/pending).

A looser tolerance turned time back under d_cosim
   The offset bench was moved to reltol 2e-3 to cut the yield samples' CPU
   time. In the next CI run the offset_acquired run at ss_cold, which has the
   sequencer's RTL in d_cosim, stopped with "time reversal in Icarus Shim
   VPI": ngspice rejected a step after a digital event and went back in
   time, which the Icarus shim does not allow. The looser tolerance was then
   applied only to the runs with the PWL preamble, and the sequencer's runs
   kept ngspice's 1e-3. Over the 30 yield samples the saving was only 4% in
   that CI run (8,871 against 9,229 CPU-s), so once the yield deck lost its
   XSPICE devices every bench went back to ngspice's default tolerances.

Gain codes in the model
-----------------------

The model holds a front end of its own for each gain code, and a change of
gain[1:0] switches the model to that code's equations at its next step, with
the states kept. The model bench fits each code's front end as a pole times a
biquad from an .ac in normal mode with the canceller off, over 0.3 to
11 MHz and within the fit limits of code 0 (0.5 dB, 5 deg). The canceller's
rates and the offsets are fitted at code 0 only, because R3 is not switched
and op-amp A always sees eight segments. The figures below come from the
model bench on commit dfb1891 (scratch runs of 24 December 2026, run folders
``build/m_model``, ``build/m_model_ss_cold`` and ``build/m_model_ff_hot``),
with the front end on the schematic and the SC biquad core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain
     - Pole (MHz)
     - f0 (MHz)
     - Q
     - Model cutoff (MHz)
     - Model rejection (dB)
     - Delay variation (ns)
   * - tt
     - 0
     - 4.0053
     - 9.139
     - 13.935
     - 0.9258
     - 4.4354
     - 58.89
     - 30.90
   * - tt
     - 1
     - 2.0026
     - 9.505
     - 13.637
     - 0.8962
     - 4.4473
     - 59.00
     - 31.19
   * - tt
     - 2
     - 1.0013
     - 9.604
     - 13.559
     - 0.8892
     - 4.4503
     - 59.03
     - 31.26
   * - tt
     - 3
     - 0.5007
     - 9.630
     - 13.539
     - 0.8874
     - 4.4510
     - 59.04
     - 31.28
   * - ss_cold
     - 0
     - 4.0105
     - 7.359
     - 11.533
     - 0.8921
     - 4.3193
     - 62.13
     - 30.34
   * - ss_cold
     - 3
     - 0.5013
     - 7.725
     - 11.237
     - 0.8577
     - 4.3334
     - 62.39
     - 30.91
   * - ff_hot
     - 0
     - 3.9824
     - 11.443
     - 16.918
     - 0.9928
     - 4.5217
     - 56.66
     - 31.17
   * - ff_hot
     - 3
     - 0.4978
     - 12.107
     - 16.379
     - 0.9466
     - 4.5343
     - 56.67
     - 31.42

Codes 1 and 2 lie between codes 0 and 3 at ss_cold and ff_hot as they do at
tt. The gain of code 0 over that of code 3 is 8 within 0.01% at every
corner, but from code 0 to code 3 the fitted pole rises by 5.0 to 5.8%, f0
falls by 2.6 to 3.2% and Q by 3.9 to 4.7%, although the plan asks that the
step move neither. The channel's cutoff moves by only 0.35% at tt, because
the SC biquad sets it.

The cause is the termination of the segments. op-amp A's virtual ground is
not at zero at high frequency: it carries 0.125 of the pole node's voltage
at 10 MHz at tt (-18.1 dB, scratch .ac of the front end with the canceller
off on commit 4c50182, schematic). The signal segments end there and the
unused ones on the differential short, so the pole's load moves with the
code, although op-amp A always sees eight segments. The front end's response
at code 3, scaled by 8, differs from that of code 0 by 0.04 dB and 0.3 deg
at 4 MHz and 0.20 dB and 2.0 deg at 12 MHz in the same run. The fit spreads
this small difference over the pole, f0 and Q, which are strongly
correlated in a fit of a third-order response, so each fitted figure moves
by several percent while the response moves by a few hundredths of a dB in
the band. Only a termination at the virtual ground's own voltage would
remove it, and that would put the unused segments' current into the
virtual ground.

At tt the bench also runs the transistor channel at code 3, with the tones
raised from 0.02 to 0.16 V. The 18 dB between codes 0 and 3 is a factor of
8, so the output is then at the level of code 0. That run gives -6.02 dB at
1 MHz, a cutoff of 4.4751 MHz and 44.88 dB of rejection at 11 MHz, and the
model's cutoff at code 3 is 0.54% from it (row model_cutoff_code3). It took
193.1 CPU-s (192.0 s of ngspice analysis), beside 198.2 CPU-s for the code 0
channel in the same run.

Note that the model's zero pair is deeper than the circuit's. The model gives
58.9, 62.1 and 56.7 dB of rejection at 11 MHz at tt, ss_cold and ff_hot,
where the transistor channel of the same runs gives 44.6, 49.5 and 43.6 dB.
Row gain_code_rejection therefore takes the transistor channel's rejection
at code 0 from the same run and moves it by the model's change from code 0
to each code (at most 0.5 dB, upward), rather than the model's own figure.
The transistor run at code 3 is the one direct check of the rejection at
another code.

The code 3 channel overwrote the code 0 record
   The channel deck wrote a fixed file name, so the first run at code 3
   replaced ``channel.dat`` after code 0 had been measured, and the bench
   then found no ``channel_code3.dat`` and stopped (scratch run at tt). The
   record's name is now a token of the deck.

Seven front ends in one .ac deck
   The first cut added codes 1 to 3 as three more front ends in the deck
   front_end. Its CPU time rose from 14.3 to 49.5 s at tt, and the normal
   canceller corner moved from 11484.6 to 11483.4 Hz, so code 0's figures
   were no longer those of the previous commit (scratch runs at tt on
   ca63795 and on the first cut). Codes 1 to 3 now run in a deck of their
   own (front_end_codes, 5.4 CPU-s), and code 0's figures at tt equal those
   on ca63795 in every printed digit (channel cutoff 4.4597 MHz, model
   cutoff 4.4354 MHz, cutoff error 0.54577%, delay variation 30.896 ns).

CI time
-------

The gain step took ``.ci/run`` from 25 minutes 48 seconds (d266136) to
37 minutes 55 seconds on 15302a2 (spec check 1,340 s, faults 897 s, 178
CPU-minutes), and that run failed, because the fault doc_polarity no longer
applied to the front end with its gain pins. Its patch was rebased. The spec
check gained the gain-step offset run at three corners (1,168 CPU-s, under
the tolerances that d_cosim imposes) and the transistor channel at -6 dB,
and signoff gives each of its six fault items one core of eight, so the
fault doc_select ran the model bench at its three corners one after another,
with the two transistor channels at tt in series (895 s). The model bench
now starts its transistor channels beside its block runs, which took its run
at tt from about 430 s to 202 s of wall time, and ``.ci/run`` on 31729bc
passed in 32 minutes 58 seconds (spec 1,281 s, faults 580 s).

Twice the cores for signoff (``-j 16``) gave each fault three cores, and the
faults took 212 s on ea260b5, but the spec check then took 1,762 s, because
sixteen simulations on eight cores nearly tripled the CPU time of each yield
sample (11,303 CPU-s for the 30 against 4,010), so ``.ci/run`` took 34
minutes 48 seconds. signoff runs with one job a core again, and the run stays
over the plan's 30 minutes (open item ci_time): 35 minutes 9 seconds on
f804bd7, with the same benches on a machine that ran about 10% slower.

The canceller's start-up fix took ``.ci/run`` to 56 minutes 4 seconds on
e77c066 (spec 2,188 s, faults 1,016 s) and 50 minutes 57 seconds and 277
CPU-minutes on a95f026 (spec 2,031 s, faults 870 s), and to 53 minutes
32 seconds and 296 CPU-minutes on d051069 in a fresh clone beside the
project (spec 2,164 s, faults 899 s). Two yield samples of
the canceller before the fix, run beside the same two of a95f026 on that
machine, took 204 and 216 s against 234 and 250 s, while the CI run of
15302a2 took 134 s a sample on average. So the machine ran about 1.8 times
slower, and the 311 extra circuit equations of the canceller's start-up
circuits cost about 15% of every whole-channel run. The startup bench's
4.5 us record and bench offset_powerup (118 CPU-s) add the rest. Merging the
start-up circuits' current-source units into single devices would save
about 20 of its 64 devices; it was not tried.

The CI run of commit 0dfdb81 took 24 minutes 15 seconds of wall time on
8 cores (the signoff spec check 946 s, its faults 407 s); its CPU time was
not taken. On 238e046 it took 23 minutes 29 seconds and 127 CPU-minutes
(spec 955 s, faults 363 s). Held to two of the same cores (``taskset -c
0,1``, so that ``signoff`` ran two simulations at once), ``.ci/run`` on
92d531e passed in 66 minutes 21 seconds and 121 CPU-minutes with the same
figures. The machine of 22 December 2026 ran a channel transient 2.1 times
slower, and on 2 cores of that speed the run would pass the 120-minute limit
(CPU time on a slower machine, above).

The offset yield samples set that time. Up to commit 410497b their deck also
held the mode sequencer's d_cosim devices, with their clock held low, and
with any XSPICE device in a circuit ngspice cuts trtol from 7 to 1 for the
whole circuit. ``.ci/run`` then took 36 minutes 10 seconds and 213
CPU-minutes (the 30 samples 7,750 CPU-s), and 41 minutes on 6c78173, before
a reltol of 2e-3 on the samples saved 4% of their time. The yield samples
now run from the deck offset, which has no XSPICE device, and the
sequencer's runs from offset_sequencer, both at ngspice's default
tolerances. That cuts a sample's time points and CPU time to about a third,
and the offsets of four samples moved by 0.05 mV or less (recorded run
offset_samples, against recorded run offset_reltol of commit 410497b).
