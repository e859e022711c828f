# Design failures

Each failure met while building, with its cause and fix. Figures are from the
schematic. Those of the whole circuit come from scratch copies of the convert
deck's circuit run at tt for one to three frames, unless a deck is named; those
of the blocks come from the block decks named with them. The power bench's come
from its own runs at tt (the replay's from its run folder, replayed again in
Icarus).

## Whole circuit and logic

- **No conversion ended: every frame gave OVR and code 1535.** The steering swap
  and the release of the comparator hold came on the same clock edge at the start
  of the MSB ramp. The comparator saw the old capacitor on CP for a moment, its
  one-way latch fired, and the pulse reset the held capacitor. Fix: pulse_ctl
  keeps DIS high for about 2.4 ns after RST falls, as it already did after CMP
  falls. The first conversion at 3 % then gave code 143 (scratch run).
- **The mid level sat 12 LSB off the end-point line (dc_levels, tt).** The
  comparator's input pair (200u/0.5u, about 0.7 pF a gate) was steered between
  C1 and C2 by transmission gates. At every swap the gate capacitance, charged
  to the other capacitor's level, shared its charge with the 13 pF held
  capacitor: about 5 % of the held voltage, a gain error in every stage. Fix:
  CP and CN stay on C1 and C2, and the comparator swaps its preamplifier
  outputs with SEL instead. The first conversions after wake-up at 3, 50 and
  97 % then gave 153, 629 and 1103 in three scratch runs, 1 LSB from the line.
- **Codes moved by several LSB from frame to frame (629, 634, 633 at one
  level).** The bench clock edges had corners only at their ends, so the
  logic's input bridge fired wherever a time step landed inside the 1 ns edge,
  up to 0.5 ns late. The sample window, the epsilon clock and every
  time-to-voltage end moved with it. Fix: the bench clock has a corner at
  mid-swing and the bridge threshold sits just below it; the same level then
  converted to 633, 634 and 634.
- **All logic outputs read zero in ngspice.** The d_cosim shim maps the first
  node of a vector to its most significant bit. Fix: the decks list the vectors
  most significant bit first.
- **The combinational signed-sum decoder was too large for a transistor-level
  power run.** It took 545 cells and 75 flip-flops. Fix: the sum is accumulated
  stage by stage by Horner's rule, acc = 2 acc +/- count, which needs 59
  flip-flops and 438 cells in all.
- **The logic as kit cells does not simulate in CI time.** With 438 cells (about
  4,000 PSP transistors), 2 us of the logic alone took 8 CPU minutes; with
  reltol 1e-3 the run stopped at 0.45 us on 'timestep too small'. Fix: the power
  bench simulates each kit cell type once at transistor level (switching energy
  at two loads, clock energy, pin charge, delay, leakage) and weights the
  energies by the toggles of the Yosys netlist, replayed in Icarus with the
  logic inputs of the same whole-circuit run.
- **The unguarded clock would have cost a fifth of the power row.** The cell
  runs gave 11.35 fJ for each clock edge of sg13g2_dfrbpq_1 at tt, so the 59
  flip-flops on the free-running clock would take 26.8 uW for their clock
  alone, which puts the total near 135 uW against 130 (reckoned from those
  energies, not simulated). Fix: Yosys puts every group of registers that share
  an enable behind a kit clock gate (sg13g2_lgcp_1); 15 flip-flops and 6 gates
  stay on the free clock.
- **The gate-level replay gave no code.** Icarus cannot read the specify blocks
  of the kit's Verilog cells, and with them stripped, the delayed_ inputs that
  their timing checks drive were left floating, so every register stayed X. Fix:
  the copy ties each delayed_ input to its pin.
- **The timed replay converted 633 to 1145.** With its measured delay on the
  clock gate, the gated registers took their clock after the data of the free
  ones had moved, a hold race that a built clock tree does not have. Fix: the
  clock gates get no delay in the replay; every other cell keeps its measured
  one, and the replay then gave the transistor run's codes.
- **A looser tolerance moved a code by 4 LSB.** With reltol 1e-3 the 3 % level
  converted to 139 instead of 143, and ran no faster. Fix: whole-circuit decks
  keep reltol 1e-4 and take a 5 ns maximum step, which halved the run time.
- **The decks could not find adc_top.** signoff supplies the listed leaf cells
  only. Fix: the shared bench include reads ip/adc_top.spice, which reads
  ip/adc_core.spice.

- **Looser step control moved a code by 46 (CPU attempt, V10).** To cut the
  cost of a conversion (about 28,000 time points for 7 us, 87 % of the time in
  device evaluation) the first conversion at 3 % was run at tt with other step
  settings. xtrtol = 3 (XSPICE otherwise sets trtol to 1) gave code 159 with
  25 % fewer points, as did reltol = 2e-4 with 16 % fewer. Both together, and
  xtrtol = 5 alone, gave 113 and 198: the sample on C1 and VSET were the same to
  1 uV, but the first comparator event came 5 ns early or late. We keep
  reltol = 1e-4 and the default step control. The maximum step (the tran
  step) does not move the code: 50 ns in place of 5 ns gave 159 again with the
  same number of points, so decks that wait with the clock stopped use 50 ns.

- **Zero input read as an in-range code (overrange deck).** With VIN at 0.2 V
  I_IN is zero, but the conversion's offset left a sum of 1 at slow_cold, and of
  5 at tt and fast_hot once the thick-oxide reset switches were in, which the
  logic took as codes without OVR. Fix: sums up to 16 codes read as zero input
  (code 0 with OVR); the span's lowest code is about 87 at fast_hot. The
  sequence test has cases at 3 and 15 codes.
- **ngspice stops at slow_cold on a zero input (overrange deck).** With I_IN
  zero, C1 holds only the epsilon clock's charge, so the MSB ramp meets it
  exactly one clock into the ramp, on a clock edge, by construction. At
  slow_cold with the thick-oxide reset switches the step then collapses
  ('timestep too small' at 6.258 us, 58 ns into the ramp); more transient
  iterations (itl4 = 40) did not help. The same input converted to 0 with OVR
  with the earlier reset switches. Not fixed: open in signoff/pending.
