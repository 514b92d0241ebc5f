* ==============================================================================
* edge_steps.inc  Time-step breakpoints after every clock edge
* ==============================================================================
* Newton can diverge in the comparator latch when one long time step crosses
* an internal phase edge. The kit's OSDI models have no voltage limiting, so
* the iterates run to kilovolts, turn NaN, and every retry starts from that
* NaN and ends in 'timestep too small'. These three sources drive nothing.
* Their corners put breakpoints 1.5 to 7.4 ns after each clk edge, 0.4 ns
* apart from 3.6 to 5.6 ns and 0.6 to 0.7 ns apart on either side, where the
* clock generator's inverter chain, early phases, phases and the comparator
* switch, so each of those edges starts with a short step. At ff_hot p2 falls
* 2.0 ns and p1 rises 5.0 ns after the clk edge, and the comparator decides
* 0.3 ns later; at ss_cold the same events come later. Move the breakpoints
* with the clock generator's delays (Design failures, sections 4 and 18).
Vedgea edgea 0 PULSE(0 1 1.5n 0.7n 0.7n 0.7n {tclk/2})
Redgea edgea 0 1meg
Vedgec edgec 0 PULSE(0 1 4.0n 0.4n 0.4n 0.4n {tclk/2})
Redgec edgec 0 1meg
Vedgeb edgeb 0 PULSE(0 1 5.6n 0.6n 0.6n 0.6n {tclk/2})
Redgeb edgeb 0 1meg
