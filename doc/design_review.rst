Design review
=============

The plan was reviewed before any circuit was designed, and a second set of
cases was raised against the plan and the specification later. Every case
that holds for this design is listed below with its severity, what was done
about it, and the bench row, test or recorded run that covers it. Rows are
rows of the sign-off configurations (``signoff/hybrid_filter.toml`` and
``signoff/sc_biquad.toml``); recorded runs are ``make runs`` and ``make
crossings`` targets whose output is kept under ``doc/runs``. Every figure in
the tables comes from the row or recorded run named beside it. The figures of
the first three tables were simulated on the schematic when those cases were
closed. The table of the review of the first landing says for each figure
whether it comes from the schematic or from the extracted core, and its row
figures on the extracted core come from the CI run of commit b5e81ad. The
figures of the last table come from the redrawn, extracted core in the CI
run that the README's Results section names, except where a figure names
its own run.

Cases from the review of the plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The canceller's preamble loop around a low biquad peaks over 1 dB
       (1.4 dB for a 1 MHz crossover around an 8 MHz, Q 0.85 biquad).
     - Serious
     - Biquad at 13 MHz, pole at 12 MHz, preamble crossover held near
       0.6 MHz. The crossover is set by an iref-derived bias rather than
       PTAT, which holds it over 0.52 to 0.56 MHz of -3 dB corner.
     - Rows doc_preamble and doc_peaking at every corner
   * - Standard-Vt transmission gates stop conducting at ss_cold, 1.62 V.
     - Serious
     - LVT gates on every signal path, transmission gates on vcm, LVT PMOS on
       vcmi and the virtual grounds (0.68 vdd).
     - Recorded run switch_ron (ss_cold)
   * - The divider of source, pole and input resistors cuts the 12 dB gain.
     - Serious
     - The Tow-Thomas ratio R3/Rin includes the divider: R3 = 4 (Rs + Rp + Rin).
     - Row gain_typical
   * - Standard PMOS leaves no headroom at ss_cold.
     - Serious
     - LVT PMOS for cascodes, booster pairs and first-stage loads, NMOS input
       pairs.
     - Recorded runs headroom_frontend and headroom_ota (ss_cold, input
       common mode 0.1 V off, outputs at the swing extremes)
   * - 300 MHz of gain-bandwidth moves the Tow-Thomas f0 and Q.
     - Minor
     - Capacitors and damping resistor pre-distorted from in-place runs.
     - Row opamp_pm; the model bench (not built yet)
   * - The switch-over from preamble freezes training-tone ripple.
     - Serious
     - Not fixed. The hand-off buffers track at 1.5 MHz so that the offset is
       acquired within the preamble, and they freeze part of the 1.25 MHz
       line. No time-invariant hand-off does both in 1.2 us.
     - Recorded run offset_tones; open item in signoff/pending
   * - The ota_loop bench has no DC operating point.
     - Serious
     - Bench-only DC paths that are open at AC; the bench checks the output
       common mode before it reads the margins.
     - Rows ota_pm and ota_booster_pm
   * - The offset bench starts with the canceller settled.
     - Minor
     - rst shorts the canceller's integrating capacitance; the bench logs the
       offset at the end of preamble too.
     - Rows offset_yield, offset_sigma, offset_acquired
   * - rst ends before the supply is up.
     - Minor
     - The startup bench holds rst until 0.5 us after vdd reaches 90%.
     - Row startup; recorded run startup_early
   * - The offset budget omits the hand-off buffer.
     - Minor
     - Budgeted at 1 mV sigma; the buffers give 0.92 mV.
     - Rows offset_yield and offset_sigma
   * - The noise allocation breaks the power budget.
     - Serious
     - SC input capacitors of 0.45 to 0.5 pF and integrating capacitors of
       1.5 pF. The front end's noise estimate is 23.7 nV/rtHz, over the
       stretch figure.
     - Rows power and noise (stretch)
   * - The SC biquad and canceller offsets exceed their allocations.
     - Serious
     - OTA 1 pair of 18 um2 and folding sources of 140 um2, canceller
       current sources of 200 to 290 um2 and sense resistors of 262 um2. OTA 1
       gives 1.94 mV sigma against 1.6 mV, the canceller 2.18 mV, and the
       whole channel 5.2 mV with all 30 samples within 15 mV.
     - Recorded runs ota1_mismatch and doc_mismatch; rows offset_yield and
       offset_sigma
   * - CI run time.
     - Serious
     - Offset record of 1.85 us, faults aimed at the doc bench, whole-channel
       transient timed. Met on the first machine (23 minutes), missed on
       the slower machine of 22 December 2026 (74 minutes), and met again
       after the drawn core, the model and the flow were added (23.5 minutes
       on 8 cores, CI run of commit 238e046).
     - Recorded run channel_cpu; CI's own time in the README
   * - The canceller's correction range.
     - Minor
     - 50 uA of steering gives 0.47 V of range at the biquad output. At
       ss_cold with the sense common mode 0.1 V low it falls to about 0.1 V.
     - Row offset_acquired at every corner

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The OTA margin is read only at the integrating-phase feedback factor.
       In the other phase the sampling capacitors leave the virtual ground,
       the feedback factor nears 0.9, and the margin falls to 31 to 42 deg
       (boosters 34 to 45 deg).
     - Serious
     - Closed with the next table's first case: both phases are rows, with
       fixed output capacitors on both OTAs.
     - Rows ota_pm_hold and ota_booster_pm_hold
   * - The SC network's reset to vcm pumped vcm to 1.5 V and saturated the
       OTAs.
     - Serious
     - The left plates of each capacitor pair are shorted together in the
       reset phase, and the vcm and vcmi dividers are 30 kohm.
     - Rows gain_typical, cutoff and rejection_11mhz at every corner
   * - A reversed canceller passes every .ac row.
     - Serious
     - The doc bench recovers the loop gain and checks its sign; a planted
       fault reverses the injection.
     - Row doc_stability; fault doc_polarity

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - A 50 kHz hand-off low-pass acquires only a quarter of the offset in a
       1.2 us preamble.
     - Serious
     - The hand-off is a buffer that tracks at 1.5 MHz, so the offset is
       acquired within the preamble. With 40 mV of offset at the biquad
       output the switch-over step is 1.7 mV at tt, 2.9 mV at ss_cold and
       4.0 mV at ff_hot, and the final offset is within 5 mV. The price is
       the frozen ripple of the next case.
     - Rows offset_yield and offset_acquired; recorded run offset_tones
   * - Full-scale training tones overload the canceller in preamble mode.
     - Serious
     - The correction range is 0.47 V at the biquad output. The frozen ripple
       with tones is not fixed: 50 mV lines at the biquad output give an
       11.9 mV switch-over step at tt.
     - Recorded run offset_tones; open item in signoff/pending
   * - The canceller's PTAT bias can stay off at power-up.
     - Serious
     - The canceller is biased from iref, which holds its corner better than
       a PTAT current here; no self-biased loop remains in the bias path.
       Its reference diodes are preset from replicas while rst is high and
       buffered onto the current sources, so the integrator common mode
       settles within 0.57 to 1.74 us of vdd reaching 90%, and the first
       preamble after a power-on reset leaves -1.59 to 0.31 mV (CI run of
       d051069, schematic).
     - Rows startup (which waits for ibias_doc and the integrator common
       mode), offset_powerup, bias_buffer_pm
   * - Acquisition and switch-over never run at the slow and fast corners.
     - Serious
     - A whole-channel run with 10 mV at the input goes through reset,
       preamble and normal mode under the sequencer at every corner.
     - Row offset_acquired
   * - The gain strobe has no synchronizer or timing contract.
     - Serious
     - Two-flop synchronizer and rising-edge detector; a strobe must be high
       for two clock periods, and a new strobe restarts the count.
     - The sequencer's own bench (not built yet; open item)