- **The over-range deck's first draft missed both levels.** Its second
  conversion was started 2.2 us after PD, while the first (at 1.15 V) still
  ran, since a sum past the range ends only with the last stage; and at
  fast_hot 1.15 V converted to 1420, inside the range, because R_in is higher
  there. Fix: EN restarts the second conversion after 5.3 us, and the high
  level is VIN = VDDA, past the range at every corner.
- **Step control again, on the redesigned comparator (CPU attempt 3, V10).**
  The first two conversions of convert at tt (3 and 25 %, 10.2 us) were run
  with XSPICE's trtol of 1 and with xtrtol 3, 5 and 7, and with reltol 2e-4
  and xtrtol 3. Codes 167 and 388 came out at 1, 3 and 5 (at 3 and 5 the
  second conversion took three clocks less, with the same code), with 164,179,
  128,098 and 115,849 Newton iterations. xtrtol 7 stopped with 'timestep too
  small' at 7.64 us, and reltol 2e-4 with xtrtol 3 at 3.89 us ('trouble with
  node pd'). With xtrtol 3 in every deck that runs the logic, wakeup at
  slow_cold then stopped the same way at 67.95 us, and its log held 31
  d_cosim warnings 'XSPICE time is behind vtime': the analog step was rejected
  after the Verilated logic had already moved on, so the logic can act on an
  event that the redone step places elsewhere. At trtol 1 the same deck gave
  no such warning. Not kept: the decks run at XSPICE's trtol of 1 again, and
  the step control is not a CPU lever while the logic runs through d_cosim.
- **Tails, waits, solver and step limit saved no CPU (CPU attempt 4, W9).**
  Counted first on a scratch copy of dc_levels at tt up to its first code
  (.options acct, rusage): 30,566 time points (7,480 rejected) and 92,174
  Newton iterations, 86 % of the time in device evaluation. Of a conversion's
  18,800 accepted points, 63 % lie at its 19 comparator decisions and pulses
  (steps of 5 to 30 ps), 16 % follow the logic's control edges, 11 % sit at
  clock edges and 10 % on the ramps; a 60 us wait with the clock stopped costs
  about 1,200. Tried: KLU (the powered-down operating point fails, singular
  matrix in the reference mirror), maxord 3 (the same run), a 1 ns step limit
  (5 % more iterations), chgtol 2e-14 and 1e-13 (11 and 36 % fewer
  iterations, but 166 in place of 167 at tt and one 'XSPICE time is behind
  vtime' a comparator event at slow_cold), the clock as d_source events (14.5
  % fewer, 12 such warnings), slower clock ramps (2 % fewer). Decks ending 0.25
  to 0.35 us after their latest code and trimmed clock bursts in wakeup removed
  1.7 % of the points with every code unchanged, and no measurable CPU (wakeup
  at tt beside its former deck: 17.7 against 17.6 minutes), so they were not
  taken. The conversions hold at least 97 % of the decks' time, and each is
  needed by a row of its own deck.
- **Voltage tolerance and device bypass saved no time points (CPU attempt 5,
  W9).** One conversion of core_levels at tt (5.3 us, scratch copy with
  rusage): 21,242 accepted and 7,186 rejected time points, 85,773 Newton
  iterations, 83 % of the time in loading the devices. vntol 1e-5 and 3e-6
  gave 21,243 and 21,225 accepted points and the same code (180); bypass=1 the
  same 85,773 iterations, in 235 s against 269 s for the reference run beside
  other work, a difference that one run each can't separate from the
  machine's load. Not taken. With the model's 27 runs of about 1.8 CPU
  minutes and the agreement's three conversions, the sign-off run holds about
  40 whole-circuit conversions of 3.5 CPU minutes each, which the rows of the
  specification and the project's own rows each need.
- **The extracted core cost 30 to 50 % more CPU than its schematic.** Magic
  extracts each finger of a multi-finger transistor as a device: 283
  transistors against 194. Fix: tools/merge_fingers.py merges fingers with the
  same model, size, gate, bulk and pair of drain and source nets into one
  device with m, keeping the totals of their diffusion areas; signoff matches
  the merged netlist against the schematic and checks its capacitance against
  Magic's (pex), and every deck that runs the core now takes it. core_levels
  at tt, run on the merged netlist (then still with the xtrtol 3 of the entry
  above), gave the codes of the sign-off run on the unmerged one (179, 658,
  1138).
- **The powered-down operating point at slow_cold failed in the whole
  circuit** (gmin and source stepping failed, PD read nan): first in overrange
  with the reference mirror's unit arrays written as one line each with m (22
  transistors fewer), then in dc_levels with the cells one by one and the drawn
  core. First fix: the remedy of pdown, itl1 = 1000 and itl6 = 200, in every
  deck that runs the whole circuit. With the retuned pulse timer the crossing
  at ss, -40 C, 1.08 V with wcs passives failed again (cmp_pulse), and more
  gmin and source steps did not help; 1 or 10 Tohm from every node to ground
  (rshunt) did. Fix: those decks also take rshunt = 1e13, 0.1 pA at a volt,
  far below the 10 nA held-node and 1 uA power-down budgets. With both, the
  mirror's unit arrays as m lines solved the powered-down point of dc_levels,
  overrange and wakeup at slow_cold and fast_hot, and gave the same pdown,
  mirror_loop, mirror_match and noise figures at the three corners as the
  cells one by one. But in the clean-clone run of commit 397acc4 the spread of
  the I_OFS to I_REF ratio over eight mismatch samples rose from 0.17 to 0.26
  % (ofs_ratio_sigma, 0.2 %). The kit's model file scales a transistor's
  threshold mismatch by 1/sqrt(m); the rppd's handling of m was not read, and
  a resistor that draws one unit's mismatch for all m would explain the rise.
  The mirror is back to its cells one by one.
- **Conversions end later with the drawn core.** With the extracted core the
  first code came 3.89 us after EN at fast_hot, not 3.64, so dc_levels ended
  before its third code. Fix: the decks run 0.5 to 0.8 us longer, and
  wakeup's clock bursts around the cold wakes are ten clocks longer.
