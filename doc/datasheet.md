# konslopeadc datasheet

konslopeadc is a 10-bit, 100 kS/s analog-to-digital converter hard macro for a
low-power microcontroller on IHP SG13G2 at 1.2 V. It converts a single-ended
input over 0.40 to 0.90 V with a time-based successive sub-ranging algorithm
("A Time-Based Energy-Efficient Analog-to-Digital Converter", chapter 3). A
dual-slope stage resolves the most significant bits. Nine stages then turn the
residual time into a voltage and back on two integrating capacitors, which
doubles the residue with no amplifier and cancels the comparator's delay and
offset and the switches' charge injection.

The input resistor carries the input into a node that an op-amp loop holds at
VSET, and the loop's PMOS drain delivers the input current I_IN. The reference
mirror multiplies the system's 5 uA by six into I_REF, which the sequencer
turns on for each conversion. CODE is round(2048 I_IN / I_REF), from 0 to 1535. The
drawn core contains the current switches, the two 13 pF integrating capacitors,
the comparator and the pulse control. The sequencer is synthesisable
SystemVerilog, placed and routed through the kit's stock OpenROAD flow.

The analog blocks use the kit's sg13_lv devices, rppd resistors and cap_cmim
capacitors. The two reset switches are thick-oxide sg13_hv devices for now, an
open item of the sign-off (lv_devices).

```
      IREF (5 uA from the system)
          |
   +-------------+  I_REF 30 uA, gated    +---------------------------------------+
   | ref_mirror  |----------------------->| adc_core                              |
   | x6 mirror,  |  VCASC, bias currents  |  cur_switch: I_REF to C1 / C2 / dump, |
   | VSET filter |----------------------->|   I_IN to C1 / dump, reset switches   |
   +-------------+                        |  int_caps: C1, C2, 13 pF each         |
     | VSET  | I_OFS 11 uA                |  comparator: PMOS preamp + latch,     |
     v       v                            |   polarity swap after the preamp      |
VIN -R_in-+--[S]                           |  pulse_ctl: 10 ns pulse, DIS hold     |
   vi_conv: op-amp holds S at VSET,       +--------------------|------------------+
   PMOS drain gives I_IN --------------------> IOUT            | CMP         ^ controls
                                                               v             |
                      CLK, EN, PD --> konslope_logic (SystemVerilog) ---------+
                                      --> CODE[10:0], VALID, OVR
```

## Pins

