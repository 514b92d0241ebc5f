# Design failures

Each entry gives what failed, its cause and the fix.

## 1. Mid-rail switches open at ss_cold

The first cut of integrator 2 used minimum-length transmission gates on the Cs2
left plates and on the VOCM right-plate switches. The switch table at ss_cold
and 1.08 V (`make tables`, switch_ron_ss_cold.csv) shows such a gate at about
120 kohm near 0.55 V, because the 0.13 um NMOS threshold there is 0.64 V and the
PMOS threshold 0.57 V. x1 and VOCM sit in exactly that band.

Fix: the NMOS of every switch that passes 0.4 to 0.7 V takes a length with a
low threshold (1 um, 37 kohm/sq at 0.6 V against 2.8 Mohm/sq at 0.13 um) and
the PMOS 0.5 um, with widths for the settling time of their capacitor. The
input switches of integrator 1, which pass up to 0.55 V, became 16u/0.5u NMOS
with an 8u/0.5u PMOS.

## 2. No operating point for the clocked benches

The integrator bench stopped at its first time point with every node at NaN.
The summing nodes, the Cs2 plates and the CMFB capacitor nodes have no DC path
in phase 2, so the operating point was singular.

Fix: the clocked benches set `rshunt=1e10`, a 10 Gohm path from every node to
ground. At 0.3 V it leaks 30 pA, which moves a summing node by 6 aC a clock
against 250 fC of signal charge at the smallest step (2.4e-5), and the
summing-node common modes are printed so that a drift would show.

## 3. Clocked benches too slow for CI

With a 0.2 ns print step, ngspice also capped its internal step at 0.2 ns, so
26 clocks of integrator 1 took 2.2 minutes (540 points a clock). The step is
now 1 ns with a 4 ns ceiling and the default relative tolerance. The charge
transfer error moved from 0.042% to 0.043% at tt, and the run takes 230
points a clock.

## 4. Time step collapse in the whole loop

The whole modulator stopped with 'timestep too small' after 8 to 225 clocks,
at random, every time at a switching edge and always naming the node behind
the smallest bench source resistance (avdd behind 0.5 ohm, later vrefp behind
20 ohm). Tighter and looser tolerances, trapezoidal integration, more Newton
iterations and ideal resistors in place of every rppd did not stop it.

Fix, in part: supplies are fed straight from their sources and the step
ceiling is 2 ns. Feeding the reference through 1 mohm instead of 20 ohm let
one ff_hot run go 200 clocks clean, but made operating points fail at ss_cold,
so the 20 ohm stayed. The clocked benches run through run_bench.py, which
starts each run with a relative tolerance of 1e-4, repeats a collapsed run
with a 100 Gohm node shunt (which let a failed ss_cold operating point
converge) and then with a 1 ns ceiling and a 1 Gohm shunt, and prints the
count as sim_repeats. While it was being chased, the clock generator's rppd
delays were replaced by long-channel inverters into the same cmim (1.24 to
1.80 ns of lead, 3.0 to 4.8 ns of non-overlap over corners), and that change
stays.

Cause, found later on a deterministic case (the modulator deck at tt with
KLU, 8.5 clocks) and on a Sparse one: a time step of 0.45 to 0.66 ns crosses
a fast internal phase edge (p1 falling) and Newton diverges in the comparator
latch. The kit's OSDI models have no voltage limiting, so the iterates run to
kilovolts and turn NaN, and every retry starts from that NaN vector. The node
that ngspice names is only the first failing one in netlist order.

Fix: two bench sources that drive nothing (benches/edge_steps.inc) put
breakpoints 1.5 to 7.4 ns after every clk edge, so each internal phase edge
starts with a short step. The repeats and sim_repeats are gone. Every deck
carries one option set, and a collapsed run fails its bench. The sources
must move with the clock generator's delays.

## 5. Comparator hysteresis from the latch

With the NAND SR latch wired straight to the StrongARM outputs, the latch state
loaded the two outputs unequally. The resulting hysteresis was over 1 mV and
every decision of the +1 mV and -1 mV bench came out wrong.

Fix: two inverters on each side between the StrongARM and the latch. The
comparator bench gives no wrong decision at ff_hot, tt and ss_cold, and a
1 mV decision within 1.6 ns at ss_cold.

## 6. OTA1 crossover at slow and hot (open)

The stability bench at the ss corner, 1.08 V and 85 C gives OTA1 a phase-2
crossover of 20.3 MHz against the 25 MHz of the plan's budget, and OTA2
15.2 MHz against 15 MHz, because the input pair's gm falls with temperature at
a fixed bias current. The charge-transfer error there stays within its limit
(integrator bench), so no row fails. A bias current that tracks the pair's gm
is the planned fix.

## 7. OTA2 output common mode low (open)

The output CMFB of OTA2 holds its outputs 14 to 30 mV below VOCM at tt and
ff_hot in the stability bench, from the mismatch between its PMOS load mirror
and the replica-set second-stage current. The start-up row allows 20 mV, so
the margin is thin: the start-up bench gives 16.5 mV at ff_hot in the
clean-clone sign-off run (8.3 mV at tt). This stays open.

## 8. Repeated time points in ngspice output

The modulator bench at tt failed in its measurement, not its simulation:
ngspice had written three time points within 1e-16 s of a breakpoint, which
print as one value at its 11 digits, and the reader refused any scale that
did not strictly increase.

Fix: the reader keeps repeated scale values and refuses only a scale that
steps back, and its test now checks both.

## 9. Planted CMFB fault voided by an operating point

With the two CMFB control nets of OTA1 swapped, every stability run printed a
CMFB margin of 0 deg, as it should, but the run at ff_hot, -40 C and 1.32 V
also lost its operating point, which voids the row, and sign-off counts a
crash as no catch. The fault stays in as a listed miss in signoff/pending
until the stability bench gets the same node-shunt repeats as the clocked
benches.

## 10. Time step collapse again with the core extracted

With the drawn core's extraction in the loop, the -0.4 modulator run at tt
stopped with 'timestep too small' at clock 27, 6.0 ns after the clock edge,
while the comparator latch regenerated. The steps there were already short
(45 ps), about one regeneration time constant of the bare latch (30 to 50 ps
at tt). At that step the latch's Jacobian is nearly singular, and with no
voltage limiting in the kit's models one Newton update ran the nodes to NaN.
The edge breakpoints of entry 4 cannot help inside the regeneration.

Fix: 20 fF of cap_cmim on each latch node, which slows regeneration to 70 to
140 ps. The deterministic case then ran through, and the comparator bench
gives a 1 mV decision in 3.6 ns at ss_cold (40 ns allowed) with no wrong
decision at any corner.