- **core_levels read a late conversion at the wrong level at slow_cold.** The
  core alone converts more slowly than the whole circuit (its first code 4.85 to
  5.05 us after PD, not 4.2), so the first code came after the bench had moved
  to the next level. Fix: each level is set while EN is low, after the previous
  code; the row then gave 0.50 LSB at slow_cold.
- **Gating the clock with a behavioural source saved no time points.** The
  repeating PWL behind the gate kept its breakpoints, about 710 time points a
  microsecond during a wait. Fix: the clock is a series of PULSE bursts with a
  pulse count, which leave no breakpoints while stopped.
- **pdown found no operating point at slow_cold** once the thick-oxide reset
  switches were in (the transient's initial point stopped on 'timestep too
  small'). Fix: more operating-point iterations in the deck (itl1 = 1000, itl6
  = 200), which gave 0.0005 uA. Which node makes the powered-down point hard to
  find was not traced.
- **The reset switches are thick-oxide devices (sg13_hv_nmos), but the
  specification has every block on sg13_lv.** They were chosen for the held
  node's leakage (case V7 under cur_switch below). Not mended: an lv T-switch,
  two lv NMOS in series whose middle node is pulled up while off so that the
  device on the capacitor sees a negative gate-source voltage, is the change to
  try, with the layout redrawn. Open in signoff/pending.
- **The gate-level logic loses a comparator event that falls just before a
  clock edge (power bench, tt, with the redesigned comparator).** In both
  frames a CMP pulse ended 0.42 ns before a rising CLK edge. The RTL takes the
  event in the same edge through new_event = ev_tog ^ ev_seen, which several
  clock-domain registers (state, second, edges, clk_tog) read at once. In the
  kit-cell netlist, replayed in Icarus with the measured cell delays, ev_tog
  reaches those registers around the edge, they disagree, the stage then waits
  for an event already taken, and the conversion ends on the stage's seventh
  edge with OVR and 1535. The transistor run, whose logic is the RTL through
  d_cosim, gave 640 in both frames. With about 20 events a conversion and a
  window near 0.5 ns in 50 ns, a chip would hit this in a good share of its
  conversions, so it is a fault of the logic, not of the bench. Fix: the
  event domain keeps two toggles that count its events in Gray code (tv_tog
  on the events that open time-to-voltage, ev_tog on the others), and one flop
  on CLK samples each (ev_sync, tv_sync); nothing else in the clock domain
  reads the event domain. An event is decided on the first edge after it and
  acted on at the next, so time-to-voltage still ends on the second edge after
  its event, each stage counts one edge more and the sum constant moves from
  171 to -170. Every control that the clock alone decides now leaves a flop
  decoded from the next state, which also removed the sub-nanosecond pulses on
  RST1 and REF_ON that the slow-corner gate-level run showed at two state
  changes of every conversion. The convert deck at tt gave 167, 388, 639, 889
  and 1110 again with the new logic (signoff sim of commit fadc391), and
  wakeup at slow_cold 4.85 us as before.
- **With PD high from time zero the RTL's outputs stayed unknown (reset test,
  Icarus).** The registers reset on a rising PD, which never comes when PD
  starts high, and the event toggles reset on a rising edge of PD or ev_clear,
  which stayed high: 37 unknown samples, SEL unknown until the first DONE.
  Fix: PD forces every output, and reaches the event domain through pd_sync
  and ev_clear, which it sets at once and which then have an edge at the first
  clock; the reset test then counted none in the RTL and in the netlist.
- **SEL pulsed for 0.19 ns at the slow corner (gate-level test, a comparator
  that fired twice).** A dropped conversion left both event toggles high, and
  ev_clear cleared them together, so the XOR saw two inputs move. Fix: ev_clear
  holds SEL low.
- **The power row read 140.4 uW on the flow's netlist (power bench, tt).** The
  flow's netlist had 31 registers on the free clock (synchronisers, control
  flops and single registers whose own enables Yosys left ungated) and a clock
  tree of eleven always-running sg13g2_buf_2. Fix, in two steps: registers
  grouped by one enable each behind five clock gates, with the frame counter's
  upper bits every fourth clock and the wake count in the frame counter, which
  left 9 registers on the free clock and gave 130.4 uW; then a tree of
  sg13g2_buf_1, 129.1 uW. The tree keeps its latency-balancing buffers (five
  with buf_1); a delay-buffer derate of 0 in clock_tree_synthesis left them in
  place.
- **The replay of the flow's netlist converted 639 to 1151 (power bench, tt).**
  The transistor run's logic (the RTL through d_cosim) decided each event at
  the CLK pin, the netlist 0.73 ns later behind its clock tree, so an event
  between the two was counted one edge apart and the replay, open loop, went
  its own way. Fix: the replay brings CLK and CMP forward by the clock tree's
  and the event register's delays, measured in Icarus on the same SDF; it then
  gave 639.
- **The netlist reader took the flow's port buffers for ports.** ORFS names the
  buffers of input ports input1, input2, and the declaration pattern read
  'input2 (.A(en), ...' as a port list. Fix: the keyword must end at a word
  boundary; a test reads a buffer of that name.
