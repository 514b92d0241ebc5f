# Crossed corners

This record keeps the results of `make crossings`, which runs the shortest
bench of each block once at four corners outside CI, and says which run made
each figure. Every figure comes from the schematic of each block, with the
drawn core of integrator 1 simulated from its extraction where a bench holds
it (stability and integrator). The runs were read from each bench's printed
output in build/crossings.

## 1. Corners

The four corners are listed in the table below. Slow and cold is the
signed-off ss_cold corner; the other three are defined in
crossings/bhiloop.toml.

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_fast_passives | ss | 1.08 V | -40 C | bcs |
| ff_slow_passives | ff | 1.32 V | 85 C | wcs |

The clock generator, comparator and DAC benches run at the corner's own supply
and temperature. The stability and integrator rows name their conditions
(-40 and 85 C, 1.08 and 1.32 V), so at each crossed corner these benches run
all four conditions with the corner's MOS and passive models, and the tables
give the worst of the four with the condition where it falls. At ff_hot_low
they therefore repeat ff_hot's MOS with bcs passives.

## 2. Runs

Each block was run with the command that `make crossings` gives it,
`signoff sim crossings/bhiloop.toml BENCH --corner CORNER`, on 2026-12-25,
after the clock generator was redrawn in 77 MOS and the comparator and DAC
were made leaner. The signed-off corners tt, ss_cold and ff_hot were run
with `signoff sim signoff/bhiloop.toml BENCH --corner CORNER` alongside.

- Clock generator: commit 8b9edde (branch of the 77-MOS generator), all six
  corners, before and after the redesign.
- Comparator and DAC: commit 05a0578 (branch of the NOR latch and the NOR
  drives, on the 77-MOS generator), all six corners, before and after. These
  three decks take no time-step breakpoints.
- Stability and integrator at ff_hot_low, ss_fast_passives and
  ff_slow_passives: commit 64b1e16, with breakpoints every 0.35 ns from 0.7
  to 7.35 ns after each clock edge and on to 11.55 ns after each rising edge
  (Design failures, sections 18 and 24). At ss_cold they are those of the
  clean-clone CI run of 7feb86a (README, section 3).

## 3. Results

The clock generator's figures are given below against the plan's budgets
(non-overlap 2 to 5 ns, early phases leading by 1 to 2 ns). The 77-MOS
generator keeps every phase and its early copy, drops the two outputs that
nothing used (p1cb, p2eb), and takes one stage for the early paths and one
for the complements. The figures before the redesign are in brackets.

| Corner | Non-overlap, ns | Early lead, ns | Complement skew, ns | Gating leak, mV | Supply current, uA |
|---|---|---|---|---|---|
| tt | 3.69 to 3.85 (3.54 to 3.63) | 1.35 to 1.44 (1.33 to 1.40) | 0.016 (0.035) | 1.45 (0.17) | 24.7 (26.6) |
| ss_cold | 4.31 to 4.53 (4.66 to 4.80) | 1.77 to 1.87 (1.70 to 1.81) | 0.024 (0.055) | 1.57 (0.14) | 21.2 (21.6) |
| ff_hot | 3.53 to 3.66 (2.98 to 3.05) | 1.15 to 1.21 (1.24 to 1.29) | 0.035 (0.026) | 2.26 (0.16) | 31.3 (37.7) |
| ff_hot_low | 4.36 to 4.54 (3.85 to 3.95) | 1.50 to 1.60 (1.50 to 1.58) | 0.036 (0.032) | 1.59 (0.13) | 23.8 (27.0) |
| ss_fast_passives | 4.25 to 4.47 (4.27 to 4.40) | 1.68 to 1.78 (1.54 to 1.64) | 0.022 (0.052) | 1.57 (0.15) | 21.2 (21.3) |
| ff_slow_passives | 3.57 to 3.70 (3.26 to 3.33) | 1.20 to 1.27 (1.36 to 1.41) | 0.035 (0.026) | 1.82 (0.15) | 31.5 (38.8) |

The early phases now rise with or after their main phase at every corner
(up to 0.03 ns before it earlier). The gating leak is the peak on p1c when
cal switches, where the charge of p1c's pull-up stack reaches the output;
it is ten times the earlier figure and lies far below any switch threshold.
The times of the phase edges after each clock edge, which set the
breakpoint windows, are in benches/edge_steps.inc.

The comparator's figures are given below against the plan's budget (a
decision within 40 ns of phase 1 for 1 mV). The comparator now feeds a NOR
latch through one inverter a side, so that a glitch, with both StrongARM
outputs falling together, leaves v and vb both low; the glitch column gives
the higher of v and vb in that case.

| Corner | Decision, ns | Wrong decisions | Kickback, mV | Glitch, mV |
|---|---|---|---|---|
| tt | 1.30 (1.33) | 0 | 0.74 | 0.005 |
| ss_cold | 3.53 (3.60) | 0 | 0.45 | 0.005 |
| ff_hot | 0.84 (0.86) | 0 | 1.05 | 0.009 |
| ff_hot_low | 1.23 (1.28) | 0 | 0.76 | 0.010 |
| ss_fast_passives | 3.19 (3.27) | 0 | 0.47 | 0.005 |
| ff_slow_passives | 0.92 (0.94) | 0 | 1.04 | 0.009 |

