bhiloop start-up on a supply ramp with the clock running
* ==============================================================================
* startup.sp  Common modes and bias currents after a 10 us supply ramp
* ==============================================================================
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/bhiloop.spice

.param tclk = 195.3125n

* ------------------------------------------------------------------------------
* Bench sources; both supplies ramp from 0 to vdd in 10 us
* ------------------------------------------------------------------------------
Vavdd  avdd 0 PWL(0 0 10u {vdd})
Vdvdd  dvdd 0 PWL(0 0 10u {vdd})
Vrefp  vrefp_s 0 0.55
Rrefp  vrefp_s vrefp 20
Vrefn  vrefn_s 0 0.05
Rrefn  vrefn_s vrefn 20
Vin    vin_s 0 0.3
Rinp   vin_s vinp 200
Rinn   vin_s vinn 200
Ibias  avdd ibias 10u
Vclk   clk_s 0 PULSE(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk   clk_s clk 100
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

.option method=gear rshunt=1e10 abstol=1e-11 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vocm)
+ @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]
* uic: every node starts at 0 V, as on a real power-up
tran 1n 50u 0 2n uic
wrdata startup.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vocm) @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]
echo "startup_runs = 1"
.endc
.end