| pin | direction | function |
|---|---|---|
| VIN | in | input, 0.40 to 0.90 V |
| IREF | in | 5 uA reference current sunk by the system, with up to 0.5 pF on the pin (the sink's drain and its route); clamped to VSSA in power-down and held at VDDA for about 20 ns as PD falls |
| CLK | in | 20 MHz clock; one conversion frame is 200 clocks |
| EN | in | convert every frame while high; a rising EN restarts the frame |
| PD | in | power-down: analog off, logic held in reset. Hold PD high until VDDA and VDDD are within their range; with PD low through the supply ramp the first conversions give wrong codes |
| CODE[10:0] | out | round(2048 I_IN / I_REF), 0 to 1535 |
| VALID | out | one-clock strobe when CODE is new |
| OVR | out | input above or below the code range; CODE saturated at 1535 or 0 |
| VDDA, VSSA | supply | analog, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDDA and VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| CLK | | 20 | | MHz |
| IREF, sunk by the system | | 5 | | uA |
| IREF pin capacitance, sink and route | | | 0.5 | pF |
| VIN span | 0.40 | | 0.90 | V |
| conversion rate, one frame of 200 clocks | | 100 | | kS/s |

Every row is signed off at three corners: tt (typical devices, 1.2 V, 27 C),
slow_cold (ss devices, 1.08 V, -40 C, low-resistance and low-capacitance
passives) and fast_hot (ff devices, 1.32 V, 85 C, high-resistance and
high-capacitance passives). VDDD follows VDDA at each corner.

Between these corners, where process, supply and temperature cross with the
passives at either extreme, the block decks, the DC levels and two wake-ups
were run outside CI (doc/records.md: schematic blocks, the drawn core
extracted). The DC levels hold at all eight crossings. The first codes after
PD falls do not: with ss devices at -40 C and 1.08 V and high-resistance
passives the reference mirror's loop rails at wake-up and they are 138 codes
low at 97 % of the span and OVR at 3 %, and with ff devices at 85 C and 1.08 V
and low-resistance passives 4.6 LSB off. A conversion after a 60 us wait was
settled at both. The time in between was not measured, so a system that can
meet those conditions discards the conversions of the first 60 us after PD
falls.

## Conversion timing

After PD falls, the VSET filter is bypassed while the references settle, and
the first frame then samples the input. Each frame turns on I_REF and the
comparator ahead of the sample (the comparator while C1 and C2 are still held
in reset), integrates I_IN on C1 and then one clock of
I_REF, runs the MSB ramp and the nine sub-ranging stages, and loads CODE with a
one-clock VALID strobe. While EN is high the converter converts every frame,
and a rising EN restarts the frame. A conversion that stalls is dropped with
OVR and code 1535 within its frame.

Hold PD high until VDDA and VDDD are within their range; with PD low through
the supply ramp the first conversions give wrong codes.

![conversion timing](timing.png)

The diagram is drawn by tools/plots.py from the clock counts of the README's
Pins and Conversion sections, so it is a picture of the sequencer's design and
not a simulated run. The stages are not to scale, because their length depends
on the input.

## Results

<!-- results:begin -->
Generated by tools/results.py from doc/results/record.json, the record of the clean-clone CI of commit 60c13b5 (signoff's verdicts konslopeadc OPEN, core PASS). Edit the record, never the table. The specification's rows come first, then the project's own. A figure is the worst at its corner, over the mismatch samples where the row has them, and a dash marks a corner that the row does not cover.

| row | limit | tt | slow_cold | fast_hot | from | run | status |
|---|---|---|---|---|---|---|---|
| `power`: average power from every supply of the whole circuit, its logic as the kit's transistor-level cells, converting at 100 kS/s | <= 130 uW | 126.7 | – | – | extracted adc_core; schematic ref_mirror and vi_conv; the flow's routed logic | clean-clone CI of commit 60c13b5 | met |
| `dc_levels`: 3%, 50%, 97% of span converted once; mid code from the end-point line | <= 2 LSB | 1.02 | 1.837 | 0.567 | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | met |
| `noise`: estimate from .noise, extracted: comparator and integrating currents, referred to the input | <= 0.4 LSB rms | 0.8674 | 0.681 | 1.041 | schematic ref_mirror, vi_conv, comparator and int_caps | clean-clone CI of commit 60c13b5 | missed (open item 1) |
| `sndr`: sine at 90% of full scale | >= 52 dB | 50.55 | 52.17 | 48.97 | model, extracted parameters | clean-clone CI of commit 60c13b5 | missed at tt, fast_hot (open item 2) |
| `dnl`: largest \|DNL\| | <= 0.8 LSB, each of 4 samples | 0.646 | 1.02 | 0.627 | model, extracted parameters | clean-clone CI of commit 60c13b5 | missed at slow_cold (open item 3) |
| `missing_codes`: codes of the span never produced | <= 0, each of 4 samples | 0 | 0 | 0 | model, extracted parameters | clean-clone CI of commit 60c13b5 | met |
| `wakeup`: enable to the first code within 2 LSB of the settled code of the same level | <= 5 us | 4.65 | 4.65 | 999 | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | missed at fast_hot (open item 4) |
| `pd_current`: analog supply current in power-down, taken from a transient | <= 1 uA | 0.01182 | 0.0004959 | 0.4777 | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | met |
| `agreement`: model against transistors: codes of the three DC levels | <= 2 LSB | 8.166 | – | – | model against the extracted core | clean-clone CI of commit 60c13b5 | missed (open item 5) |
| `sndr_stretch`: stretch bar of sndr | >= 57 dB, stretch | 50.55 | 52.17 | 48.97 | model, extracted parameters | clean-clone CI of commit 60c13b5 | missed (stretch, gates nothing) |
| `pd_current_stretch`: stretch bar of pd_current | <= 0.15 uA, stretch | 0.01182 | 0.0004959 | 0.4777 | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | missed at fast_hot (stretch, gates nothing) |
| `convert_tt`: five levels (3, 25, 50, 75, 97% of span); largest code deviation from the end-point line | <= 2 LSB | 0.717 | – | – | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | met |
| `convert_tt_done`: conversions that finished in their frame with codes in order | >= 5 | 5 | – | – | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | met |
| `dc_levels_done`: conversions that finished in their frame with codes in order | >= 3 | 3 | 3 | 3 | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | met |
| `vi_phase_margin`: worst phase margin of the V-to-I loop over the input span | >= 45 deg | 87.72 | 85.37 | 90.1 | schematic vi_conv | clean-clone CI of commit 60c13b5 | met |
| `vi_gain_margin`: worst gain margin of the V-to-I loop over the input span | >= 10 dB | 19.02 | 18.48 | 19.09 | schematic vi_conv | clean-clone CI of commit 60c13b5 | met |
| `logic_bench`: self-checking bench of the logic around the model | <= 0 | 0 | – | – | RTL around the model, extracted parameters | clean-clone CI of commit 60c13b5 | met |
| `logic_bench_checks`: checks that the self-checking bench made | >= 1000 | 14467 | – | – | RTL around the model, extracted parameters | clean-clone CI of commit 60c13b5 | met |
| `reset_unknowns`: Icarus: outputs still unknown after reset | <= 0 | 0 | – | – | RTL and the flow's netlist | clean-clone CI of commit 60c13b5 | met |
| `flow_violations`: stock OpenROAD flow: detailed-route violations | <= 0 | 0 | – | – | OpenROAD flow | clean-clone CI of commit 60c13b5 | met |
| `flow_setup`: stock OpenROAD flow: worst setup slack at slow and fast corners, 5% derate | >= 0 ns | 2.725 | – | – | OpenROAD flow | clean-clone CI of commit 60c13b5 | met |
| `flow_hold`: stock OpenROAD flow: worst hold slack at slow and fast corners, 5% derate | >= 0 ns | 0.1014 | – | – | OpenROAD flow | clean-clone CI of commit 60c13b5 | met |
| `core_levels`: the extracted core alone, run by the logic through d_cosim and fed I_REF and I_IN by bench current sources: three input currents at the codes of 3, 50 and 97 % of the span, each converted once; distance of the mid code from the end-point line, in LSB of the span | <= 2 LSB | 0.502 | 1.003 | 0 | extracted adc_core | clean-clone CI of commit 60c13b5 | met |
| `cmp_pulse`: width of the first CMP pulse of a conversion, the reset time of C1 and C2 (architecture budget of pulse_ctl) | 8 to 12 ns | 9.2 | 11.71 | 8.34 | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | met |
| `wakeup_pd_drop`: PD raised in the middle of a conversion drops it with no VALID while PD is high | >= 1 | 1 | 1 | 1 | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | met |
| `wakeup_op`: a wake from the powered-down operating point at 3 and 97 % with 50 fF on IREF and VIN through 1 kohm, PD to the first code within 2 LSB of the fourth conversion's | <= 5 us | – | 4.7 | – | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | met |
| `wakeup_op_light_sink`: as wakeup_op at 97 % with 1 fF on IREF, the least a sink has | <= 5 us | – | 4.7 | – | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | met |
| `overrange`: an input above and one below the code range each give OVR with the code saturated at 1535 or 0 | >= 1 | 1 | 1 | 1 | extracted adc_core; schematic ref_mirror and vi_conv | clean-clone CI of commit 60c13b5 | met |
| `cap_ratio_sigma`: C1 against C2 as the integrating nodes see them (four cap_cmim units each, with the switches), relative difference, spread over mismatch samples | sigma of 8 samples <= 0.05 % | 0.01696 | – | – | schematic cur_switch and int_caps | clean-clone CI of commit 60c13b5 | met |
| `inject_diff_sigma`: difference of the level that the reset switches leave on C1 and C2 on release, spread over mismatch samples; 20 uV is 0.1 LSB at fast_hot | sigma of 8 samples <= 20 uV | 37.61 | – | – | schematic cur_switch and int_caps | clean-clone CI of commit 60c13b5 | missed (open item 6) |
| `cmp_offset_sigma`: preamplifier input offset, spread over mismatch samples; the SEL alternation cancels it to first order, and 3 mV at 3 sigma leaves about 0.15 LSB of the integrating node (V_FS/512) if 1 % of it survives | sigma of 8 samples <= 1 mV | 0.378 | – | – | schematic comparator | clean-clone CI of commit 60c13b5 | met |
| `cmp_delay_diff_sigma`: delay with SEL low less delay with SEL high, spread over mismatch samples; an offset ahead of the swap moves the two polarities apart by twice the offset over the ramp slope, so this is the offset bound seen in time on a 2.2 mV/ns ramp | sigma of 8 samples <= 900 ps | 336.9 | – | – | schematic comparator | clean-clone CI of commit 60c13b5 | met |
| `mirror_phase_margin`: follower loop of the reference mirror (input cell, drain node, NMOS follower, gate line), broken by double injection at the follower gate; BYP low, EN_REF high | >= 45 deg | 69.28 | 63.2 | 72.45 | schematic ref_mirror | clean-clone CI of commit 60c13b5 | met |
| `mirror_phase_margin_boost`: the same loop boosted and with the gate filter bypassed, as while BYP is high | >= 45 deg | 77.18 | 70.72 | 81.31 | schematic ref_mirror | clean-clone CI of commit 60c13b5 | met |
| `mirror_gain_margin`: follower loop of the reference mirror, BYP low, EN_REF high | >= 10 dB | 22 | 17.89 | 23.25 | schematic ref_mirror | clean-clone CI of commit 60c13b5 | met |
| `mirror_gain_margin_boost`: the same loop boosted and with the gate filter bypassed | >= 10 dB | 25.39 | 21.65 | 27.57 | schematic ref_mirror | clean-clone CI of commit 60c13b5 | met |
| `mirror_starts`: the mirror leaves power-down: I_REF within 10 % of its settled value 8 us after PD falls | >= 1 | 1 | 1 | 1 | schematic ref_mirror | clean-clone CI of commit 60c13b5 | met |
| `mirror_startup`: PD falling to I_REF within 0.05 % of its settled value, EN_REF rising as BYP falls 800 ns after PD; 1400 ns is the epsilon clock of the first conversion | <= 1400 ns | 1175 | 1150 | 1167 | schematic ref_mirror | clean-clone CI of commit 60c13b5 | met |
| `vset_first_sample`: VSET 1.2 us after PD falls (the first sample) against its settled value, BYP for the 16 wake clocks | <= 0.5 mV | 0.3961 | 0.3136 | 3.612 | schematic ref_mirror | clean-clone CI of commit 60c13b5 | missed at fast_hot (open item 7) |
| `vset_first_sample_mismatch`: the same with fixed-seed mismatch: every sample must hold | <= 0.5 mV, each of 8 samples | 2.161 | – | – | schematic ref_mirror | clean-clone CI of commit 60c13b5 | missed (open item 8) |
| `ofs_ratio_sigma`: I_OFS to I_REF ratio, relative spread over mismatch samples; 0.2 % moves the code offset by about 1.5 LSB, which no row judges (the levels are taken from the end-point line) | sigma/mean of 8 samples <= 0.002 | 0.001686 | – | – | schematic ref_mirror | clean-clone CI of commit 60c13b5 | met |
| `gate_level_failures`: Icarus: the flow's netlist with slow and fast SDF against the RTL; failed checks of events raced against clock edges, EN and PD at any moment, a silent and a twice-firing comparator, and control pulses under 1 ns | <= 0 | 0 | – | – | the flow's netlist at slow and fast SDF | clean-clone CI of commit 60c13b5 | met |

Open items (signoff/pending):

1. `konslopeadc:spec:noise`: 0.87 / 0.68 / 1.04 LSB rms at tt / slow_cold / fast_hot against 0.4 (clean-clone CI of commit 9d359df): comparator 111 uV a comparison (0.81 / 0.63 / 0.99 LSB), I_REF 0.23 / 0.21 / 0.25 with its windows weighted by the sequence (review case W6), I_IN path 0.20 / 0.17 / 0.23. The comparator needs about three times its current for 25 uV (four attempts in doc/failures.md); the deck composes the blocks from their schematics (noise_extracted)
2. `konslopeadc:spec:sndr`: 50.5 / 52.0 / 49.0 dB at tt / slow_cold / fast_hot (model, clean-clone CI of commit 9d359df) against 52: the comparator's 111 uV a comparison sets the noise floor (comparator_noise below, review case W7); quantisation, the currents and the resets alone leave about 56 dB
3. `konslopeadc:spec:dnl`: 1.02 LSB at slow_cold, mismatch sample 2, against 0.8 (model, clean-clone CI of commit a5262ba, and signoff sim of the model bench with this revision's crossings deck; the twelve samples read 0.31 to 1.02, two of them at slow_cold over 0.8, the nominal models 0.47 at slow_cold): the sweep gives about 5.5 records a code at slow_cold, so one record more or less moves a code's DNL by 0.18 LSB, and a comparator delay 40 ps longer moved the slow_cold figures by up to 0.37 LSB (doc/failures.md); no attempt yet on the model's sweep or on what sets the slow_cold DNL
4. `konslopeadc:spec:wakeup`: fast_hot, with 0.5 pF on IREF: the first codes after PD are 921 and 69, and 67 after a 1 us power-down, against the settled 931 and 80 (11 to 15 LSB; clean-clone CI of commit 60c13b5); VSET is high at the first samples and I_REF is still off after the boost edges, whose step on the input drain the pin's capacitance follows. Met at tt and slow_cold (4.65 us each), where wakeup_op also wakes from the powered-down operating point at slow_cold (4.6 to 4.7 us). Attempts on the reference mirror are in doc/failures.md (review cases V1, P1, P4 and P6)
5. `konslopeadc:spec:agreement`: 8.2 LSB at the 3 % level (agree, tt: transistors 167 / 639 / 1110, model 159 / 636 / 1112): the extracted core alone converts exact currents about 7 codes high at the bottom of the span, which no block parameter explains; three model attempts in doc/failures.md (Real-number model)
6. `konslopeadc:spec:inject_diff_sigma`: 37.6 uV sigma of eight samples at tt against 20 uV (core_match): threshold mismatch of the thick-oxide reset switches and their dummies; it is a level difference that the alternation cancels, so the bound set before the run is under review
7. `konslopeadc:spec:vset_first_sample`: fast_hot: VSET 3.61 mV from its settled value at the first sample (0.40 / 0.31 mV at tt / slow_cold) against 0.5 (mirror_match, clean-clone CI of commit 60c13b5): the fast leg settles to the boosted gate line, which sits low there (review case V1)
8. `konslopeadc:spec:vset_first_sample_mismatch`: eight samples at tt: -2.05 to 2.16 mV, sigma 1.46 mV, against 0.5 (mirror_match, clean-clone CI of commit 60c13b5): the 30-cell fast leg's mismatch to the single VSET cell (review case V1)
<!-- results:end -->

## Gain and offset

Gain and offset are not trimmed, and no row of the specification judges them.
We report them from the DC-level codes, which dc_levels takes with VSET
settled. The gain error is the code span from 3 to 97 % of the input span
against the ideal 0.94 x 1024 codes. The offset is the 3 % code less its
nominal 173.7, on the nominal span of codes 143 to 1167 that I_OFS and the input
resistor set at typical. R_in and I_OFS move with the passives' corner, so most
of the gain and offset at slow_cold and fast_hot is the rppd corner, which
the specification leaves untrimmed.

<!-- results:levels:begin -->
Generated by tools/results.py from the dc_levels codes of the clean-clone CI of commit 60c13b5 (extracted adc_core; schematic ref_mirror and vi_conv).

| DC levels, untrimmed | tt | slow_cold | fast_hot |
|---|---|---|---|
| codes at 3, 50 and 97 % of the span | 166, 639, 1110 | 266, 792, 1314 | 82, 507, 931 |
| code span, 3 to 97 % (ideal 962.6) | 944 | 1048 | 849 |
| gain error, % | -1.93 | +8.88 | -11.80 |
| offset of the 3 % code from its nominal 173.7, codes | -7.7 | +92.3 | -91.7 |
<!-- results:levels:end -->

## Power

The power row counts every supply of the whole circuit at 1.2 V, 27 C and
100 kS/s: VDDA, VDDD and the charge that the CLK, CMP, EN and PD pins draw. The
power bench takes VDDA from one frame of the transistor-level run, converting
97 % of the input span (0.885 V) for the row and mid-span (0.65 V) beside it.
The logic's share is made from the kit's cells simulated at transistor level,
weighted by the toggles of the flow's routed netlist replayed on the same run's
inputs.

Power depends on the input through the length of its conversion, about 0.8 uW
for each clock that the comparator and I_REF stay on. The longest conversion of
the span in the model bench's sweep at tt (clean-clone CI of commit 80d3eff) is
at 0.757 V, two clocks longer than at 97 %; the power bench run there (signoff
sim at tt on commit 80d3eff, with 0.757 V in place of 0.885 V; schematic
ref_mirror and vi_conv, extracted adc_core, the flow's routed logic) gave
128.2 uW, the highest figure measured, against 126.7 uW at 97 % and 122.0 uW at
mid-span in the table below.

![power by block](power.png)

<!-- results:power:begin -->
Generated by tools/results.py from the power bench's printed shares in the clean-clone CI of commit 60c13b5 (extracted adc_core; schematic ref_mirror and vi_conv; the flow's routed logic).

| share at tt, uW | 97 % of the span, 0.885 V (the row) | 50 % of the span, 0.65 V |
|---|---|---|
| VDDA, analog blocks | 102.1 | 98.12 |
| VDDD, clock edges of registers and clock gates | 8.542 | 8.351 |
| VDDD, output switching with loads, clock tree included | 13.24 | 12.77 |
| VDDD, ignored input edges | 1.217 | 1.198 |
| VDDD, controls into the analog blocks | 1.062 | 1.061 |
| VDDD, leakage | 0.3372 | 0.3372 |
| CLK, CMP, EN and PD pins and their wires | 0.1501 | 0.1501 |
| total | 126.7 | 122 |
<!-- results:power:end -->

## Figure of merit

We give the Walden figure of merit, P / (2^ENOB fs), with fs 100 kS/s. P is
the power row at tt, so it counts VDDA, VDDD and the logic's input pins. ENOB
is (SNDR - 1.76) / 6.02 from the model's SNDR at tt, for a sine at 90 % of full
scale.

<!-- results:merit:begin -->
Generated by tools/results.py from the power and sndr rows at tt of the clean-clone CI of commit 60c13b5.

| figure of merit at tt | value | from |
|---|---|---|
| power P, VDDA, VDDD and the logic's input pins | 126.7 uW | extracted adc_core; schematic ref_mirror and vi_conv; the flow's routed logic |
| SNDR, sine at 90 % of full scale | 50.55 dB | model, extracted parameters |
| ENOB, (SNDR - 1.76) / 6.02 | 8.1 bits | |
| P / (2^ENOB fs), fs 100 kS/s | 4602 fJ a conversion step | |
<!-- results:merit:end -->

## Plots

<!-- results:model:begin -->
Generated by tools/results.py. The model's run at tt in the clean-clone CI of commit 60c13b5, model, extracted parameters, with no mismatch sample:

![DNL over the codes, model at tt](dnl.png)
![spectrum of the sine, model at tt](spectrum.png)
<!-- results:model:end -->

The drawn core, from layout/core.py (not a simulated figure):

![drawn core](core.png)