- **The gate-level test blamed the logic for its own timing (gate_level on the
  flow's netlist).** Its RTL twin, which tells an event from a clock edge close
  to it, took its edges at the macro's pins, but the netlist decides 0.7 to 1.2
  ns later behind its clock trees and the clock gate of the synchronisers, so
  10 to 13 race cases were ambiguous or a code apart. Fix: the twin takes the
  clock late by the measured lag at the event synchronisers, and each event
  when the netlist's toggles move; an event close to an edge is judged against
  the twin's code, where the last stage's count decides the same way.
- **The power row was missed at 97 % of the input span: 131.9 uW against 130
  (power bench, tt).** The bench converted mid-span only, where it read 129.2
  uW. A conversion's energy grows with its length: the comparator (75.7 uA on)
  and I_REF (30 uA) stay on from the warm-up to the last event, about 0.8 uW
  for each clock, and the 97 % conversion took 75 to 79 clocks against 73 at
  mid-span. The model bench's sweep at tt runs 61 to 81 clocks over the span
  (EN to VALID less its four clocks of synchroniser and strobe), the longest at
  0.757 V. Fix, in three steps, each through the power bench at tt:
  1. The comparator on only from the end of the warm-up (state ARM) instead of
     all of it. On one clock ahead of the sample: 131.6 uW at 97 % and 126.6 at
     mid-span, but the DC codes at tt rose from 166 / 638 / 1110 to 168 / 641 /
     1112 (dc_levels): the input pair's kick, taken by C1 and C2 in reset, had
     not settled when C1 was released. Two clocks ahead gave 166 / 639 / 1110,
     three 166 / 638 / 1110, and both gave 266 / 792 / 1314 at slow_cold and
     82 / 507 / 931 at fast_hot; two were kept. As a flop of its own enable,
     EN_CMP's register had landed on the free clock (0.47 uW); the ARM state
     puts it among the control flops.
  2. The clock tree without insertion delay: the 5 to 6 latency-balancing
     buffers and the second H-tree in front of the free-running registers went,
     3 buffers run on every edge instead of 12: 127.2 uW (a delay-buffer derate
     of 0 had left them in place).
  3. pd_sync and wake_done behind one clock gate that closes after the wake
     clocks: about 1 uW less on the clock pins, partly lost to the new
     placement.
  With all three: 126.7 uW at 97 % and 122.0 at mid-span, and 128.2 uW at
  0.757 V, the highest measured. The flow's placement alone moves the logic's
  share by about 0.5 uW from one netlist to the next.

## Real-number model

- **The MSB ramp never ended in the model.** The comparator model took the
  far root of its crossing equation when the ramp bends down with the
  mirror's output conductance, so the crossing was placed microseconds late
  and the sixth MSB edge dropped every conversion with OVR. Fix: the near root
  in the form that keeps its digits when the bend is small; the ideal
  parameters then gave DNL 0.000 over the span.
- **A sweep took 46 s in Icarus.** The RTL and the event-driven blocks cost
  about 80 us a clock, so a corner's sweep, sine and samples would have taken
  minutes. Fix: the model is built once by Verilator (--timing) and reads each
  run's parameters at time zero, 6.5 s for the sweep. Verilator runs an
  intra-assignment delay as a blocking wait, so the comparator schedules its
  evaluations and decisions in fork/join_none processes that carry a serial.
- **The model bench printed no table at one corner.** It wrote the list of
  levels and the records of their conversions to the same file, so the
  simulator read an empty list. Fix: level_inputs.txt for the list.
- **Parameter runs used a stale model.** The make rule built
  build/model/NAME from model/NAME.sv, and the bench's file was bench.sv, so
  make found no rule and kept the first binary. Fix: the file is
  model_bench.sv, after its module.
- **The model bench crashed on a C2 a unit short (fault_model, clean-clone
  runs of 9d359df and 3f1d16f).** The core decks timed every ramp from one
  node capacitance, so C2's ramps ran a quarter early and the crossings deck
  found no crossing in its window. Fix: a short caps deck measures C1 and C2
  first and each ramp is timed with its own node. At slow_cold the 0.05 V
  crossing of the smaller C2 then left 9.2 ns of one-rate ramp against the
  10 ns the slope fit asked for (now 6 ns), and in one mismatch sample the
  calibration crossing came 3 ns late, so its CMP pulse outlasted RST_CMP at
  37.5 ns after the predicted crossing; RST_CMP now rises at 40.5 ns, still
  before the comparator can fire again at fast_hot (44 ns). The fault then
  gave 73 to 299 missing codes in every sample tried at the three corners
  (signoff sim of the patched copy, two samples a corner).
- **The crossings deck stopped at slow_cold, mismatch sample 3 (clean-clone
  CI of commit 593dda4).** ngspice stopped on 'timestep too small' at nsrc,
  the bench's I_REF source, as crossing 2's CMP pulse ended, so the run gave
  no DNL and the planted model fault could catch nothing. 30 fF on the source
  moved the stop to 712 ns. Fix: 10 Tohm from each node to ground (rshunt), as
  the wakeup deck has. The parameters move in the fifth digit (a comparator
  delay by 40 ps), which moves the slow_cold DNL by a record or two: 0.66 /
  0.65 / 0.84 / 0.84 LSB before in the nominal and samples 1, 2 and 4, 0.47 /
  0.65 / 1.02 / 0.47 after (signoff sim of the model bench at the three
  corners, every run with a value). The clean-clone CI of commit a5262ba
  then stopped the same way in the planted model fault, at tt sample 4 as the
  comparator fired. Fix: 1 kohm between the bench's source and the core,
  which leaves the core's current as it was; 30 fF there had moved the stop
  elsewhere. Every run of the model bench, and of the planted fault (76
  to 318 missing codes), at the three corners then gave a value (signoff sim).
  The clean-clone CI of commit 235d0ec stopped the same way at nsrc, in the
  planted fault at slow_cold sample 4: the mirror's start sink adds devices
  ahead of the core, so every mismatch draw moved. 100 fF on the source moved
  the stop to slow_cold sample 3. Fix: the ammeter between VDDA and the
  source, so the source drives the core's node directly and no node hangs
  between an ideal source and a 0 V source. Both stopped runs then finish,
  and every run of the model bench at the three corners gives a value
  (signoff sim). In the planted fault the twelve mismatch runs that it
  judges give 73 to 312 missing codes, but its nominal run at slow_cold still
  stops at the comparator event, now at nsw, so that copy has no SNDR there.
  The deck stays open to this (open item model_deck_steps).
- **Model and transistors disagree by 8 LSB at the 3 % level (agreement,
  tt).** The extracted core alone, fed 2048-code ideal currents by bench
  sources (core_levels at tt), converts 173.7 / 655.0 / 1136.3 to 180 / 660 /
  1139, and the model with the same core parameters to 173 / 655 / 1136. The
  core transient of the model bench shows the comparator's input pair moving
  the nodes far more than the plates' 5.6 fF: a CMP pulse that resets the held
  node from a level L takes the ramping node down by 0.50 mV + 6.2 mV/V x L,
  and a held node rises by 0.45 mV + 6.6 mV/V of the ramp that approaches it
  (tt, clean-clone CI of commit 9d359df). Attempts on the model, each with
  the tt parameters of one earlier signoff sim of the model bench (kick 0.55
  mV + 6.1 mV/V, follow 0.33 mV + 6.6 mV/V, fitted on its core transient),
  against the transistors' 167 / 639 / 1110 (whole circuit) and 180 / 660 /
  1139 (core alone):
  1. the plates' coupling alone: 159 / 635 / 1112 and 173 / 655 / 1136;
  2. the reset kick as measured: 166 / 645 / 1125 and 180 / 665 / 1149;
  3. the kick and the follow as measured: 166 / 651 / 1132 and 181 / 668 /
     1158.
  The kick and the follow are nearly equal, the two halves of one charge that
  the pair takes and gives back, and taken one-sided they move the gain the
  wrong way, so the model keeps the first form and the block decks still
  measure and print both. What sets the core's offset of about 7 codes is not
  found: open in signoff/pending (agreement).

## ref_mirror

- A cascode replica in the input leg, with VCASC taken from the gate line, had a
  second stable state (gate line at -0.43 V at slow_cold). Fix: no loop from the
  gate line through VCASC back into the input leg.
- The VCASC bias leg was not gated and drew 2.6 uA in power-down. Fix: a PMOS
  switch on PD at the top of the leg.
- A plain diode gate line slewed from VDDA at 5 uA for over 1 us, so VSET was
  470 mV off at the sample. Fix: an NMOS follower loop, boosted while BYP.
- EN_REF gating moved about 200 fC onto the filtered gate line (40 mV, +5 % of
  I_REF). Fix: bypass and boost for about 150 ns on each EN_REF edge.
- A PMOS follower put the IREF pin below 0 V. Fix: NMOS follower, which puts the
  pin near 0.6 V, and a cascode on the input drain.
- The boost ended as the bypass opened and left a step on the filtered line.
  Fix: an RC sequence reconnects the filter 50 ns after the boost request ends,
  and the boost stops 50 ns later.
- The VSET fast-charge leg was 1 to 9 % low from shrunk cells and a series switch
  that collapsed at slow_cold. Fix: identical cells, a top switch matched by one
  on the VSET cell, and the cascode at the same current density.
- Two instances had the same name. Fix: renamed.
- **VSET at the first sample, review case V1 (mirror_match deck, tt /
  slow_cold / fast_hot, VSET 1.2 us after PD against its settled value).** The
  first cut was 1.23 / 2.34 / 6.44 mV against 0.5. At fast_hot the
  fast-charge switch leaked 18.7 nA through R_F once BYP fell, and the boosted
  gate line sits 1.26 mV below its normal level, which the fast leg passes on
  to VSET about 3.2 times. Gate tunnelling of the nine filtered cells (about
  0.65 nA) across the 1 Mohm gate filter also made I_REF drift 0.24 % after
  each bypass. Attempts, each run at the three corners:
  1. Boost for the first 0.2 us only, the fast cells on a switched gate line of
     their own, and a 10 uA VSET leg into 2.2 pF with a 4 Mohm R_F bypassed
     until BYP fell: -2.74 / +7.59 / -9.29 mV. The end of the boost moves the
     gate line by about 2 ns V, and the fast leg follows it.
  2. The same with BYP and EN_REF at 1.0 us: -4.22 / +0.41 / -13.98 mV.
  3. Gate filter 330 kohm and 15 pF with 3.3 kohm in series with its bypass,
     the boost at 50 uA while BYP only, no boost at EN_REF edges: 0.36 / 1.09 /
     5.35 mV; eight mismatch samples at tt 0.22 to 2.59 mV.
  4. Attempt 3 with a smaller fast-charge switch (kept): 0.15 / 0.45 / -2.46
     mV; eight samples at tt 0.05 to 2.35 mV, sigma 0.74 mV.
  5. A start-up pull-down on the gate line in place of the boost (+5.3 uA):
     best -0.30 / +1.57 / -1.50 mV; the gate line undershoots 0.3 to 0.6 V at
     start-up and overcharges the filter through the fast leg.
  6. A cascode on the IREF pin and the fast leg ended on a timer: 0.36 / 4.14 /
     2.09 mV.
  7. Two stacked NMOS in the fast-charge switch: the settled VSET no longer
     moves with the leakage (0.35 mV against 9.3 mV with one NMOS), but the
     first sample is -0.45 / -0.53 / -4.28 mV. The fast leg itself has not
     settled by the end of BYP (its time constant with the 16 pF filter is
     0.15 us, the 0.8 us of BYP about five of them after the gate line's
     start-up).
  8. Attempt 7 with the filter at 8 pF behind twice the resistance (same
     pole): 2.13 / 1.36 / 4.71 mV. The fast leg now settles, and what is left is
     its offset from the boosted gate line.
  9. Attempt 8 with the boost ended by a 400 ns timer inside BYP: 4.04 / 8.85 /
     -9.17 mV; the end of the boost kicks the gate line past the end of BYP.
  10. Attempt 8 with a 12 uA boost: the gate line does not start in time (115 /
     11 / 145 mV).
  11. Attempt 4 with an NMOS cascode on the IREF pin (gate at 0.6 VDDA from a
     divider, +1.2 uA): -0.49 / 0.25 / -3.90 mV.
  12. Attempts 7, 8 and 11 together: 1.57 / 1.29 / 3.34 mV. An operating point
     with BYP held high shows the fast leg within 0.1 mV of the VSET cell
     without the boost, and 2.1 mV high with it: the boost lowers the gate line
     by 0.66 mV at fast_hot, because the follower's Vgs rises 122 mV and the
     cascoded input cell's gain (about 45 dB) leaves that much on its gate.
  13. Attempt 12 with the input cascode at L = 2 um for more gain: 2.35 /
     0.93 / 4.72 mV, and the input leg loses headroom at slow_cold (VSET
     settles at 0.684 V in place of 0.633 V).
  Attempt 4 stood until the IREF pin was given capacitance (next item). The
  mismatch spread is that of the fast leg against the single VSET cell, so a
  fix needs a last phase in which the VSET leg alone settles the filter with
  R_F bypassed while the gate line is quiet.
- **Wake-up with capacitance on the IREF pin (wakeup deck with 0.5 pF from the
  pin to ground, every corner, and a wake after a 1 us power-down).** In
  power-down the pin is clamped to VSSA and the input drain x pulled to VDDA.
  When PD fell, XMINS joined them, the pin's charge came from x, the sink then
  ran x to 0 V while G was still high, and the follower let the boost drive G
  about 0.2 V below its level. The 17-cell fast leg charged XCF too high and
  could not pull it back before BYP fell. With the mirror of attempt 4 the
  first codes at tt were 1089 and 142 against the settled 1111 and 165, and
  141 after the short power-down (VSET 10.2 and 11.1 mV high at the first
  samples); at slow_cold 1294, 243 and 243 against 1315 and 266; at fast_hot
  906 and 43 against 936 and 83, and OVR with code 0 after the short
  power-down. Runs on a
  scratch copy of the mirror_match deck (VSET at the first sample, with 0.5 pF
  and a 100 Mohm sink; mirror_match's own 10 Mohm and no capacitance in
  brackets), at tt / slow_cold / fast_hot:
  1. An NMOS follower from VDDA into the pin with its gate on G, switched by
     BYP: 2.2 / 4.3 / 0.4 mV with a 10 Mohm sink, and -1.8 / -1.3 / -3.4 mV
     with no capacitance.
  2. x and the pin held at VDDA for 40 ns after PD falls: -3.2 / -4.7 / -6.6
     mV with a 10 Mohm sink, almost the same with none or 2 pF. The wake no
     longer depends on the pin, but XCF now comes from below and the 17-cell
     leg (0.13 us with XCF) leaves it short when BYP falls.
  3. Attempt 2 with 34 cells into R_set/34: 0.43 / 0.83 / 2.39 mV. XCF now
     settles and takes on the boost's offset on G (0.2 mV at tt, 0.7 mV at
     fast_hot, about three times on VSET).
  4. Attempt 3 with the boost ended 350 ns after PD: 7.0 / -73 / -5.7 mV
     with a 10 Mohm sink. The loop is slow at the follower's 2 uA and does not
     settle again in BYP.
  5. Attempt 3 with the input cascode's gate on a tap at 0.85 and 0.75 of the
     bias resistor: worse at tt and fast_hot (0.63 and 0.88 mV at tt).
  6. 31 cells into one R_set/31 resistor: -0.61 / -0.25 / 1.31 mV (0.44 /
     -0.12 / 3.42), but the eight mismatch samples at tt spread to -2.1 to
     5.1 mV (the short resistor), and the phase margin at slow_cold fell from
     47.9 to 41.1 deg, from the cells' gate capacitance on the follower's
     output.
  7. Attempt 6 with XCX at 13 um to restore the margin: 49.6 deg, but I_REF at
     tt came within 0.05 % only 6.7 us after PD.
  8. Kept: x and the pin held at VDDA for about 20 ns (XMXPU, 4u/1u, from an RC
     delay of PDB), 30 cells into R_set/30 built of 4 x 4 units, the cells'
     gates on a line joined to G only while BYP, and XMINK and XMXPU at L = 1
     um, as their leakage at fast_hot is input current: -0.66 / -0.45 / 1.45 mV
     (0.40 / -0.31 / 3.61). The mirror's phase margin is now 69 / 63 / 72 deg.
  The wakeup deck with 0.5 pF then gives first codes 1110, 166 and 166 (after
  the short power-down) against 1111 and 165 at tt (4.70 us), and 1315, 267
  and 267 against 1315 and 266 at slow_cold (4.65 us). At fast_hot they are
  921, 68 and 66 against 931 and 80, and 927, 78 and 76 against 931 and 83
  with no capacitance on the pin. VSET is 1.6 mV high at the first samples,
  and each boost edge (BYP, EN_REF) moves x by about 0.12 V, so the pin's
  charge still passes through the loop there and leaves I_REF 2.2 % low 1.2
  us after PD and 0.5 % high after that in the mirror deck. That miss stays
  open.

