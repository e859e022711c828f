# Design review table

The plan was reviewed twice by reading, before any circuit existed. The first
round found R1 to R12, the second S1 to S4. Each row names the run or test that
shows the case handled, and its result on the schematic at the corners run so
far. "Not yet" rows are open in signoff/pending.

| id | failing case | severity | fix | shown by | result |
|---|---|---|---|---|---|
| R1 | a 3 % input crosses 18 ns into the MSB ramp, before the comparator has settled | major | one clock of I_REF into C1 with the sample (1+epsilon), so every crossing comes at least T into its ramp | comparator deck (runin_ps); convert and dc_levels at 3 % | run-in -17.6 ps at tt against 10 ps since DIS is held 2.45 ns after RST falls: open; the 3 % level converts at every corner (dc_levels: 159 / 254 / 85) |
| R2 | the comparator budget was below the kT/C-style noise bound | major | 25 uV per comparison, preamplifier pole <= 8 ns, up to 90 uA gated | cmp_noise and comparator decks, every corner | 57.9 uV rms at tt against 25: open; pole 4.4 ns and delay 6.4 ns met; 98.7 uA at fast_hot: open |
| R3 | noise summed in codes at fast_hot, wrong comparator weight | major | budget redone in LSB at fast_hot with the 8/3 weight | noise deck, each term printed | 0.72 LSB rms at fast_hot against 0.4: open (comparator 0.52, I_REF 0.44) |
| R4 | V-to-I gate out of headroom at slow_cold, 97 % | major | VSET per corner; I_IN <= 20 uA | vi_loop (vg_min_v), dc_levels at slow_cold | lowest gate 0.142 V at slow_cold (>= 0.1 V); margins 85.4 deg, 18.5 dB; the 97 % level converts at slow_cold (code 1313) |
| R5 | MSB overshoot left 22 mV of I_REF compliance | minor | overshoot counted against 0 ... 0.55 V | dc_levels at slow_cold (node_max_v) | largest node 0.49 V at slow_cold, within the 0.55 V compliance |
| R6 | a doubled residue spanning 5 edges decoded wrong | major | 3-bit stage counters, exact signed sum | make test-logic: decode test (all 9,765,625 combinations of counts 1 to 5) and sequence test with delay plus pulse of 25 ns | both pass |
| R7 | cascoded I_IN switches above the V-to-I drain's reach | major | I_IN steered by rail-driven NMOS switches | dc_levels at slow_cold | the 97 % level converts at slow_cold (code 1313, done 3 of 3) |
| R8 | an input above the range gave a wrong in-range code | major | OVR and saturated code; MSB stage bounded | convert (0.20 V and 1.15 V); sequence test | 0 and 1535, both with OVR, at tt; sequence test passes |
| R9 | reset residue made gain 2 - rho | major | residue <= 50 uV from 0.25 V in the shortest pulse | cur_switch deck, every corner | 0.09 / 0.35 / 0.19 uV: met; the model's use of it is not yet built |
| R10 | reset-switch leakage drooped the held capacitor at fast_hot | major | <= 10 nA a node at fast_hot | cur_switch deck (leak_na) | 40 nA at fast_hot: open |
| R11 | power sum left out the logic | major | power row with the logic as kit cells | power deck | not yet: the logic as kit cells does not run in CI time; the deck prints the analog supply |
| R12 | VSET could not settle and filter at once | major | R-C filter bypassed for 16 clocks after PD falls | wakeup deck, every corner; VSET term of the noise deck | 4.1 us at tt; at slow_cold and fast_hot the first code is 4 and 7 LSB from the settled one: open (S2); VSET term 0.10 LSB at fast_hot |
| S1 | the fourth-edge cut-off saturated in-span codes at slow_cold (threshold 512 (3 - D/T)) | major | MSB ramp runs to the fifth edge; OVR from the decoded sum reaching 1536 | sequence test: 0.749 I_REF with 25 ns of delay plus pulse converts to 1533 without OVR | fixed |
| S2 | bypassing the filter resistor still charges the filter capacitor through R_set | major | a 17-cell fast-charge leg into R_set/17 during BYP | ref_mirror deck (vset_wake_mv) | 1.23 / 2.34 / 6.44 mV 1.2 us after PD falls, against 0.5: open |
| S3 | I_REF noise left out the input leg, multiplied by the x6 mirror | major | the mirror's gate line is filtered (1 Mohm, 5 pF) and charged fast at wake-up and EN_REF edges | noise deck (iref_lsb) | 0.41 / 0.36 / 0.44 LSB: open |
| S4 | EN raised with PD already low waited for a frame: 13 us | major | a rising EN restarts the frame | sequence test (late enable: 3.2 to 3.6 us); wakeup deck, second enable | sequence test passes; wakeup's second enable, mid-frame with PD low: 3.27 us at tt |
