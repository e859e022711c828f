# konslopeadc

konslopeadc is a 10-bit, 100 kS/s analog-to-digital converter hard macro for a
low-power microcontroller on IHP SG13G2 at 1.2 V. It converts a 0.5 V
single-ended span (0.40 to 0.90 V) with a time-based successive sub-ranging
algorithm: a dual-slope MSB stage, then nine stages that turn a residual time
into a voltage and back on two integrating capacitors, doubling it with no
amplifier and cancelling comparator delay, offset and switch charge injection
("A Time-Based Energy-Efficient Analog-to-Digital Converter", chapter 3). The
analog blocks are hand-written SPICE on the kit's sg13_lv devices, rppd and
cap_cmim; the sequencer is synthesisable SystemVerilog.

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

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated in
ngspice with the kit's models, from the sign-off run of this revision
(`signoff run signoff/konslopeadc.toml`) unless another run is named. The
whole-circuit decks run every analog block at transistor level and the logic
through d_cosim. Deviations are in LSB of the 0.5 V span, taken with each run's
own code step. Open rows are listed, with their reasons, in signoff/pending.

| row (limit) | tt | slow_cold | fast_hot | run | status |
|---|---|---|---|---|---|
| convert: worst deviation of five levels from the end-point line (<= 2 LSB) | 1.15 | | | convert | met |
| convert: conversions done in their frame, in order (>= 5) | 5 | | | convert | met |
| convert: 0.20 V and 1.15 V | 0 with OVR, 1535 with OVR | | | convert | met |
| DC levels: mid code from the end-point line (<= 2 LSB) | 1.02 | 2.27 | 3.34 | dc_levels | open at slow_cold and fast_hot |
| DC levels: conversions done (>= 3) | 3 | 3 | 3 | dc_levels | met |
| input-referred noise, .noise estimate (<= 0.4 LSB rms) | 0.62 | 0.51 | 0.72 | noise | open |
| wake-up from enable to a settled first code (<= 5 us) | 4.1 | 26.25 | unmet (codes still moving) | wakeup | open at slow_cold and fast_hot |
| power-down current of VDDA (<= 1 uA; stretch 0.15 uA) | 0.013 | 0.0007 | 0.45 | pdown | met; stretch missed at fast_hot |
| power at 1.2 V, 27 C, 100 kS/s, logic included (<= 130 uW) | 116.0 uW | | | power | met |
| V-to-I loop phase margin (>= 45 deg) | 87.7 | 85.4 | 90.1 | vi_loop | met |
| V-to-I loop gain margin (>= 10 dB) | 19.0 | 18.5 | 19.1 | vi_loop | met |
| SNDR, DNL, missing codes, model agreement | | | | | open: the model is not built |
| logic bench, reset test, OpenROAD flow | | | | | open: not built |

The five levels at 3, 25, 50, 75 and 97 % of the span converted to 159, 382,
634, 886 and 1107 at tt, one conversion started by EN every 4.6 us. dc_levels
gave 159 / 634 / 1107, 254 / 786 / 1313 and 85 / 520 / 949 at tt / slow_cold /
fast_hot, with the largest integrating-node voltage 0.39 / 0.49 / 0.32 V, within
the reference current's 0.55 V compliance. The noise row's terms at fast_hot are
comparator 0.52, I_REF 0.44 and I_IN path 0.24 (of which VSET 0.10) LSB rms.

### Power

The power bench runs the whole circuit for two frames at 100 kS/s (0.9 to 20.9
us after PD falls, mid-span input) and takes the VDDA current from that
transient. The logic is the Yosys netlist of the same RTL in the kit's cells,
and its share is made from transistors without a 440-cell transient:

- each kit cell type in the netlist is simulated once at transistor level, at
  the corner's models, with an external load of 0 and 40 fF. The run gives the
  supply energy of every output transition, of every clock edge that leaves a
  register or a clock gate unchanged and of every input edge that the output
  ignores, the charge into every pin, the delays and the leakage;
- the netlist is replayed in Icarus with the logic inputs (CLK, CMP, EN, PD)
  taken from the same transient and the measured delays, and must give the
  transient's codes. Its toggles over the same window weight the energies, each
  net's load being its fanout pins' measured charge plus a wire estimate of
  1 fF and 1 fF a pin (10 fF more on a macro output);
- the charge that the logic's outputs send into the analog blocks is measured
  in the transient, and the CLK pin's load is counted as the logic's as well.

| share at tt (power bench) | uW |
|---|---|
| VDDA, analog blocks | 96.76 |
| logic: clock edges of registers and clock gates | 9.92 |
| logic: output switching with loads | 4.83 |
| logic: ignored input edges | 0.79 |
| logic: controls into the analog blocks | 0.23 |
| logic: leakage | 0.26 |
| CLK, CMP, EN and PD pins and their wires | 3.25 |
| total | 116.0 |

Registers that share an enable sit behind kit clock gates (sg13g2_lgcp_1),
which Yosys inserts. Of the 59 registers, 42 sit behind six clock gates and see
no clock between conversions, 15 run on the free clock and 2 on the comparator
pulse.
The replay counts glitches through the measured cell delays, but clock gates
get no delay in it, as a built clock tree aligns gated and ungated clocks.

### Blocks

Block decks at each corner, schematic, run with `signoff sim
signoff/konslopeadc.toml DECK --corner CORNER` on this revision (the sign-off
run does not run them, as no row of the specification reads them).

