* ==============================================================================
* edge_steps.inc  Time-step breakpoints after every clock edge
* ==============================================================================
* Newton can diverge in the comparator latch when one long time step crosses
* an internal phase edge. The kit's OSDI models have no voltage limiting, so
* the iterates run to kilovolts, turn NaN, and every retry starts from that
* NaN and ends in 'timestep too small'. These five sources drive nothing.
* Their corners put a breakpoint every 0.35 ns from 0.7 to 7.35 ns after each
* clk edge, where the clock generator's inverter chain, early phases, phases
* and the comparator switch, so no step inside that window grows past about
* 0.2 ns. At ff_hot the early phases fall 0.8 ns, p1 or p2 2.0 ns after the
* edge, the other phase rises at 5.0 ns and the comparator decides 0.3 ns
* later; at ss_cold the same events come later. Steps of 0.3 ns across the
* p1 edges stopped runs at ff with breakpoints 0.7 ns apart (Design failures,
* sections 4 and 18). Move the window with the clock generator's delays.
* The including deck sets tclk and tedge, the time of its first clk edge.
Vedgea edgea 0 PULSE(0 1 {tedge + 0.7n} 0.35n 0.35n 0.35n {tclk/2})
Redgea edgea 0 1meg
Vedgeb edgeb 0 PULSE(0 1 {tedge + 2.1n} 0.35n 0.35n 0.35n {tclk/2})
Redgeb edgeb 0 1meg
Vedgec edgec 0 PULSE(0 1 {tedge + 3.5n} 0.35n 0.35n 0.35n {tclk/2})
Redgec edgec 0 1meg
Vedged edged 0 PULSE(0 1 {tedge + 4.9n} 0.35n 0.35n 0.35n {tclk/2})
Redged edged 0 1meg
Vedgee edgee 0 PULSE(0 1 {tedge + 6.3n} 0.35n 0.35n 0.35n {tclk/2})
Redgee edgee 0 1meg
