bhiloop integrator 1 charge transfer with its real load
* ==============================================================================
* integrator.sp  Integrator 1 steps of both signs and two sizes
* ==============================================================================
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

.param tclk = 195.3125n
.param tedge = 0
.include $ROOT/benches/edge_steps.inc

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

* Each group of four clocks takes (input, v) = (0, +1), (0, -1), (+0.2 V, +1),
* (-0.2 V, -1), which leaves x1 where it started. Clocks 0-7 settle, 8-15 are
* read near mid-scale, four clocks of v = -1 lift x1 by 0.5 V, 20-23 are read
* there, seven clocks of v = +1 take it to -0.375 V and 31-34 are read there.
* The loop takes x1 to 0.425 V (0.85 of the reference) at 0.8 of full scale.
Vinp   vinp_s 0 PWL(0 0.30 {2*tclk-20n} 0.30 {2*tclk-20n+1n} 0.40
+      {3*tclk-20n} 0.40 {3*tclk-20n+1n} 0.20 {4*tclk-20n} 0.20 {4*tclk-20n+1n} 0.30
+      {6*tclk-20n} 0.30 {6*tclk-20n+1n} 0.40 {7*tclk-20n} 0.40 {7*tclk-20n+1n} 0.20
+      {8*tclk-20n} 0.20 {8*tclk-20n+1n} 0.30 {10*tclk-20n} 0.30 {10*tclk-20n+1n} 0.40
+      {11*tclk-20n} 0.40 {11*tclk-20n+1n} 0.20 {12*tclk-20n} 0.20 {12*tclk-20n+1n} 0.30
+      {14*tclk-20n} 0.30 {14*tclk-20n+1n} 0.40 {15*tclk-20n} 0.40 {15*tclk-20n+1n} 0.20
+      {16*tclk-20n} 0.20 {16*tclk-20n+1n} 0.30 {22*tclk-20n} 0.30 {22*tclk-20n+1n} 0.40
+      {23*tclk-20n} 0.40 {23*tclk-20n+1n} 0.20 {24*tclk-20n} 0.20 {24*tclk-20n+1n} 0.30
+      {33*tclk-20n} 0.30 {33*tclk-20n+1n} 0.40 {34*tclk-20n} 0.40 {34*tclk-20n+1n} 0.20)
Rinp   vinp_s vinp 200
Vinn   vinn_s 0 PWL(0 0.30 {2*tclk-20n} 0.30 {2*tclk-20n+1n} 0.20
+      {3*tclk-20n} 0.20 {3*tclk-20n+1n} 0.40 {4*tclk-20n} 0.40 {4*tclk-20n+1n} 0.30
+      {6*tclk-20n} 0.30 {6*tclk-20n+1n} 0.20 {7*tclk-20n} 0.20 {7*tclk-20n+1n} 0.40
+      {8*tclk-20n} 0.40 {8*tclk-20n+1n} 0.30 {10*tclk-20n} 0.30 {10*tclk-20n+1n} 0.20
+      {11*tclk-20n} 0.20 {11*tclk-20n+1n} 0.40 {12*tclk-20n} 0.40 {12*tclk-20n+1n} 0.30
+      {14*tclk-20n} 0.30 {14*tclk-20n+1n} 0.20 {15*tclk-20n} 0.20 {15*tclk-20n+1n} 0.40
+      {16*tclk-20n} 0.40 {16*tclk-20n+1n} 0.30 {22*tclk-20n} 0.30 {22*tclk-20n+1n} 0.20
+      {23*tclk-20n} 0.20 {23*tclk-20n+1n} 0.40 {24*tclk-20n} 0.40 {24*tclk-20n+1n} 0.30
+      {33*tclk-20n} 0.30 {33*tclk-20n+1n} 0.20 {34*tclk-20n} 0.20 {34*tclk-20n+1n} 0.40)
Rinn   vinn_s vinn 200
Vv     v_s 0 PWL(0 {vdd} {1*tclk+10n} {vdd} {1*tclk+10n+1n} 0
+      {2*tclk+10n} 0 {2*tclk+10n+1n} {vdd} {3*tclk+10n} {vdd} {3*tclk+10n+1n} 0
+      {4*tclk+10n} 0 {4*tclk+10n+1n} {vdd} {5*tclk+10n} {vdd} {5*tclk+10n+1n} 0
+      {6*tclk+10n} 0 {6*tclk+10n+1n} {vdd} {7*tclk+10n} {vdd} {7*tclk+10n+1n} 0
+      {8*tclk+10n} 0 {8*tclk+10n+1n} {vdd} {9*tclk+10n} {vdd} {9*tclk+10n+1n} 0
+      {10*tclk+10n} 0 {10*tclk+10n+1n} {vdd} {11*tclk+10n} {vdd} {11*tclk+10n+1n} 0
+      {12*tclk+10n} 0 {12*tclk+10n+1n} {vdd} {13*tclk+10n} {vdd} {13*tclk+10n+1n} 0
+      {14*tclk+10n} 0 {14*tclk+10n+1n} {vdd} {15*tclk+10n} {vdd} {15*tclk+10n+1n} 0
+      {20*tclk+10n} 0 {20*tclk+10n+1n} {vdd} {21*tclk+10n} {vdd} {21*tclk+10n+1n} 0
+      {22*tclk+10n} 0 {22*tclk+10n+1n} {vdd} {23*tclk+10n} {vdd} {23*tclk+10n+1n} 0
+      {24*tclk+10n} 0 {24*tclk+10n+1n} {vdd} {32*tclk+10n} {vdd} {32*tclk+10n+1n} 0
+      {33*tclk+10n} 0 {33*tclk+10n+1n} {vdd} {34*tclk+10n} {vdd} {34*tclk+10n+1n} 0)
Rv     v_s v 100
Vvb    vb_s 0 PWL(0 0 {1*tclk+10n} 0 {1*tclk+10n+1n} {vdd}
+      {2*tclk+10n} {vdd} {2*tclk+10n+1n} 0 {3*tclk+10n} 0 {3*tclk+10n+1n} {vdd}
+      {4*tclk+10n} {vdd} {4*tclk+10n+1n} 0 {5*tclk+10n} 0 {5*tclk+10n+1n} {vdd}
+      {6*tclk+10n} {vdd} {6*tclk+10n+1n} 0 {7*tclk+10n} 0 {7*tclk+10n+1n} {vdd}
+      {8*tclk+10n} {vdd} {8*tclk+10n+1n} 0 {9*tclk+10n} 0 {9*tclk+10n+1n} {vdd}
+      {10*tclk+10n} {vdd} {10*tclk+10n+1n} 0 {11*tclk+10n} 0 {11*tclk+10n+1n} {vdd}
+      {12*tclk+10n} {vdd} {12*tclk+10n+1n} 0 {13*tclk+10n} 0 {13*tclk+10n+1n} {vdd}
+      {14*tclk+10n} {vdd} {14*tclk+10n+1n} 0 {15*tclk+10n} 0 {15*tclk+10n+1n} {vdd}
+      {20*tclk+10n} {vdd} {20*tclk+10n+1n} 0 {21*tclk+10n} 0 {21*tclk+10n+1n} {vdd}
+      {22*tclk+10n} {vdd} {22*tclk+10n+1n} 0 {23*tclk+10n} 0 {23*tclk+10n+1n} {vdd}
+      {24*tclk+10n} {vdd} {24*tclk+10n+1n} 0 {32*tclk+10n} 0 {32*tclk+10n+1n} {vdd}
+      {33*tclk+10n} {vdd} {33*tclk+10n+1n} 0 {34*tclk+10n} 0 {34*tclk+10n+1n} {vdd})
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
Xclock  clk cal p1 p1b p2 p2b p1e p1eb p2e p1s p1sb p1c dvdd 0 clockgen
Xint1 vinp vinn vcm vtl vth l1p l1n x1p x1n vocm ib1
+ p1 p1b p2 p2b p1e p2e p1s p1sb p1c
+ trim5 trim4 trim3 trim2 trim1 trim0 avdd dvdd 0 integrator1
Xint2 x1p x1n l2p l2n x2p x2n vocm ib2 p1 p1b p2 p2b p1e p1eb p2e avdd 0 integrator2
Xdac  v vb p2 p2b vrefp vrefn l1p l1n l2p l2n bs dvdd 0 refdac
Xcomp x2p x2n p1 vcmp vcmpb dvdd 0 comparator

* Default tolerances: reltol 1e-4, abstol 1e-11 and vntol 1e-5 gave every
* charge-transfer error within 0.0003 % at tt, 1.2 V, 27 C, for 1.7 times the CPU.
* noopiter: the operating point starts from gmin stepping. Plain Newton from
* 0 V, then gmin and source stepping, lost it at ss_cold (-40 C, 1.08 V).
.option method=gear rshunt=1e10 noopiter
.control
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vocm) v(xint1.s1p) v(xint1.s1n) v(xint2.s2p) v(xint2.s2n) v(p2e)
tran 1n 7.03125u 0 2n
wrdata integrator.txt v(x1p) v(x1n) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vocm) v(xint1.s1p) v(xint1.s1n) v(xint2.s2p) v(xint2.s2n) v(p2e)
.endc
.end
