# Records outside CI

These runs are too long for CI or sit outside the sign-off corners. Each is a
make target. The block decks run the schematics; the whole-circuit decks
(cmp_pulse, dc_levels) run the extracted core.

## Crossed corners

`make crossings` runs each block's shortest deck where process, supply and
temperature cross, with the passives (res, cap) at either extreme and the HBT
at the other. The sign-off corners stay as locked. Corner names give process,
temperature and supply, then the passives (bcs or wcs).

Run on the block files of commit 0bdc988, schematic, one ngspice thread a run,
for vi_loop, ref_mirror, mirror_loop and comparator. The ref_mirror and
mirror_loop rows were run again on the mirror with the IREF pin's precharge
and the 30-cell fast leg, in the commit that changed them. The target also lists
cur_switch and pdown, which were not run at the crossings for this note.

| figure (deck) | ss cold 1.08 V bcs | ss cold 1.08 V wcs | ff hot 1.08 V bcs | ff hot 1.08 V wcs | ss hot 1.32 V bcs | ss hot 1.32 V wcs | ff cold 1.32 V bcs | ff cold 1.32 V wcs |
|---|---|---|---|---|---|---|---|---|
| V-to-I phase margin, deg (vi_loop) | 85.4 | 93.1 | 82.3 | 91.3 | 80.9 | 88.5 | 87.5 | 95.2 |
| V-to-I gain margin, dB (vi_loop) | 18.5 | 15.9 | 20.2 | 22.7 | 19.5 | 19.9 | 17.4 | 14.3 |
| V-to-I lowest gate voltage, V (vi_loop) | 0.142 | 0.297 | 0.320 | 0.483 | 0.222 | 0.385 | 0.235 | 0.390 |
| mirror loop phase margin, normal / boosted, deg (mirror_loop) | 63.2 / 70.7 | 60.2 / 70.2 | 66.2 / 75.9 | 65.2 / 74.2 | 69.5 / 80.1 | 71.1 / 78.9 | 74.3 / 83.0 | 74.3 / 82.4 |
| mirror loop gain margin, normal / boosted, dB (mirror_loop) | 17.9 / 21.7 | 14.4 / 18.9 | 21.6 / 24.8 | 21.7 / 25.0 | 21.5 / 25.4 | 23.4 / 26.9 | 21.7 / 25.1 | 22.6 / 26.7 |
| PD falling to I_REF within 0.05 %, ns (mirror_loop; 1400) | 1150 | **4674** | **6517** | 1249 | 1149 | **3243** | 1094 | 1166 |
| VSET 1.2 us after PD falls, mV (ref_mirror; 0.5) | -0.31 | **42.3** | **2.09** | **3.22** | 0.49 | **1.42** | **1.10** | **0.75** |
| I_REF change for a drain of 0 to 0.55 V, % (ref_mirror; 0.05) | **0.228** | **1.116** | **0.256** | **0.354** | 0.045 | 0.042 | **0.052** | 0.044 |
| I_OFS change for node S at 0.6 to 0.8 V, % (ref_mirror; 0.05) | **3.59** | **5.81** | **7.34** | **11.19** | **0.083** | **0.106** | 0.036 | 0.037 |
| I_REF within 0.05 % after EN_REF, ns (ref_mirror; 600) | 297 | 570 | 387 | 545 | 294 | 332 | 241 | 316 |
| comparator delay, ns (comparator) | 9.10 | 10.67 | 8.19 | 9.90 | 8.41 | 10.12 | 7.32 | 8.96 |
| CMP pulse, ns (comparator; 8 to 12), pulse_ctl of commit 0bdc988, schematic | 9.58 | **12.21** | 8.46 | 11.06 | 8.45 | 10.98 | **7.49** | 9.93 |
| first CMP pulse after PD, ns (cmp_pulse; 8 to 12), drawn core extracted | 11.69 | **14.39** | **7.52** | 9.26 | 8.31 | 10.30 | **6.81** | 8.62 |
| comparator run-in, ps (comparator; 10) | 1.4 | 4.4 | 2.8 | 2.8 | 1.9 | 0.8 | 2.3 | -0.4 |
| delay change over level, ps (comparator; 50) | 42.1 | 43.4 | 22.5 | 24.7 | 22.4 | 7.7 | 14.1 | 18.2 |
| comparator current on, uA (comparator; 90) | 60.2 | 60.1 | 79.5 | 79.3 | 77.0 | 76.9 | 86.5 | 86.2 |
| VDDA in power-down, nA (ref_mirror alone) | 0.20 | 0.20 | 92.3 | 92.3 | 8.7 | 8.7 | 4.6 | 4.6 |

Figures in bold miss the block budget named in the first column. The cmp_pulse
row comes from `signoff sim tools/crossings.toml cmp_pulse` on the final core
of this revision (the pulse timer retuned for the drawn wires, doc/failures.md);
at ss, -40 C, 1.08 V with wcs passives the deck found no operating point until
it took rshunt, so that figure is from the rerun with it. The other rows are
from the run above, on the earlier blocks. The comparator deck runs the
schematic, whose pulse is shorter now that the timer counts on the drawn wires,
so its crossing figures were not taken again.

What failed:

- The reference mirror starts slowly at low supply where the process and the
  passives pull the same way against it: 4.7 us at ss, -40 C, 1.08 V with wcs
  passives and 6.5 us at ff, 85 C, 1.08 V with bcs passives, against the 1.4
  us of the first epsilon clock, and 3.2 us at ss, 85 C, 1.32 V with wcs
  passives. VSET is then 42 mV off at the first sample at the first of them. A
  wake-up there would miss its first code.
- I_OFS loses its flatness at 1.08 V with every passive corner (3.6 to 11 %),
  as at the slow_cold sign-off corner, and I_REF's at ss, -40 C, 1.08 V with
  wcs passives (1.1 %).
- VSET at the first sample misses 0.5 mV at most crossings, as at fast_hot.
- The CMP pulse of the drawn core leaves its 8 to 12 ns window at three
  crossings: 14.39 ns at ss, -40 C, 1.08 V with wcs passives, 7.52 and 6.81
  ns at ff, 85 C, 1.08 V and ff, -40 C, 1.32 V with bcs passives. These are
  the first pulses after PD. Delay plus pulse at the crossings was not
  measured on the drawn core; the decode takes up to 25 ns.

These stand as open items in signoff/pending. The V-to-I loop, the mirror
loop's margins and the comparator's timing hold at every crossing.

## DC levels with mismatch

`make dc-mismatch` converts the three DC levels at tt with four fixed-seed
mismatch samples of the whole circuit, the core extracted (about 15 CPU
minutes a sample). Run during this revision's work, on a core whose pulse timer was
an intermediate one (z's rppd 100 um, before the stronger q and rn pull-downs
and the 125 um rppd that the sign-off run has); the mismatch run was not
repeated on the final timer.

| sample | code at 3 % | 50 % | 97 % | mid code from the end-point line, LSB (2) |
|---|---|---|---|---|
| 1 | 161 | 630 | 1099 | 0.000 |
| 2 | 171 | 642 | 1111 | 1.024 |
| 3 | 162 | 632 | 1101 | 0.513 |
| 4 | 168 | 641 | 1113 | 0.509 |

Every sample holds the row. The block decks' mismatch rows (comparator offset
and delay difference, C1 to C2 ratio, reset injection difference, I_OFS to
I_REF ratio, VSET at the first sample) run in CI with eight samples at tt.
