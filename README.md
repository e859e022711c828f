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
(`signoff run signoff/konslopeadc.toml`) unless another deck is named. The
whole circuit runs every analog block at transistor level and the logic through
d_cosim. Open rows are listed, with their reasons, in signoff/pending.

| row (limit) | tt | slow_cold | fast_hot | run | status |
|---|---|---|---|---|---|
| convert: worst deviation of five levels from the end-point line (<= 2 LSB) | 1.13 | | | convert | met |
| convert: conversions done in their frame, in order (>= 5) | 5 | | | convert | met |
| convert: 0.20 V and 1.15 V | 0 with OVR, 1535 with OVR | | | convert | met |
| DC levels: mid code from the end-point line (<= 2 LSB) | 1.0 | 2.5 | 3.0 | dc_levels | open at slow_cold and fast_hot |
| DC levels: conversions done (>= 3) | 3 | 3 | 3 | dc_levels | met |
| input-referred noise, .noise estimate (<= 0.4 LSB rms) | 0.62 | 0.51 | 0.72 | noise | open |
| wake-up from enable to a settled first code (<= 5 us) | 4.1 | unmet (first code 4 LSB off) | unmet (codes still moving) | wakeup | open at slow_cold and fast_hot |
| power-down current of VDDA (<= 1 uA; stretch 0.15 uA) | 0.013 | 0.0007 | 0.45 | pdown | met; stretch missed at fast_hot |
| power at 1.2 V, 27 C (<= 130 uW) | 96.8 uW from VDDA alone | | | power | open: the logic's share is not simulated |
| V-to-I loop phase margin (>= 45 deg) | 87.7 | 85.4 | 90.1 | vi_loop | met |
| V-to-I loop gain margin (>= 10 dB) | 19.0 | 18.5 | 19.1 | vi_loop | met |
| SNDR, DNL, missing codes, model agreement | | | | | open: the model is not built |
| logic bench, reset test, OpenROAD flow | | | | | open: not built |

The five levels at 3, 25, 50, 75 and 97 % of the span converted to 159, 382,
634, 886 and 1107 at tt. Other figures of the same run: the largest integrating-node voltage in dc_levels
is 0.39 / 0.49 / 0.32 V at tt / slow_cold / fast_hot, within the reference
current's 0.55 V compliance. The noise row's terms at fast_hot are comparator
0.52, I_REF 0.44, I_IN path 0.24 (of which VSET 0.10) LSB rms.

## Using it

Two commands set everything up on a fresh machine of this kind and run it:

    make demo    # builds the logic for ngspice and converts three levels
                 # (3, 50 and 97 % of the span) at typical, printing the codes
    make test    # unit tests of the logic and scripts, then signoff run, whole

`make demo` takes about 17 CPU minutes. `make test` took 45 minutes on 8 cores from a clean clone
(its sign-off run 158 CPU minutes). The decks at tt took convert 38 min, wakeup 17 min,
dc_levels 17 min, power 13 min, pdown 43 s, noise 12 s and vi_loop 4 s of one
core each, with seven other runs beside them; CI aims at 30 minutes. The project needs these tools, which the machine provides: ngspice 45 with
d_cosim, Verilator, Yosys (read_slang), Python 3 with numpy, the IHP SG13G2 kit
under $PDK_ROOT, and signoff, the sign-off command. The last line of a signoff
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the list of open items, signoff/pending, which CI prints.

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
| ip/ | the analog blocks, one SPICE subcircuit a file, each with its measured figures |
| rtl/ | the sequencer, its accumulator and the d_cosim wrapper |
| benches/ | ngspice decks, one per row of the specification, and block decks |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | logic tests (Verilator), script tests and the planted faults |
| tools/ | synthesis script and the netlister for the logic as kit cells |
| docs/ | design review table and design failures |
