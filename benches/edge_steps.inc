* ==============================================================================
* edge_steps.inc  Time-step breakpoints after every clock edge
* ==============================================================================
* Newton can diverge in the comparator latch when one long time step crosses
* an internal phase edge. The kit's OSDI models have no voltage limiting, so
* the iterates run to kilovolts, turn NaN, and every retry starts from that
* NaN and ends in 'timestep too small'. These two sources drive nothing. Their
* corners put breakpoints 1.5 to 7.4 ns after each clk edge, where the clock
* generator's inverter chain, early phases, phases and the comparator switch,
* so each of those edges starts with a short step. Move them with the clock
* generator's delays.
Vedgea edgea 0 PULSE(0 1 1.5n 0.7n 0.7n 0.7n {tclk/2})
Redgea edgea 0 1meg
Vedgeb edgeb 0 PULSE(0 1 5.0n 0.8n 0.8n 0.8n {tclk/2})
Redgeb edgeb 0 1meg