| block figure (deck) | tt | slow_cold | fast_hot |
|---|---|---|---|
| I_REF, uA (ref_mirror) | 30.53 | 30.55 | 30.50 |
| I_REF change for a drain of 0 to 0.55 V, % (ref_mirror) | 0.071 | 0.228 | 0.072 |
| I_OFS change for node S at 0.6 to 0.8 V, % (ref_mirror) | 0.50 | 3.59 | 0.12 |
| VSET, V; its noise, uV rms (ref_mirror) | 0.716; 73.9 | 0.637; 64.2 | 0.787; 78.0 |
| VSET from its final value 1.2 us after PD falls, mV (ref_mirror) | 1.23 | 2.34 | 6.44 |
| I_REF within 0.05 % after EN_REF rises, ns (ref_mirror) | 297 | 618 | 2216 |
| I_IN over VIN 0.40 to 0.90 V, uA; INL, LSB (vi_dc) | 1.68 to 16.58; 0.06 | 3.03 to 19.69; 0.04 | 0.56 to 14.00; 0.11 |
| I_IN change for a drain of 0 to 0.47 V, ppm (vi_dc) | 41 | 41 | 134 |
| comparator delay, ns; delay change over level, ps (comparator) | 6.48; 40 | 7.81; 48 | 5.19; 201 |
| comparator run-in, ps; current on, uA (comparator) | -17.6; 84.2 | -35.7; 64.2 | 7.2; 98.7 |
| CMP pulse, ns; charge a pulse, pC (comparator, with pulse_ctl) | 9.59; 1.05 | 9.57; 0.63 | 10.45; 1.55 |
| comparator noise per comparison, uV rms; preamplifier pole, ns (cmp_noise) | 57.7; 4.41 | 54.9; 3.61 | 58.0; 5.29 |
| reset residue, uV; reset injection, mV (cur_switch) | 0.24; -1.76 | 0.19; -1.64 | 0.04; -1.90 |
| held-node leakage, nA; switch-gate skew, ps (cur_switch) | 0.72; 23 | 0.003; 48 | 38.7; 23 |

### Run time

One core each, in the clean-clone `.ci/run` of this revision on 8 cores:
convert 34.0 minutes, dc_levels 16.7 / 17.0 / 16.5 and wakeup 16.4 / 16.9 /
16.5 at tt / slow_cold / fast_hot, power 13.3, pdown 0.6 a corner, noise 0.2 a
corner and vi_loop 3 s a corner; the planted fault's three vi_loop runs took
6 s. The whole `.ci/run` took 37.5 minutes and 151 CPU minutes, against the 120
CPU minutes and 30 minutes that CI aims at (open in signoff/pending). The same
sign-off run with five block decks beside it took 180 CPU minutes. Each
whole-circuit conversion costs 5 to 6 CPU minutes.

## Using it

Two commands set everything up on a fresh machine of this kind and run it:

    make demo    # builds the logic for ngspice and converts three levels
                 # (3, 50 and 97 % of the span) at typical, printing the codes
    make test    # unit tests of the logic and scripts, then signoff run, whole,
                 # on each configuration (signoff/core.toml, signoff/konslopeadc.toml)

`make demo` takes about 17 CPU minutes. The project needs these tools, which
the machine provides: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys
(read_slang), Python 3 with numpy, the IHP SG13G2 kit under $PDK_ROOT, and
signoff, the sign-off command. The last line of a signoff run is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the list of open items, signoff/pending, which CI prints.

## Pins

| pin | direction | function |
|---|---|---|
| VIN | in | input, 0.40 to 0.90 V |
| IREF | in | 5 uA reference current sunk by the system; clamped to VSSA in power-down |
| CLK | in | 20 MHz clock; one conversion frame is 200 clocks |
| EN | in | convert every frame while high; a rising EN restarts the frame |
| PD | in | power-down: analog off, logic held in reset |
| CODE[10:0] | out | round(2048 I_IN / I_REF), 0 to 1535 |
| VALID | out | one-clock strobe when CODE is new |
| OVR | out | input above or below the code range; CODE saturated at 1535 or 0 |
| VDDA, VSSA | supply | analog, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic |

## Conversion

After PD falls the VSET filter is bypassed for 16 clocks and the first frame
starts, so the first sample comes 24 clocks (1.2 us) after PD. Each frame turns
on I_REF and the comparator 8 clocks before the sample, integrates I_IN on C1 for
4 clocks and I_REF for one more (1+epsilon, so every crossing comes at least one
clock into its ramp), ramps C2 until it meets C1 while counting clock edges, and
then runs nine sub-ranging stages. Each stage integrates I_REF on one capacitor
from the comparator event to the second clock edge after it, ramps the other
capacitor until they meet, resets the first and ramps it to the second, counting
the edges. The capacitors alternate stage to stage and the stages alternate
negative and positive index. The code is the exact signed sum of the counts,
accumulated stage by stage, so any count from 1 to 5 edges decodes. The MSB ramp
runs to its fifth edge, and OVR is set when the sum reaches 1536 or falls to 0.
A conversion that stalls is dropped with OVR at the fifth MSB edge or the eighth
edge of a stage, within its frame, and the next frame starts clean.

## Repository

| path | contents |
|---|---|
| ip/ | the analog blocks, one SPICE subcircuit a file |
| rtl/ | the sequencer, its accumulator and the d_cosim wrapper |
| benches/ | ngspice decks, one per row of the specification, block decks, and the power bench's scripts |
| signoff/ | the sign-off configurations (whole circuit, core), the locked limits and the open items |
| tests/ | logic tests (Verilator), script tests with their inputs in tests/cases/, and the planted faults |
| tools/ | synthesis script of the logic in kit cells |
| doc/ | design review table (design_review.rst) and design failures |
