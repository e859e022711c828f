Design review
=============

The plan was reviewed by reading before any circuit existed: the first round found
R1 to R12, the second S1 to S4. The landed whole circuit was then read against the
plan and the specification, which found V1 to V11. The drawn core and the logic
were then run at gate level with the kit's delays and the noise worked through
the sequence, which found W1 to W12, a wake-up run with capacitance on the
IREF pin found P1, the power bench at 97 % of the span P2, and a supply ramp
with PD low P3, the block decks at the crossed corners P4 and P5, and a wake
from the powered-down point at slow_cold P6. Each row names the run or test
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
     - comparator deck (runin_ps, now at reltol 1e-4); convert and dc_levels at 3 %
     - run-in 1.4 / 1.4 / 1.5 ps on the falling CMP edge at tt / slow_cold / fast_hot, at most 3.2 ps at the crossed corners (commit 235d0ec): met; the 3 % level converts at every corner (dc_levels 167 / 263 / 87)
   * - R2
     - the comparator budget was below the kT/C-style noise bound
     - major
     - 25 uV per comparison, preamplifier pole <= 8 ns, up to 90 uA gated
     - cmp_noise and comparator decks, every corner
     - 111.6 / 109.7 / 110.1 uV rms with every stage in the estimate (the first cut was 249 uV, not 58): open; pole 4.3 / 3.6 / 5.2 ns, delay 9.0 / 9.1 / 9.3 ns and 75.7 / 60.2 / 89.1 uA on: met
   * - R3
     - noise summed in codes at fast_hot, wrong comparator weight
     - major
     - budget redone in LSB at fast_hot with the 8/3 weight
     - noise deck, each term printed
     - 0.90 / 0.71 / 1.07 LSB rms at tt / slow_cold / fast_hot, with every comparator stage now in the estimate (comparator 0.99, I_REF 0.36, I_IN path 0.23 at fast_hot): open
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
     - overrange deck at every corner (VIN at VDDA and at 0.2 V); sequence test
     - 1535 and 0 with OVR at tt and fast_hot; at slow_cold ngspice stops with 'timestep too small' at the zero-input MSB crossing, which 1+epsilon places exactly one clock into the ramp, on a clock edge: open; sums up to 16 codes read as zero input, after zero input gave code 1 (slow_cold) and 5 (tt, fast_hot) without OVR; the sequence test passes
   * - R9
     - reset residue made gain 2 - rho
     - major
     - residue <= 50 uV from 0.25 V in the shortest pulse
     - cur_switch deck, every corner
     - 0.58 / 21.0 / 0.75 uV with the thick-oxide reset switches: met; the model's use of it is not yet built
   * - R10
     - reset-switch leakage drooped the held capacitor at fast_hot
     - major
     - <= 10 nA a node at fast_hot: thick-oxide reset switches (100u/0.45u) with half-size dummies, I_IN switches at 0.13 um
     - cur_switch deck (leak_na)
     - 0.010 / 0 / 1.06 nA at tt / slow_cold / fast_hot: met; the model's use of it is not yet built
   * - R11
     - power sum left out the logic
     - major
     - power row with the logic as kit cells; registers that share an enable behind kit clock gates
     - power bench, tt
     - 126.7 uW at tt and 97 % of the span with the flow's routed logic (VDDA 102.1 uW), 122.0 at mid-span (clean-clone CI of 80d3eff): met; see W8 and P2
   * - R12
     - VSET could not settle and filter at once
     - major
     - R-C filter bypassed for 16 clocks after PD falls
     - wakeup deck, every corner; VSET term of the noise deck
     - 4.70 / 4.65 us at tt / slow_cold with 0.5 pF on IREF; at fast_hot the first codes are 921 and 68 against the settled 931 and 80 (clean-clone CI of commit a5262ba, extracted core): open (V1)
   * - S1
     - the fourth-edge cut-off saturated in-span codes at slow_cold (threshold 512 (3 - D/T))
     - major
     - MSB ramp runs to the fifth edge; OVR from the decoded sum reaching 1536
     - sequence test: 0.749 I_REF with 25 ns of delay plus pulse converts to 1533 without OVR
     - fixed
   * - S2
     - bypassing the filter resistor still charges the filter capacitor through R_set
     - major
     - a 30-cell fast-charge leg into R_set/30 during BYP, its gates joined to G only then
     - mirror_match deck (vset_wake_abs_mv), every corner and eight mismatch samples at tt
     - 0.40 / -0.31 / 3.61 mV at tt / slow_cold / fast_hot, eight samples at tt -2.05 to 2.16 mV, against 0.5 (clean-clone CI of commit a5262ba, schematic ref_mirror): open (V1)
   * - S3
     - I_REF noise left out the input leg, multiplied by the x6 mirror
     - major
     - the mirror's gate line is filtered (1 Mohm, 5 pF) and charged fast at wake-up and EN_REF edges
     - noise deck (iref_lsb)
     - I_REF 0.33 / 0.29 / 0.36 LSB with the gate filter at 330 kohm and 15 pF: open (V6)
   * - S4
     - EN raised with PD already low waited for a frame: 13 us
     - major
     - a rising EN restarts the frame
     - sequence test (late enable: 3.2 to 3.6 us); wakeup deck, EN raised with PD low after a 60 us wait
     - sequence test passes; in wakeup the code at 97 % came 3.49 us after EN rose at tt
   * - V1
     - VSET 1.2 / 2.3 / 6.4 mV off at the first sample; the 16 pF filter settles through 474 kohm (7.6 us), and its noise needs tau I_set >= (1 + 2 VSET / V_deg) VSET kT / sigma^2
     - major
     - fast-charge switch made smaller (it leaked 18.7 nA through R_F at fast_hot); boost at 50 uA while BYP only; gate filter 330 kohm and 15 pF so the cells' gate leakage drops below 0.3 mV; 30-cell fast leg (P1); attempts in doc/failures.md
     - mirror_match at every corner and with eight seeds at tt; wakeup at every corner, first codes at 97 and 3 % against settled ones
     - mirror_match 0.40 / -0.31 / 3.61 mV, eight samples at tt -2.05 to 2.16 mV (sigma 1.46 mV), against 0.5: open; wakeup with the drawn core and 0.5 pF on IREF met at tt and slow_cold (4.70, 4.65 us), missed at fast_hot (first codes 10 and 12 low); clean-clone CI of commit a5262ba, extracted core
   * - V2
     - dc_levels converts in the first three frames after PD, so a fast-leg offset e puts the mid code e/4 off the line
     - major
     - dc_levels resets the logic with a PD pulse, waits 60 us with EN low and the clock stopped while VSET settles, then converts the three levels back to back
     - dc_levels, printing VSET at each sample against its settled value and C1's rise over each epsilon clock
     - with the drawn core 0.51 / 1.84 / 0.57 LSB (0.00 / 0.92 / 1.13 on the schematic core; 1.02 / 2.27 / 3.34 in the first three frames after PD before the fix); the samples' VSET agree within 4 uV at each corner: met
   * - V3
     - codes.py reported codes as LSB; one LSB is 0.99 / 1.10 / 0.89 codes at tt / slow_cold / fast_hot
     - minor
     - each run's own codes per LSB; wakeup converts 97 and 3 % after PD and again settled, and takes its code step from the two settled codes
     - test-scripts (deviation_in_lsb_of_a_steeper_run, tolerance_follows_the_runs_own_code_step); convert, dc_levels, wakeup
     - test-scripts pass; wakeup takes 0.980 / 1.089 / 0.884 codes per LSB from its settled codes at 3 and 97 %: met
   * - V4
     - I_REF within 0.05 % only 297 / 618 / 2215 ns after EN_REF, which leads the epsilon clock by 600 ns
     - major
     - no boost at EN_REF edges; the gate filter bypass held 250 ns past the edge pulse through 3.3 kohm; filter 330 kohm and 15 pF
     - ref_mirror deck at every corner; dc_levels prints C1's rise over each epsilon clock
     - I_REF within 0.05 % 313 / 296 / 465 ns after EN_REF, inside the 600 ns lead: met in the ref_mirror deck; in dc_levels C1 rises 0.6 to 0.9 % less over the epsilon clock in the first conversion after the 60 us wait than in the next two: open (iref_after_idle)
   * - V5
     - comparator 58 uV per comparison, latch noise not in the estimate, delay change of 202 ps over level at fast_hot
     - major
     - cmp_noise takes the noise at the gain/latch diode pair with each stage's share; second PMOS stage, bleeds into the latch diodes, reltol 1e-4 in the comparator deck
     - cmp_noise and comparator decks at every corner; cmp_match with eight seeds at tt
     - delay change 9.7 / 38.8 / 26.7 ps (0.02 to 0.47 V, the deck's range, after the pulse timer's retune): met; noise 111.6 / 109.7 / 110.1 uV against 25: open; offset spread 0.378 mV, SEL delay difference spread 337 ps (cmp_match)
   * - V6
     - the I_REF term of the noise estimate takes one window at full weight, without the conversion's weighting or the shared gate line's correlation
     - major
     - each path weighted by the conversion and its correlations, at both ends of the span
     - noise deck with tests of known answers
     - not yet: open in signoff/pending (noise_weighting, noise)
   * - V7
     - 40 nA from a held node at fast_hot: 0.6 mV in 200 ns
     - major
     - thick-oxide reset switches with half-size dummies; I_IN switches at 0.13 um
     - cur_switch deck at every corner
     - 0.010 / 0 / 1.06 nA: met
   * - V8
     - the mirror's follower loop is a feedback amplifier with no stability or start-up shown
     - major
     - mirror_loop deck: loop broken by double injection between the input drain and the follower gate, normal and boosted; start-up from PD
     - mirror_loop at every corner (own rows)
     - phase margin 53.3 / 47.9 / 55.6 deg normal and 78.7 / 72.5 / 82.4 boosted, gain margin at least 17.6 dB, I_REF within 0.05 % 1174 / 1150 / 1159 ns after PD falls: met; at the crossed corners the start-up takes up to 6.5 us at ff, 85 C, 1.08 V with bcs passives, and 1.27 us at ss, -40 C, 1.08 V with wcs passives, 4.7 us before the start sink (doc/records.md)
   * - V9
     - the logic as kit cells ran 1.6 us in 14.2 CPU minutes and stopped on 'timestep too small', so a frame does not fit in CI
     - major
     - each kit cell type simulated at transistor level (switching energy at two loads, clock energy, pin charge, leakage), weighted by the toggles of the flow's routed netlist replayed in Icarus with its typical SDF on the same run's logic inputs, brought forward by the netlist's clock-tree and event-register delays; registers that share an enable behind kit clock gates
     - power bench; test-scripts (test_logic_power)
     - the replay gives the transistor run's code 639; 129.1 uW at tt in one frame, the bench 10.5 minutes in the clean-clone run of f0cb9fc: met
   * - V10
     - CI 21.6 min and 82 CPU minutes on one machine, 45 min and 158 CPU minutes on another; the new benches add to it
     - major
     - convert starts each conversion by a rising EN; the over-range levels moved to a deck of their own; decks that wait for VSET stop the clock (no breakpoints) with a 50 ns maximum step; the extracted core's parallel fingers merged into one device each (tools/merge_fingers.py); the core's configuration runs beside the whole circuit's
     - the sign-off run of this revision
     - clean-clone .ci/run of commit 0bdc988: 46.7 minutes and 246 CPU minutes on 8 cores; of commit 5a9f669, with the core extracted in every whole-circuit deck (its fingers merged, 194 transistors instead of 283), power on one frame and the core's configuration beside the whole circuit's: 34.4 minutes and about 200 CPU minutes (convert 23.7, dc_levels about 15 a corner, wakeup about 21 a corner, overrange about 9.5 a corner, power 7.1, core_levels about 8.3 a corner). Looser step control (xtrtol 3) saved 22 % but let the analog step be rejected after the Verilated logic had moved on ('XSPICE time is behind vtime'), and wakeup stopped at slow_cold, so it was taken out: open (cpu_time)
   * - V11
     - the review table was docs/review.md; block files opened with headers of figures
     - minor
     - this table in doc/; block figures in the README, each naming its run
     - the files
     - done
   * - W1
     - slow corner, gate level with the kit's delays: a comparator event 0.4 to 1.0 ns before a clock edge reached some clock-domain registers before the edge and others after it, and the conversion ended with OVR and 1535
     - critical
     - the event domain counts its events in Gray code on two toggles (tv_tog, ev_tog); one flop each (tv_sync, ev_sync) is their only reader in the clock domain; an event is decided on the first edge after it and acted on at the next, so each stage counts one edge more and the sum constant is -170
     - gate_level (events from -1 to +1 ns around a clock edge in 50 ps steps, in the MSB stage and in the third stage, at the slow and fast SDF of the flow's netlist, codes against the RTL's); make test-logic (decode test of counts 2 to 6, sequence test); convert at tt
     - 2,696 checks and no failure at the slow and fast SDF (82 raced events, each judged against the RTL beside the netlist); the decode test passes all 9,765,625 combinations of counts 2 to 6; convert at tt gave 167, 388, 639, 889 and 1110 as before (signoff sim of commit fadc391): met
   * - W2
     - same run: RST1 high for 0.25 ns at the SAMP to EPS edge while C1 holds the sample, and for 0.31 ns at EPS to MSB with a dip of REF_ON, because the controls were decoded from the state without a register
     - critical
     - every control that the clock alone decides leaves a flop decoded from the next state; the event terms of RST1, RST2 and RST_CMP are AND gates of one event toggle and one clock flop, so each gate sees one input move at a time; SEL is held low while ev_clear clears the toggles
     - gate_level's monitor of control pulses under 1 ns
     - no control pulse under 1 ns in any of the 175 cases at either corner, after ev_clear was made to hold SEL low (a 0.19 ns SEL pulse at a twice-firing comparator before): met
   * - W3
     - EN low for one clock and high again during SAMP restarted the frame counter and stretched the sample, giving an in-range code with VALID
     - major
     - EN through two flops; a rising EN starts a frame only from IDLE or DONE
     - gate_level: EN dropped for one clock at each of the four sample clocks, and EN and PD edges at -1 to +0.5 ns from a clock edge in each of the seven states
     - no broken frame gives an in-range code other than the clean input's, and no EN or PD edge case fails at either corner: met
   * - W4
     - the RTL did not elaborate in Icarus 13, and with PD high from time zero SEL stayed unknown until the first event
     - major
     - enum casts; PD forces every output and reaches both domains through pd_sync and ev_clear, so the reset has an edge even when PD is high from power-up
     - reset_test (Icarus, PD high from time zero with no edge, then released for a whole frame, on the RTL and on the flow's netlist at the slow and fast SDF); fault_logic (the CODE register without its reset)
     - the RTL elaborates in Icarus 13; no unknown output in 270 samples each of the RTL and the netlist at slow and fast (37 in the RTL before the fix); fault_logic gives 35 unknown samples: met
   * - W5
     - a two-flop release of PD would push the first code at slow_cold past 5 us
     - major
     - the release flops' two clocks are counted in WAKE, so the sample still comes 24 clocks after PD falls; CODE and VALID load on the edge that takes the last count
     - wakeup at slow_cold
     - 4.85 us at slow_cold, as before the release flops (signoff sim of commit fadc391): met
   * - W6
     - the noise estimate weights the I_REF term by one window at full weight, and no estimate carries the reset kT/C
     - major
     - I_REF's white noise weighted by the conversion's windows (2 + 4 I_IN / I_REF clocks and 3 for the stages) and its noise below 1 MHz as code x delta; the reset kT/C printed beside the row; the model draws noise per comparison, per 25 ns of each current and per reset
     - noise with its post script benches/noise_weights.py and tests/test_noise_weights.py (known answers: white and 1/f spectra, window weights, kT/C, bad inputs); model (SNDR of a coherent sine with every noise source)
     - I_REF term 0.23 / 0.21 / 0.25 LSB at tt / slow_cold / fast_hot (0.33 / 0.29 / 0.36 before), reset 0.16 / 0.12 / 0.20 LSB (signoff sim of the noise deck on this revision); the model's SNDR in the results table: met for the weighting, the noise row itself stays open (W7)
   * - W7
     - fast_hot: the noise row needs about 24 uV a comparison, out of reach inside the power row; SNDR 52 dB allows about 67 uV against 111 uV today
     - major
     - later comparator stages quieted; the noise law written with three recorded attempts
     - cmp_noise and noise at every corner; the model's SNDR at fast_hot
     - the model's SNDR 50.5 / 52.0 / 49.0 dB at tt / slow_cold / fast_hot and the noise row 0.87 / 0.68 / 1.04 LSB (clean-clone CI of commit 9d359df), with the comparator's 111 uV a comparison the largest term; the later stages are not yet quieted: open (noise, comparator_noise, sndr)
   * - W8
     - the power split leaves no margin, and the flow synthesised its own netlist, not the power bench's
     - major
     - the power bench replays the flow's routed netlist with the flow's typical SDF and weights the kit cells' transistor-level energies by its toggles
     - power at tt
     - 126.7 uW at tt and 97 % of the span (VDDA 102.1, VDDD 24.40, pins 0.15), with the replay giving the transistor runs' codes 1110 and 639 (clean-clone CI of 80d3eff): met
   * - W9
     - the sign-off run took about 200 CPU minutes, which a 2-core machine cannot finish within CI's 120 minutes once the model and the flow are added
     - major
     - the flow (1.7 minutes at build time) and the gate-level test (1.1 minutes) came in without a cut; the whole circuit's sign-off runs on every core beside the core's, so that convert starts in the first wave; tails, waits, solver and step limit were counted and tried (doc/failures.md, CPU attempt 4)
     - the clean-clone .ci/run, each deck's CPU minutes
     - clean-clone .ci/run of commit 3f1d16f, with the model, its fault and the agreement run: 60.6 minutes on 8 cores and 336 CPU minutes (of f0cb9fc, before them: 31.7 minutes and 179.6 CPU minutes); each run's minutes in the README; no run was held to two cores: open (cpu_time)
   * - W10
     - the reset switches are sg13_hv_nmos, where every block must be sg13_lv
     - major
     - an lv T-switch holding the node within 10 nA at fast_hot, the core redrawn
     - cur_switch at every corner
     - not yet built: open in signoff/pending (lv_devices)
   * - W11
     - the noise row is judged on the extracted core, but its deck composes the blocks' schematics
     - major
     - the comparator's stage nodes labelled in the layout, the noise deck on the extracted core
     - noise at every corner
     - not yet built: open in signoff/pending (noise_extracted)
   * - W12
     - fast_hot wake: VSET 3.6 to 3.9 mV low at the first samples, 8 and 9 LSB
     - major
     - a settling aid whose first-sample error does not depend on matching
     - wakeup and mirror_match at every corner
     - open in signoff/pending (wakeup, vset_first_sample)
   * - P1
     - 0.5 pF on IREF: VSET woke 10 mV high
     - major
     - pin held at VDDA 20 ns after PD; 30-cell fast leg
     - wakeup deck, every corner, short PD too
     - met at tt, slow_cold; fast_hot open (W12)
   * - P2
     - power 131.9 uW at 97 % of the span; the bench converted mid-span only
     - major
     - comparator on 2 clocks before the sample; no clock insertion delay; PD synchroniser gated
     - power bench, 97 % and mid-span, tt
     - 126.7 / 122.0 uW at 97 % / mid-span (CI of 80d3eff); 128.2 at 0.757 V, the model's longest conversion (signoff sim): met
   * - P3
     - PD low through the supply ramp gave wrong first codes; nothing said so
     - minor
     - Pins and Conversion timing: hold PD high until the supplies are in range
     - datasheet and README
     - stated
   * - P4
     - ss, -40 C, 1.08 V, wcs passives: the mirror loop rails at wake-up, VSET 42 mV high, first codes 138 codes low and OVR
     - major
     - none kept: a start sink on the gate line cost the slow_cold wake-up (P6) and was taken out
     - make crossings and crossings-whole (mirror_loop, ref_mirror, wakeup at that crossing)
     - first codes 833 against 971 and OVR against 104 there: open in signoff/pending (crossed_corners)
   * - P5
     - ss, -40 C, 1.08 V, wcs passives: delay plus pulse about 25.1 ns, above the 25 ns of the sequence test, and a 14.4 ns CMP pulse
     - minor
     - none in the circuit: the pulse follows the reset switches
     - make test-logic runs the sequence test at 11 + 15 ns; cur_switch with each crossing's own pulse; dc_levels at every crossing
     - sequence test passes; residue at most 7.3 uV; DC levels within 1.84 LSB
   * - P6
     - the P4 start sink left VSET 0.93 mV low at slow_cold: first code 3 codes high
     - major
     - mirror of commit bdea1b6 back
     - wakeup_op at slow_cold
     - 281 against 280, 4.6 us (clean-clone CI of commit 60c13b5): met
