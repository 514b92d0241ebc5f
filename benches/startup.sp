bhiloop start-up on a supply ramp with the clock running
* ==============================================================================
* startup.sp  Common modes and bias currents after a 10 us supply ramp
* ==============================================================================
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/bhiloop.spice

.param tclk  = 195.3125n
.param tramp = 10u
.param tedge = 0
.include $ROOT/benches/edge_steps.inc

* While the supply passes 0.6 to 0.95 V the clock generator and the comparator
* switch faster than 1 V/ns up to 33 ns after a clk edge (a run of this deck
* with a 0.3 ns step ceiling, tt, ss_cold and ff_hot), past the windows that
* edge_steps.inc covers, and a 0.5 ns step across the comparator's decision
* at ff_hot, 0.72 V ended the run (Design failures, section 20). The same
* 0.35 ns breakpoint grid goes on to 35.35 ns after each edge while the supply
* passes 0.4 to 0.9 of its value, edges k0 to k0 + nramp - 1. The sources
* drive nothing.
.param k0    = {ceil(0.4*tramp/(tclk/2))}
.param nramp = {floor(0.9*tramp/(tclk/2)) - k0 + 1}
.subckt rampsteps t0=0
Va a 0 PULSE(0 1 {tedge + k0*tclk/2 + t0}        0.35n 0.35n 0.35n {tclk/2} {nramp})
Ra a 0 1meg
Vb b 0 PULSE(0 1 {tedge + k0*tclk/2 + t0 + 1.4n} 0.35n 0.35n 0.35n {tclk/2} {nramp})
Rb b 0 1meg
Vc c 0 PULSE(0 1 {tedge + k0*tclk/2 + t0 + 2.8n} 0.35n 0.35n 0.35n {tclk/2} {nramp})
Rc c 0 1meg
Vd d 0 PULSE(0 1 {tedge + k0*tclk/2 + t0 + 4.2n} 0.35n 0.35n 0.35n {tclk/2} {nramp})
Rd d 0 1meg
.ends rampsteps
Xramp1 rampsteps t0=7.7n
Xramp2 rampsteps t0=13.3n
Xramp3 rampsteps t0=18.9n
Xramp4 rampsteps t0=24.5n
Xramp5 rampsteps t0=30.1n

* ------------------------------------------------------------------------------
* Bench sources; supplies and bias current ramp together from 0 in 10 us
* ------------------------------------------------------------------------------
* The DC values give the settled operating point that the ramp is judged
* against; the ramp itself starts from 0 V everywhere (uic).
Vavdd  avdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Vdvdd  dvdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Vrefp  vrefp_s 0 DC 0.55 PWL(0 0 {tramp} 0.55)
Rrefp  vrefp_s vrefp 20
Vrefn  vrefn_s 0 DC 0.05 PWL(0 0 {tramp} 0.05)
Rrefn  vrefn_s vrefn 20
Vin    vin_s 0 DC 0.3 PWL(0 0 {tramp} 0.3)
Rinp   vin_s vinp 200
Rinn   vin_s vinn 200

* bench current source: 10 uA reached with the supply, 100 Mohm output
* resistance and 1 pF of cable on the pin
Ibias  avdd ibias DC 10u PWL(0 0 {tramp} 10u)
Ribias avdd ibias 100meg
Cibias ibias 0 1p

Vclk   clk_s 0 PULSE(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk   clk_s clk 100
Vcal   cal   0 0
Vtrim5 trim5 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xdut avdd dvdd 0 vinp vinn vrefp vrefn ibias clk cal
+ trim5 trim4 trim3 trim2 trim1 trim0 bs bhiloop
Cbs bs 0 100f

* noopiter: the operating point starts from gmin stepping. Plain Newton from
* 0 V, then gmin and source stepping, lost it at ss_cold (-40 C, 1.08 V).
.option method=gear rshunt=1e10 trtol=10 noopiter
.control
set wr_singlescale
set wr_vecnames

* settled bias currents at the full supply
op
let settled1 = @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]
let settled2 = @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]
echo "settled_ib1_a = $&settled1"
echo "settled_ib2_a = $&settled2"

* ramp, then 40 clocks of start-up and the 20-clock window
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vocm)
+ @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]
tran 1n 21.71875u 0 2n uic
wrdata startup.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vocm) @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]
.endc
.end