Cases from the review of the first landing
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The ota_loop bench loads each OTA in the wrong phase. On the real
       loads OTA 1 has 35.8 to 46.2 deg integrating and 31.3 to 41.7 deg
       holding, its boosters down to 33.7 deg.
     - Serious
     - The bench loads each OTA per phase as the switches do, with its SC
       CMFB frozen in that phase. Output capacitors of 32 units (1.6 pF) per
       side on OTA 1 and 10 units (0.5 pF) on OTA 2 give 56.1 deg or more in
       both phases at tt, ss_cold and ff_hot on the extracted OTA, after its
       folding nodes' wiring was cut from 142 to 78 fF. The boosters were
       first read on the schematic OTA (46.0 deg or more) and are now read
       on a copy of the extracted OTA with its cascode gates cut from the
       boosters.
     - Rows ota_pm, ota_pm_hold, ota_booster_pm and ota_booster_pm_hold at
       every corner
   * - The settling window is 4.7 to 4.8 ns at ss_cold, and OTA 2 must also
       settle on p1.
     - Serious
     - A bench holds each phase in turn for three periods and reads each
       OTA's error at the end of the window that the clock generator gives at
       that corner. The switches are twice as wide and the late phase now
       closes one gate after the early one (windows 5.08 and 4.96 ns at
       ss_cold on the schematic). The schematic meets 0.1% at tt (0.062%) and
       ff_hot (0.007%) and misses it at ss_cold (0.70%, OTA 2 on p2). More OTA
       current met it but broke the booster margins and the power, so it was
       dropped. On the extracted core the error is 0.42% at tt, 2.1% at
       ss_cold and 0.15% at ff_hot. A fourth attempt on the extracted core
       (38 configurations of current, tail share, cascode-gate
       capacitance, booster current, output units and wiring) reached at
       best 0.21% at ss_cold: the boosters' loops ring near 530 MHz and the
       folded cascode gives too little gm per milliwatt, so the fix is a new
       OTA and a new drawing.
     - Row ota_settling; open item in signoff/pending
   * - CI takes 62 to 74 minutes on 8 cores and would pass 120 minutes on 2.
     - Serious
     - The 30 offset_yield samples take preamble from a PWL source through
       the kit buffer with the mode sequencer's timing, and the offset_acquired
       runs keep the sequencer's RTL in Icarus at every corner. The two
       first took the same time points, because both decks held the
       sequencer's XSPICE devices, which make ngspice cut trtol from 7 to 1
       for the whole circuit. The yield samples now run from a deck with no
       XSPICE device, at about a third of the time points and CPU time,
       with the offsets moved by 0.05 mV or less. The extracted core's
       fingers are merged into multi-finger devices, which cuts an extracted
       channel run from 1,094 to 233 CPU-s. Every bench keeps ngspice's
       default tolerances. CI then took 23.5 minutes and 127 CPU-minutes on
       8 cores (CI run of commit 238e046).
     - Recorded runs offset_samples, channel_cpu and channel_flat; CI time
       in the README
   * - vcm moves to 1.0 V during reset.
     - Minor
     - The reset ties each OTA's outputs to its own CMFB control node instead
       of to vcm, so no reference is loaded.
     - Row vcm_reset (0.06 mV at tt and 1.34 mV at ss_cold on the extracted
       core, CI run of commit b5e81ad)
   * - The crossings miss rows: the DOC preamble corner is 0.483 MHz at ff,
       high resistors and capacitors, 1.98 V and 70 C, and the OTA margins are
       54.8 deg (boosters 42.9 deg) at ss, low resistors and capacitors,
       1.62 V and 0 C.
     - Serious
     - The DOC's preamble MIM went from 84 to 20 fF, which gives 0.529 MHz or
       more at every corner and crossing. The OTA case stays open: on the
       extracted OTA the margins are 52.0 deg integrating and 48.9 deg
       holding, the boosters 43.8 and 42.5 deg, with ss transistors and low
       resistors and capacitors at 1.62 V and 0 C.
     - Recorded run crossings; open items in signoff/pending
   * - The core's capacitor ratios move when they are rounded to one 50 fF
       unit.
     - Serious
     - CA of 32 units and C6 of 9 units re-centre the zero pair: 4.466 MHz
       and 44.4 dB at tt on the schematic with estimated wire loads.
     - Rows cutoff and rejection_11mhz; row sc_rejection_11mhz on the drawn
       core
   * - A capacitor unit left off in the drawn array would pass unseen.
     - Serious
     - LVS compares every capacitor's unit count with the schematic, and a
       planted fault leaves one unit of C2 off each side.
     - LVS of signoff/sc_biquad.toml; fault c2_unit