- **Wake at ss, -40 C, 1.08 V with wcs passives (crossed corners; mirror_loop,
  ref_mirror and wakeup decks).** The input cell has 0.10 V across it there
  (0.14 V at slow_cold): the cells' rppd drops more at wcs, while VCB, set by
  a ratio of two rppd, does not follow. When PD falls the pin runs x below 0 V
  before G has come down, and the cell, close to triode, lifts x back with
  under 1 uA to spare, so the loop leaves its rail only about 0.75 us after PD.
  The boost has then held G 15 mV low for most of BYP, and the fast leg
  charges VSET 42 mV high (ref_mirror deck; 54 mV in the wakeup deck with 0.5
  pF on the pin, whose first codes are 833 against the settled 971 and OVR
  with code 0 against 104). I_REF is within 0.05 % only 4.7 us after PD.
  Attempts, first on a scratch copy of the mirror_loop deck's wake at that
  crossing, then in the decks:
  1. Boost sink of 22 to 41 um of rppd in place of 45 um, and of 90 and 180
     um: from 35 um down x stays above 0 V, and at 30 um VSET is within 0.6
     mV at the first sample, but the mirror decks then give tt a start-up of
     2014 ns against 1400, slow_cold's VSET -0.80 mV against 0.5, and 7.9 us
     at ff, 85 C, 1.08 V with bcs passives. At 90 and 180 um the loop does not
     settle in BYP.
  2. VCB lowered by the bias resistor at 200, 170 and 140 um in place of 240
     um: the cell gets its headroom and starts in 1.24 to 1.33 us, but x
     still falls below 0 V and VSET is 3 to 9 mV high at the first sample.
     A lower VCB also takes the boosted input cascode further into triode at
     the fast corners (23 mV across it at ff, -40 C, 1.32 V with bcs
     passives). Run at that crossing only.
  3. A start sink: 90 um of rppd from G, on for about 300 ns after PD falls at tt (a
     NOR of PD and PDB delayed by 800 um of rppd and a 26 um cmim), with the
     boost as before. At that crossing x stays above 0.1 V, the start-up takes
     1269 ns and VSET is 1.24 mV high at the first sample, and tt and fast_hot
     improve (0.40 to 0.05 mV and 3.61 to 3.09 mV, mirror_match), but
     slow_cold's VSET moves from -0.31 to -0.81 mV. A 5 pF cmim on VCB beside it made VCB settle slowly after
     power-down (I_REF 1.5 % low 1.4 us after PD at that crossing).
  Attempt 3, without the cmim, gave first codes 962 and 99 against 971 and
  104 at that crossing, and 78 after a 1 us power-down (10, 6 and 29 LSB):
  VSET was 1.3 mV high at the first samples, and the return from the boost,
  with the input cell still near triode, left I_REF about 0.4 % high while
  the gate filter's bypass closed. It cost the wake-up at slow_cold (next
  entry) and was taken out again, so the miss at that crossing stands as it
  was before it.

