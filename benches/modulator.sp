bhiloop modulator, one DC input of the reference
* ==============================================================================
* modulator.sp  Whole modulator on transistors, 300 clocks at DC
* ==============================================================================
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/bhiloop.spice

.param tclk = 195.3125n
.param tedge = 0
.include $ROOT/benches/edge_steps.inc
.param u    = 0.4

* ------------------------------------------------------------------------------
* Bench sources; signals through a real source impedance, supplies direct
* ------------------------------------------------------------------------------
Vavdd  avdd 0 {vdd}
Vdvdd  dvdd 0 {vdd}
Vrefp  vrefp_s 0 0.55
Rrefp  vrefp_s vrefp 20
Vrefn  vrefn_s 0 0.05
Rrefn  vrefn_s vrefn 20
Vinp   vinp_s 0 {0.3 + 0.25*u}
Rinp   vinp_s vinp 200
Vinn   vinn_s 0 {0.3 - 0.25*u}
Rinn   vinn_s vinn 200
Ibias  avdd ibias 10u
Vclk   clk_s 0 PULSE(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk   clk_s clk 100

* trim code 32, cal low
Vcal   cal   0 0
Vtrim5 trim5 0 {vdd}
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
save v(bs) i(vavdd) i(vdvdd) v(avdd) v(dvdd)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.s1p) v(xdut.xint1.s1n) v(xdut.xint2.s2p) v(xdut.xint2.s2n)
+ v(xdut.xdac.dp) v(xdut.xdac.dn)

* 300 clocks at one DC input; the driver runs +0.4 and -0.4 side by side
tran 1n 58.59375u 0 2n
wrdata modulator.txt v(bs) i(vavdd) i(vdvdd) v(avdd) v(dvdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.s1p) v(xdut.xint1.s1n) v(xdut.xint2.s2p) v(xdut.xint2.s2n) v(xdut.xdac.dp) v(xdut.xdac.dn)
.endc
.end