Cases from the review of the model and logic plan
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The planned model fault, the Tow-Thomas damping resistor halved,
       cannot fail group_delay, because it lowers the variation.
     - Serious
     - The model fault swaps the gates of the canceller's capacitance
       select, so normal mode keeps the preamble capacitance. The model's
       canceller integrator takes its rate from the circuit's -3 dB corner
       in each mode, because the circuit's preamble loop has excess phase
       near its crossover and an integrator set to the crossover put the
       model's corner at 0.75 MHz against the circuit's 0.61 MHz, which
       left the fault at 132 ns. With the corner the faulty channel gives
       155.0 to 157.5 ns on the model (fault runs of the CI run of commit
       6c78173). The drawn capacitor ratios give 30.6 ns
       of variation on the model at tt, not the plan's 27 ns, because they
       place the SC biquad at 4.27 MHz and Q 0.94.
     - Rows group_delay (30.3 to 30.6 ns) and model_cutoff (0.62% to
       0.85%); fault doc_select
   * - The sequencer's reset release is asynchronous, so a release between
       recovery and removal can let the restart flop leave reset an edge
       before the count and preamble flops.
     - Serious
     - rst_n is asserted asynchronously and released through two flops on
       clk, and every other flop takes the synchronized reset. The
       testbench releases reset at random phases of clk and checks that
       preamble falls exactly hold_cycles cycles after the third edge.
     - Rows sequencer_bench and sequencer_reset
   * - A bypassed strobe synchronizer passes a testbench that only counts
       preamble cycles.
     - Minor
     - The testbench checks that preamble rises on the second or third edge
       after each strobe. A bypassed synchronizer gave 54 failures in
       Icarus in a scratch run, and the planted count fault gives 234 in
       Icarus and Verilator together (scratch run of 23 December 2026).
     - Row sequencer_bench; fault count_short
   * - The flow bench printed setup slack only, while the synchronizer hops
       are hold paths at the fast corner.
     - Minor
     - The flow bench times the routed block with one corner's Liberty at a
       time and prints the worse of setup and hold at each. Hold is the
       worse at both, with a 5% derate. With the gain ports it is 0.274 ns
       slow and 0.118 ns fast (scratch run of 24 December 2026).
     - Rows sequencer_route, sequencer_slack_slow and sequencer_slack_fast