- **Wake-up at slow_cold lost to the start sink (wakeup_op deck; review case
  P6).** With the start sink of the entry above, a wake from the
  powered-down operating point at slow_cold with 50 fF on IREF and VIN
  through 1 kohm gave a first code at 3 % of 283 against the fourth
  conversion's 280 (2.74 LSB), so the first code within 2 LSB came 13.95 us
  after PD; at 97 % 1300 against 1298, and 1300 against 1299 with 1 fF
  (signoff sim of the wakeup_op deck). VSET was 0.93 to 0.96 mV low at the
  first sample. The wakeup deck had passed, as it wakes from the
  powered-down point only at 97 % with 0.5 pF and 100 ohm. Cause, from a
  scratch copy of the mirror_match deck's wake with the gate line, x, the fast
  leg and VSET written out: with BYP high the 30-cell fast leg settles 1.0 mV
  below the VSET cell at tt and at slow_cold in a steady operating point
  (0.14 %, vfast 636.20 against vraw 637.23 mV at slow_cold). Without the
  sink the pin runs x to 0 V, the boost holds G low, and XCF overshoots and
  comes down to -0.31 mV by the first sample. With the sink x stays above
  about 0.45 V, XCF charges from below and lands at the fast leg's level, -0.81
  mV. At tt the boosted gate line sits 0.5 mV low, which the same deficit
  cancels (0.05 mV). Attempts on that copy, VSET at the first sample at
  slow_cold and at ss, -40 C, 1.08 V with wcs passives (without the sink
  -0.33 and 42.4 mV, with it -0.81 and 1.24 mV):
  1. Start sink of 180, 360 and 720 um of rppd in place of 90 um: -0.64 and
     9.8, -0.52 and 27.6, -0.44 and 35.0 mV; 60 um: -0.88 and 1.08 mV.
  2. Its on-time, XRST at 400, 200 and 100 um in place of 800 um: -0.79 and
     3.9, -0.62 and 16.2, -0.45 and 39.3 mV; at 1200, 1600 and 2400 um: -0.86
     and 0.74, -1.11 and -0.35, -0.89 and 1.54 mV, with tt at -0.22, -2.08
     and 0.14 mV.
  3. The fast leg's 16 resistors at 18.158 um in place of 18.133 um, for the
     0.14 %: slow_cold -0.01 mV and the crossing 1.91 mV, but tt 0.95 and
     fast_hot 4.10 mV against 0.05 and 3.09.
  Every start that keeps x off its rail at slow_cold leaves XCF at the fast
  leg's level there, and the one change to that level moves tt out of 0.5 mV.
  Weighed by the requirements, the wake-up binds at slow_cold, a sign-off
  corner, while the crossing is none and missed 2 LSB with the sink too, so
  the mirror of commit bdea1b6 is back. With it wakeup_op gives 281 against
  280 at 3 % (4.6 us), 1299 against 1298 at 97 % (4.7 us) and 1299 against
  1299 with 1 fF (4.7 us), VSET 0.38 to 0.40 mV low at the first sample
  (signoff sim, and the same codes in the clean-clone CI of commit 60c13b5). At
  ss, -40 C, 1.08 V with wcs passives the wakeup deck on this mirror again
  gives 833 against 971 at 97 %, and OVR with code 0 against 104 at 3 % and
  after a 1 us power-down, VSET 54 mV high at the first samples
  (crossed_corners in signoff/pending).

