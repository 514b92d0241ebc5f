bhiloop integrator 1 charge transfer with its real load
* ==============================================================================
* integrator.sp  Integrator 1 steps of both signs and two sizes
* ==============================================================================
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

.param tclk = 195.3125n

* ------------------------------------------------------------------------------
* Bench sources
* ------------------------------------------------------------------------------
Vavdd  avdd 0 {vdd}
Vdvdd  dvdd 0 {vdd}
Vrefp  vrefp_s 0 0.55
Rrefp  vrefp_s vrefp 20
Vrefn  vrefn_s 0 0.05
Rrefn  vrefn_s vrefn 20
Ibias  avdd ibias 10u
Vclk   clk_s 0 PULSE(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk   clk_s clk 100
Vcal   cal 0 0

* clocks 4k..4k+3: (input, v) = (0, +1), (0, -1), (+0.2 V, +1), (-0.2 V, -1)
Vinp   vinp_s 0 PWL(0 0.3 {2*tclk-20n} 0.3 {2*tclk-19n} 0.4 {3*tclk-20n} 0.4 {3*tclk-19n} 0.2
+                   {4*tclk-20n} 0.2 {4*tclk-19n} 0.3 {4*tclk} 0.3) r=0
Rinp   vinp_s vinp 200
Vinn   vinn_s 0 PWL(0 0.3 {2*tclk-20n} 0.3 {2*tclk-19n} 0.2 {3*tclk-20n} 0.2 {3*tclk-19n} 0.4
+                   {4*tclk-20n} 0.4 {4*tclk-19n} 0.3 {4*tclk} 0.3) r=0
Rinn   vinn_s vinn 200
Vv     v_s  0 PULSE(0 {vdd} 10n 1n 1n {tclk-1n} {2*tclk})
Rv     v_s v 100
Vvb    vb_s 0 PULSE({vdd} 0 10n 1n 1n {tclk-1n} {2*tclk})
Rvb    vb_s vb 100

* trim code 32
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* ------------------------------------------------------------------------------
* Integrator 1 loaded by integrator 2, phases and DAC as in the top level
* ------------------------------------------------------------------------------
Xladder vrefp vrefn vcm vtl vth 0 ladder
Xbias   ibias ib1 ib2 vocm avdd 0 bias
Xclock  clk cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1s p1sb p1c p1cb dvdd 0 clockgen
Xint1 vinp vinn vcm vtl vth l1p l1n x1p x1n vocm ib1
+ p1 p1b p2 p2b p1e p2e p1s p1sb p1c
+ trim5 trim4 trim3 trim2 trim1 trim0 avdd dvdd 0 integrator1
Xint2 x1p x1n l2p l2n x2p x2n vocm ib2 p1 p1b p2 p2b p1e p1eb p2e avdd 0 integrator2
Xdac  v vb p2 vrefp vrefn l1p l1n l2p l2n bs dvdd 0 refdac
Xcomp x2p x2n p1 vcmp vcmpb dvdd 0 comparator

.option method=gear rshunt=1e10 abstol=1e-11 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vocm) v(xint1.s1p) v(xint1.s1n) v(xint2.s2p) v(xint2.s2n) v(p2e)
tran 1n 5.078125u 0 2n
wrdata integrator.txt v(x1p) v(x1n) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vocm) v(xint1.s1p) v(xint1.s1n) v(xint2.s2p) v(xint2.s2n) v(p2e)
echo "integrator_clocks = 26"
.endc
.end