Cases from the review of the plan after the specification
---------------------------------------------------------

The plan for the SC core's settling and linearity, the gain step and the
Q path was reviewed by reading, with hand calculations, a small numerical
model of the Tow-Thomas front end and the recorded runs. The gain step is
built and its cases name their rows. The Q path is not built yet, so its
cases are covered by that later work and stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The gain code is lost when preamble does not rise: a second strobe
       during a count, a strobe with hold_cycles of 0 and reset release
       leave a gain register clocked on preamble's rising edge at the old
       code, and gain_in need not be stable at the capture edge.
     - Serious
     - gain loads on every edge on which the count loads, whatever
       preamble and hold_cycles are, and gain_in is held three periods
       after the strobe rises. gain_in is sampled on the edge before the
       load edge, so that window has a clock period of margin at each
       end, where sampling on the load edge itself had none when the
       strobe just missed a synchronizer edge. The testbench checks gain after every
       strobe and reset release, against a gain_in that changes to another
       code three periods after the strobe. The planted fault that loads
       gain only when preamble rises gives 136 failures in Icarus and
       Verilator together (scratch run of 23 December 2026).
     - Rows sequencer_bench, sequencer_reset and the flow rows; fault
       gain_on_preamble; the gain-step offset run (rows
       gain_step_sequence and offset_gain_step), where the RTL in
       d_cosim takes code 2 at reset release and code 0 on the strobe
   * - The settling plan blamed the main loop and slewing, not the
       boosters: OTA 2's tail decays with 0.9 to 1.0 ns at ss_cold where
       its main loop alone would give about 0.5 ns, the ring of the
       boosters near 530 MHz with damping near 0.35.
     - Serious
     - Boosters damped first (twice the NMOS boosters' current, three times
       the PMOS boosters' cascode current): 55.4 to 60.1 deg
       on the extracted OTA, read with the booster loops opened in a copy
       of its extracted netlist. OTA 2 was treated on its own (no dummy),
       and ota_settle prints the tail's time constant. The error did not
       follow the boosters: it still scales with the main branch's gm, and
       0.1% needs about twice the gm per milliwatt that the folded cascode
       gives (design notes). The row stays open.
     - Rows ota_settling and ota_settle_tau (open), ota_booster_pm,
       ota_booster_pm_hold and ota_booster_crossover (open), bench
       ota_settle and ota_loop at every corner on the extracted core
   * - CI's budget for the later work left out the cutoff at other gain
       codes, the pair as the whole circuit at every corner and the
       crosstalk run, about 193 CPU-minutes, which is 36 minutes on
       8 cores.
     - Serious
     - Per-code cutoffs, rejection and group delay come from each code's
       front-end .ac through the model, with one transistor transient at
       -6 dB at tt (193 CPU-s), and the gain-step offset run acquires
       first with a count of 32 (396 s of ngspice analysis at tt for a
       2.26 us record). Planned for the Q path: the pair becomes the
       channel bench's circuit, and the front ends' I/Q mismatch comes
       from .ac per sample.
     - CI's time in the README; rows gain_code_cutoff_low,
       gain_code_cutoff_high, gain_code_rejection, gain_code_group_delay,
       model_cutoff_code3 and offset_gain_step; open item q_path
   * - The segmented input resistor moves f0 and Q: op-amp A's noise gain
       at 13 MHz falls from 4.5 to 1.95 at -6 dB when unused segments
       leave its virtual ground, so f0 rises about 8% and Q falls about
       16%.
     - Serious
     - A matching dummy segment goes from the virtual ground to the
       differential short for each signal segment that leaves it, so op-amp
       A always sees eight segments and the same switch capacitance at every
       code. op-amp A's margin is then 84 to 93 deg at every code and
       corner. The fitted pole, f0 and Q still move by up to +5.6%, -3.0%
       and -4.8% at -6 dB, because the pole's load depends on where the
       segments end while the virtual ground carries a small voltage at
       high frequency, but the channel's cutoff moves by only 0.45% at tt
       (design notes, Gain step in the first biquad).
     - Rows gain_step_error, gain_step_pole, gain_step_f0, gain_step_q
       (bench gain_ac at every code and corner), opamp_pm over every code,
       the model rows at each code, and fault segment_select
   * - A dummy capacitor of OTA 1 reset on p1 and put on the virtual ground
       on p2 adds 2kT times its capacitance of charge noise each period, as
       much as C1 and C4 together, which takes the noise budget to about
       21 nV/rtHz.
     - Serious
     - The dummy (5 units per side) floats on p1 and is never reset, and
       is sized with 16 fixed units for nearly equal crossover in both
       phases (375 and 399 MHz at tt in a scratch run of ota_loop on the
       extracted core edited to the new circuit), not for equal feedback
       factor. A floating dummy still keeps the switch's kT/C sample of
       each p2 and returns it on the next, about kT times 0.25 pF a
       period against 2kT times 0.9 pF for C1 and C4, so by hand the SC
       biquad's kT/C noise rises by about 7% in amplitude. No .noise
       estimate of the sampled noise was run.
     - Rows ota_pm and ota_pm_hold in both phases at every corner (bench
       ota_loop with the dummy on OTA 1's virtual grounds on p2); the
       noise figure is a hand estimate only
   * - A 0.4 ns non-overlap at ss_cold would be about 0.22 ns at ff_hot,
       the 4 mV offset budget does not close with today's devices, and a
       crosstalk bench with ideal shared rails couples the paths only
       through the bias and the clock buffer.
     - Minor
     - The non-overlap is set at ff_hot, 0.30 ns there and 0.68 ns at
       ss_cold, because gate delays at ss_cold are about twice those at
       ff_hot. The offset budget is redone from the diagnosis of the
       outlier sample (design notes). The crosstalk bench is Q-path work.
     - Row clock_nonoverlap (bench ota_settle); recorded run offset_outlier; open item q_path