## cur_switch and int_caps

- **Held-node leakage, review case V7 (cur_switch deck).** The 30u/0.13u lv
  reset switch leaked 39.4 nA at fast_hot with 0.42 V across it, and the I_IN
  switch (1u/0.3u) 5.3 nA more; the steering PMOS and the comparator gates were
  near 0.03 and 0.01 nA. Stacking or lengthening did not help: the lv NMOS
  leaks more per um at longer channels here (13 nA per 10 um at 0.13 um, 104 nA
  at 0.5 um), and an lv stack of equal on-resistance still leaked 27 nA. Fix:
  thick-oxide reset switches (sg13_hv_nmos, 100u/0.45u) with half-size
  dummies, driven one inverter later, that take back the injected charge, and
  the I_IN switches at 0.13 um: 0.010 / 0 / 1.06 nA at tt / slow_cold /
  fast_hot.
- **Reset injection difference between C1 and C2 (core_match, eight mismatch
  samples at tt), against 20 uV sigma.** The thick-oxide switches' threshold
  mismatch sets it (one sample went from -45 to -1.5 uV with their mismatch
  off). Attempts: half-size dummies 37.6 uV (kept, for the lowest injection),
  no dummies 27.2 uV, quarter-size dummies 31.4 uV; the lv switch gave 25.5
  uV. The difference is a constant level difference at every comparison, which
  the alternation cancels like the comparator's offset, so the 20 uV bound set
  before the run is under review; it stays open in signoff/pending.

## Drawn core

- **The whole circuit gave codes -1, 166, 638, 888, -1 (done 3) with the first
  extraction of the core (convert, tt).** The second comparator stage's
  outputs ran beside the first stage's, 26 to 32 fF between them. Fix:
  grounded tracks beside every comparator stage node, C1 and C2, and equal
  track lengths for paired nets; the same run then gave 167, 387, 638, 888,
  1109 (0.544 LSB).
- **C1 to C2 coupling was 16.7 fF** through facing plates. Fix: grounded
  TopMetal1 lines between facing C1 and C2 plates; 5.6 fF now.

## vi_conv

- The bias diode sat on an internal net instead of IB_OPA, so the op-amp ran
  unbiased with 12 mV offset. Fix: the diode is on the IB_OPA port.