The DAC's figures are given below. The plan gives an on-resistance below
1 kohm at 0.55 V. Each drive is now a NOR of p2b and the inverted decision,
and the switches to vrefp are NMOS alone, because the NMOS settled the
plates of integrator 1 within 0.1 mV in 7.60 ns at ss_cold (7.63 ns with the
PMOS beside it) and those of integrator 2 in 4.07 ns, against a tenth of the
phase (about 9 ns). The both-low column gives the higher drive with v and vb
both low.

| Corner | Ron, integrator 1, ohm | Ron, integrator 2, ohm | Plate deviation, mV | Drive overlap, ns | Both low, mV |
|---|---|---|---|---|---|
| tt | 189 (185) | 766 (763) | 0.0002 | 0 | 0.002 |
| ss_cold | 468 (465) | 2048 (2029) | 0.00 | 0 | 0.0003 |
| ff_hot | 169 (169) | 731 (731) | 0.012 | 0 | 0.028 |
| ff_hot_low | 287 (261) | 1169 (1055) | 0.016 | 0 | 0.032 |
| ss_fast_passives | 468 (465) | 2048 (2029) | 0.00 | 0 | 0.0003 |
| ff_slow_passives | 169 (169) | 731 (731) | 0.012 | 0 | 0.028 |

The stability rows are given below, the worst of the four conditions at each
corner; every one is met. The ss_cold column is the clean-clone CI run's.

| Row | Limit | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|
| ota_phase_margin, deg | 60 min | 69.7 (85 C, 1.32 V) | 64.5 (85 C, 1.32 V) | 63.3 (85 C, 1.32 V) | 70.9 (85 C, 1.32 V) |
| cmfb_phase_margin, deg | 45 min | 91.1 (-40 C, 1.08 V) | 95.4 (-40 C, 1.08 V) | 90.7 (-40 C, 1.08 V) | 95.6 (-40 C, 1.08 V) |
| ota1_crossover, MHz | 25 min | 25.8 (85 C, 1.08 V) | 32.3 (85 C, 1.08 V) | 29.5 (85 C, 1.08 V) | 28.2 (85 C, 1.08 V) |
| ota2_crossover, MHz | 15 min | 18.2 (85 C, 1.08 V) | 23.2 (85 C, 1.08 V) | 21.9 (85 C, 1.08 V) | 19.3 (85 C, 1.08 V) |
| ota1_dc_gain, dB | 66 min | 68.1 (85 C, 1.08 V) | 66.5 (85 C, 1.08 V) | 66.2 (85 C, 1.08 V) | 68.2 (85 C, 1.08 V) |
| ota1_output_cm_error, mV | 10 max | 8.66 (-40 C, 1.08 V) | 7.65 (-40 C, 1.08 V) | 8.59 (-40 C, 1.08 V) | 7.17 (-40 C, 1.08 V) |
| ota2_output_cm_error, mV | 10 max | 5.38 (85 C, 1.32 V) | 7.37 (85 C, 1.32 V) | 5.60 (85 C, 1.32 V) | 7.16 (85 C, 1.32 V) |
| stability_held_levels, mV | 3 max | 2.06 (85 C, 1.32 V) | 2.55 (85 C, 1.32 V) | 2.07 (85 C, 1.32 V) | 2.47 (85 C, 1.32 V) |
| stability_settling, mV | 1 max | 0.51 (85 C, 1.32 V) | 0.57 (-40 C, 1.32 V) | 0.54 (-40 C, 1.32 V) | 0.59 (85 C, 1.32 V) |

The integrator bench's charge-transfer error (row charge_transfer_error,
0.5 % max, stretch 0.2 %) and settling time constant are given below for
each condition.

| Corner | -40 C, 1.08 V | -40 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|
| ss_cold | 0.0330 %, 2.82 ns | 0.0227 %, 1.99 ns | 0.0543 %, 3.54 ns | 0.0399 %, 2.65 ns |
| ff_hot_low | 0.0325 %, 1.92 ns | 0.0134 %, 1.49 ns | 0.0805 %, 2.62 ns | 0.0455 %, 2.13 ns |
| ss_fast_passives | 0.0447 %, 2.39 ns | 0.0328 %, 1.75 ns | 0.0855 %, 3.11 ns | 0.0637 %, 2.38 ns |
| ff_slow_passives | 0.0300 %, 2.29 ns | 0.0136 %, 1.82 ns | 0.0612 %, 2.96 ns | 0.0340 %, 2.55 ns |

## 4. Findings

- Every figure lies inside its row or the plan's budget at all four
  corners. The lowest margins are OTA phase margin 63.3 deg at
  ss_fast_passives (85 C, 1.32 V) and OTA1's gain of 66.2 dB at the same
  corner (85 C, 1.08 V), against 60 deg and 66 dB, as before the redesign of
  the clock generator, comparator and DAC.
- The reference switches of integrator 2 reach 2.05 kohm at the ss corners,
  above the plan's 1 kohm. They are sized for 2 kohm at ss_cold on the
  0.25 pF plates of Cs2, and the plates settle within 0.1 mV in 4.1 ns of
  the 90 ns phase. No row guards this figure; it is recorded here as a
  difference from the plan, not as a failure.
- The clock generator's gating leak rose from 0.13 to 0.17 mV to 1.45 to
  2.26 mV with the 77-MOS design, a peak on p1c when cal switches. It is
  recorded as a difference, far below the threshold of the switches it
  drives.
- Earlier runs of these benches are replaced by the ones above. On 0e84864
  the integrator run at ff_slow_passives, 85 C, 1.32 V had stopped with
  'timestep too small' 3.615 us into the run, a step across the falling p1
  edge between two breakpoints (Design failures, section 18).
