* ==============================================================================
* edge_steps.inc  Time-step breakpoints after every clock edge
* ==============================================================================
* Newton can diverge in the comparator latch when one long time step crosses
* an internal phase edge or the latch's decision. The kit's OSDI models have
* no voltage limiting, so the iterates run to kilovolts, turn NaN, and every
* retry starts from that NaN and ends in 'timestep too small'. These sources
* drive nothing. Their corners put a breakpoint every 0.35 ns from 0.7 to
* 7.35 ns after each clk edge, and on to 11.55 ns after each rising edge,
* where the comparator decides, so no step inside those windows grows past
* about 0.2 ns (Design failures, sections 4, 18 and 24).
*
* Event times after the 50% point of clk, which lies 0.5 ns after the
* source's edge starts (clock generator bench, modulator bench):
*
*   corner    first phase edge   last phase edge   bs after rising edge
*   tt        0.50 ns            5.70 ns            6.19 to 7.24 ns
*   ss_cold   0.76 ns            7.04 ns            7.96 to 10.96 ns
*   ff_hot    0.37 ns            5.17 ns            5.50 to 6.00 ns
*
* bs follows the latch by two inverters, and the latch decides later the
* smaller x2 is. The rising-edge window ends 0.6 ns past the latest bs
* change, about 1 ns past the latest decision.
* Move the windows with the clock generator's and comparator's delays.
* The including deck sets tclk and tedge, the time of its first rising clk
* edge.

* both edges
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

* comparator decision, rising edges only
Vedgef edgef 0 PULSE(0 1 {tedge + 7.7n} 0.35n 0.35n 0.35n {tclk})
Redgef edgef 0 1meg
Vedgeg edgeg 0 PULSE(0 1 {tedge + 9.1n} 0.35n 0.35n 0.35n {tclk})
Redgeg edgeg 0 1meg
Vedgeh edgeh 0 PULSE(0 1 {tedge + 10.5n} 0.35n 0.35n 0.35n {tclk})
Redgeh edgeh 0 1meg
