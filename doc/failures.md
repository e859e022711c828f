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
