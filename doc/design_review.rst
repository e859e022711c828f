Design review
=============

The plan was reviewed by reading before any circuit existed: the first round found
R1 to R12, the second S1 to S4. The landed whole circuit was then read against the
plan and the specification, which found V1 to V11. Each row names the run or test
that shows the case handled and its result on the schematic at the corners run so
far. Open rows are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 22 30

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - result
   * - R1
     - a 3 % input crosses 18 ns into the MSB ramp, before the comparator has settled
     - major
     - one clock of I_REF into C1 with the sample (1+epsilon), so every crossing comes at least T into its ramp
     - comparator deck (runin_ps); convert and dc_levels at 3 %
     - run-in -17.6 ps at tt against 10 ps since DIS is held 2.45 ns after RST falls: open; the 3 % level converts at every corner (dc_levels: 159 / 254 / 85)
   * - R2
     - the comparator budget was below the kT/C-style noise bound
     - major
     - 25 uV per comparison, preamplifier pole <= 8 ns, up to 90 uA gated
     - cmp_noise and comparator decks, every corner
     - 57.7 / 54.9 / 58.0 uV rms against 25: open; pole 4.4 / 3.6 / 5.3 ns and delay 6.5 / 7.8 / 5.2 ns met; 98.7 uA at fast_hot: open
   * - R3
     - noise summed in codes at fast_hot, wrong comparator weight
     - major
     - budget redone in LSB at fast_hot with the 8/3 weight
     - noise deck, each term printed
     - 0.72 LSB rms at fast_hot against 0.4: open (comparator 0.52, I_REF 0.44)
   * - R4
     - V-to-I gate out of headroom at slow_cold, 97 %
     - major
     - VSET per corner; I_IN <= 20 uA
     - vi_loop (vg_min_v), dc_levels at slow_cold
     - lowest gate 0.142 V at slow_cold (>= 0.1 V); margins 85.4 deg, 18.5 dB; the 97 % level converts at slow_cold (code 1313)
   * - R5
     - MSB overshoot left 22 mV of I_REF compliance
     - minor
     - overshoot counted against 0 ... 0.55 V
     - dc_levels at slow_cold (node_max_v)
     - largest node 0.49 V at slow_cold, within the 0.55 V compliance
   * - R6
     - a doubled residue spanning 5 edges decoded wrong
     - major
     - 3-bit stage counters, exact signed sum
     - make test-logic: decode test (all 9,765,625 combinations of counts 1 to 5) and sequence test with delay plus pulse of 25 ns
     - both pass
   * - R7
     - cascoded I_IN switches above the V-to-I drain's reach
     - major
     - I_IN steered by rail-driven NMOS switches
     - dc_levels at slow_cold
     - the 97 % level converts at slow_cold (code 1313, done 3 of 3)
   * - R8
     - an input above the range gave a wrong in-range code
     - major
     - OVR and saturated code; MSB stage bounded
     - convert (0.20 V and 1.15 V); sequence test
     - 0 and 1535, both with OVR, at tt; sequence test passes
   * - R9
     - reset residue made gain 2 - rho
     - major
     - residue <= 50 uV from 0.25 V in the shortest pulse
     - cur_switch deck, every corner
     - 0.24 / 0.19 / 0.04 uV: met; the model's use of it is not yet built
   * - R10
     - reset-switch leakage drooped the held capacitor at fast_hot
     - major
     - <= 10 nA a node at fast_hot
     - cur_switch deck (leak_na)
     - 38.7 nA at fast_hot: open
   * - R11
     - power sum left out the logic
     - major
     - power row with the logic as kit cells; registers that share an enable behind kit clock gates
     - power bench, tt
     - 116.0 uW at tt (VDDA 96.8, logic 16.0, its input pins 3.2): met
   * - R12
     - VSET could not settle and filter at once
     - major
     - R-C filter bypassed for 16 clocks after PD falls
     - wakeup deck, every corner; VSET term of the noise deck
     - 4.1 us at tt; at slow_cold and fast_hot the first code is 4 and 7 codes from the settled one: open (S2); VSET term 0.10 LSB at fast_hot
   * - S1
     - the fourth-edge cut-off saturated in-span codes at slow_cold (threshold 512 (3 - D/T))
     - major
     - MSB ramp runs to the fifth edge; OVR from the decoded sum reaching 1536
     - sequence test: 0.749 I_REF with 25 ns of delay plus pulse converts to 1533 without OVR
     - fixed
   * - S2
     - bypassing the filter resistor still charges the filter capacitor through R_set
     - major
     - a 17-cell fast-charge leg into R_set/17 during BYP
     - ref_mirror deck (vset_wake_mv)
     - 1.23 / 2.34 / 6.44 mV 1.2 us after PD falls, against 0.5: open
   * - S3
     - I_REF noise left out the input leg, multiplied by the x6 mirror
     - major
     - the mirror's gate line is filtered (1 Mohm, 5 pF) and charged fast at wake-up and EN_REF edges
     - noise deck (iref_lsb)
     - 0.41 / 0.36 / 0.44 LSB: open
   * - S4
     - EN raised with PD already low waited for a frame: 13 us
     - major
     - a rising EN restarts the frame
     - sequence test (late enable: 3.2 to 3.6 us); wakeup deck, second enable
     - sequence test passes; wakeup's second enable, mid-frame with PD low: 3.27 us at tt
   * - V1
     - VSET 1.2 / 2.3 / 6.4 mV off at the first sample; the 16 pF filter settles through 474 kohm (7.6 us), and its noise needs tau I_set >= (1 + 2 VSET / V_deg) VSET kT / sigma^2
     - major
     - VSET noise share, I_set, degeneration and settling aid chosen from that relation
     - ref_mirror deck with eight seeds and at every corner; wakeup at every corner
     - not yet: open in signoff/pending (vset_wake, wakeup)
   * - V2
     - dc_levels converts in the first three frames after PD, so a fast-leg offset e puts the mid code e/4 off the line
     - major
     - levels converted with VSET and I_REF settled
     - dc_levels printing VSET and I_REF at each sample
     - not yet: open in signoff/pending (dc_levels_settled, dc_levels)
   * - V3
     - codes.py reported codes as LSB; one LSB is 0.99 / 1.10 / 0.89 codes at tt / slow_cold / fast_hot
     - minor
     - each run's own codes per LSB
     - test-scripts (deviation_in_lsb_of_a_steeper_run); convert and dc_levels
     - convert 1.15 LSB at tt; dc_levels 1.02 / 2.27 / 3.34 LSB (2.5 and 3.0 codes at slow_cold and fast_hot were 2.27 and 3.34 LSB); the test passes. wakeup still judges codes: open (wakeup_lsb)
   * - V4
     - I_REF within 0.05 % only 297 / 618 / 2215 ns after EN_REF, which leads the epsilon clock by 600 ns
     - major
     - I_REF settled at the epsilon clock
     - ref_mirror deck at every corner
     - not yet: open in signoff/pending (iref_on)
   * - V5
     - comparator 58 uV per comparison, latch noise not in the estimate, delay change of 202 ps over level at fast_hot
     - major
     - both stages in the estimate; delay change <= 50 ps
     - cmp_noise and comparator decks at every corner
     - not yet: open in signoff/pending (comparator_noise, comparator_corners)
   * - V6
     - the I_REF term of the noise estimate takes one window at full weight, without the conversion's weighting or the shared gate line's correlation
     - major
     - each path weighted by the conversion and its correlations, at both ends of the span
     - noise deck with tests of known answers
     - not yet: open in signoff/pending (noise_weighting, noise)
   * - V7
     - 40 nA from a held node at fast_hot: 0.6 mV in 200 ns
     - major
     - <= 10 nA
     - cur_switch deck at every corner
     - not yet: open in signoff/pending (node_leakage)
   * - V8
     - the mirror's follower loop is a feedback amplifier with no stability or start-up shown
     - major
     - phase margin, normal and boosted; start-up from power-down
     - a loop deck at every corner
     - not yet: open in signoff/pending (mirror_loop)
   * - V9
     - the logic as kit cells ran 1.6 us in 14.2 CPU minutes and stopped on 'timestep too small', so a frame does not fit in CI
     - major
     - each kit cell type simulated at transistor level (switching energy at two loads, clock energy, pin charge, delay, leakage), weighted by the toggles of the Yosys netlist replayed in Icarus on the same run's logic inputs; registers that share an enable behind kit clock gates
     - power bench; test-scripts (test_logic_power)
     - 116.0 uW at tt; the replay gave the transistor run's codes 633 and 634; 21 tests pass
   * - V10
     - CI 21.6 min and 82 CPU minutes on one machine, 45 min and 158 CPU minutes on another; the new benches add to it
     - major
     - convert starts each conversion by a rising EN after the last has ended; the rest waits for the corner work
     - the sign-off run of this revision
     - clean-clone .ci/run: 151 CPU minutes and 37.5 minutes on 8 cores (convert 34.0, dc_levels and wakeup about 17 a corner, power 13.3): open (cpu_time)
   * - V11
     - the review table was docs/review.md; block files opened with headers of figures
     - minor
     - this table in doc/; block figures in the README, each naming its run
     - the files
     - done