- One 40 um output PMOS finger has a V_SG 180 mV higher in the kit's model, which
  put the gate below 0 V at slow_cold. Fix: 5 um fingers.
- Gain margin was 6 dB at tt: the 4.2 kohm nulling resistor was below 1/gm of
  the second stage and left a right-half-plane zero. Fix: 25 kohm and a Miller
  capacitor raised from 0.6 to 1.5 pF.
- Power-down pulled the first-stage output to VSSA, the input pair conducted
  backwards and the load PMOS drew 44 uA. Fix: the first-stage output and the
  gate are pulled to VDDA.
- An 80 um output PMOS gave 261 ppm of drain sensitivity at fast_hot from
  gate-to-drain tunnelling. Fix: 40 um, and longer channels in the op-amp.
- vi_loop failed with 'unknown subckt': signoff includes a cell only when the
  deck instantiates it. Fix: one closed-loop vi_conv in the deck.

## comparator and pulse_ctl

- The pulse never ended: IB_PW was left unconnected in the timer. Fix: the
  diode sits on IB_PW.
- A threshold timer alone spread 6.0 to 10.6 ns over the corners. Fix: an RC
  stage in series, which drifts the other way.
- A false CMP pulse at release: the preamplifier still showed the state before
  the swap 1.5 ns after it. Fix: one preamplifier output is pulled to VSSA while
  DIS is high.
- The delay changed 290 ps over the crossing level: the pair's output
  resistance falls at low drain voltage. Fix: 200u/0.5u pair, loads from 6.2 to
  4.2 kohm; 36 ps at tt.
- Run-in of -29 ps at slow_cold from the tail node kicking the tail bias at each
  swap. Fix: 0.94 pF cap_cmim from the tail bias to VDDA.
- About 1 uA for hundreds of ns after disable from floating nodes. Fix: those
  nodes are pinned while disabled.
- pulse_ctl drew 1.7 pC a pulse through 250 fF RC capacitors and the crowbar
  current of the inverters reading them. Fix: 60 fF, four times the resistance,
  long-channel inverters; still 1.0 pC (about 2 uA at 2 M pulses a second,
  against 1 uA).
- Bench: the held capacitor reached 83 % of its level through 50 ohm in 1.5 ns.
  Fix: the precharge starts 10 ns before the swap through 10 ohm.
- Bench: run-in jittered by 10 ps where time steps fell on the 60 ps CMP edge.
  Fix: differences are taken on a smoothed probe copy of CMP.
- **Noise per comparison, review case V5 (cmp_noise).** With the gain/latch
  stage in the estimate (noise at its diode pair over the gain to it), the first
  cut gave 248.6 / 235.5 / 247.6 uV rms at tt / slow_cold / fast_hot, not the
  57.7 uV of the preamplifier alone: the gain/latch stage has a gain of about
  1.1 into small, wideband diode nodes. Attempts against the 25 uV budget:
  1. More preamplifier gain and 96 fF on the diodes: 78 uV, but run-in -296 ps
     and a delay change over level of 696 / 2809 ps (tt / fast_hot).
  2. 96 fF on the diodes alone: 111 uV, run-in -72 / -99 ps, delay change 89 /
     258 ps.
  3. A second PMOS stage with 67 fF pole capacitors: 59 uV, but 11.9 ns delay
     and 101 / 120 uA.
  4. The second stage with 10u pole capacitors: 84 / 81 uV, but run-in +91 ps
     at fast_hot and a delay change of 64.7 ps at slow_cold.
  The kept design has the second stage with 140u rppd loads and no pole
  capacitors, 0.5 uA bleeds into the gain/latch diodes (without them run-in was
  -128.6 ps and the delay change 347.4 ps at slow_cold): 111.6 / 109.7 / 110.1
  uV, with every timing figure met. The first three attempts were measured
  before the bleeds and at the default tolerance. Run-in bounds the
  preamplifier pole near 5 ns because the input pair is linear over only about
  70 mV, and headroom at 0.02 V bounds each stage's gain near 3, so 25 uV would
  need about three times the current. The noise row (0.4 LSB) cannot close on
  this comparator; it stays open.
- Bench: at the default tolerance the comparator deck's run-in and level
  figures moved by tens of ps from event to event. Fix: reltol = 1e-4 in the
  deck; the first cut then gives run-in 1.9 / -0.6 / 8.5 ps, so the open run-in
  of design-review case R1 was mostly the simulator's.
- **The drawn core's wiring stretched the CMP pulse to 16.2 ns** at tt (the
  first pulses after PD in the whole circuit with the extracted core), against
  8 to 12 ns, and the first conversion after PD ended 0.8 us later (first code
  4.90 us after PD instead of 4.10), which would have cost the wake-up row its
  margin. The extraction puts 50 fF of wire on the RC node z beside its 62 fF
  capacitor, 42 fF on done, which a 0.5u/0.5u inverter drove, 74 fF on q and
  13 fF on the timer node vt. Attempts, each in the schematic and the layout,
  measured on the first two pulses after PD at tt / slow_cold / fast_hot in
  scratch copies of the convert deck cut at 1.9 us, with the extracted core
  (the cmp_pulse deck, added after, makes the same measurement):
  1. z's rppd 150 to 100 um, the done inverter at 2u / 0.5u, 0.13 um long:
     8.86 ns at tt; at slow_cold the pulse in dc_levels was 11.58 and at
     fast_hot the first pulse 7.86 ns, under 8. (A first reading of 9.91 and
     8.29 ns came from decks whose supply had stayed at 1.2 V.)
  2. q's pull-down from r at 2u and rn's from done at 1u, which shorten the
     end of the pulse most at slow_cold, with the rppd at 120 um: 9.03 / 11.50
     / 8.16 ns.
  3. The rppd at 130 um: 9.38 / 11.87 / 8.52 ns.
  4. Kept: the rppd at 125 um: 9.21 / 11.70 / 8.34 ns. The block deck runs the
     schematic, without the wires that the timer now counts on, so its pulse
     is shorter; the budget holds for the drawn block, and the new cmp_pulse
     row checks it in dc_levels at every corner.
