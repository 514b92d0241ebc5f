* ==============================================================================
* bhiloop.spice  Second-order delta-sigma modulator top level
* ==============================================================================

.subckt bhiloop avdd dvdd vss vinp vinn vrefp vrefn ibias clk cal
+ trim5 trim4 trim3 trim2 trim1 trim0 bs

* ------------------------------------------------------------------------------
* References, bias and phases
* ------------------------------------------------------------------------------
Xladder vrefp vrefn vcm vtl vth vss ladder
Xbias   ibias ib1 ib2 vocm avdd vss bias
Xclock  clk cal p1 p1b p2 p2b p1e p1eb p2e p1s p1sb p1c dvdd vss clockgen

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
Xint1 vinp vinn vcm vtl vth l1p l1n x1p x1n vocm ib1
+ p1 p1b p2 p2b p1e p2e p1s p1sb p1c
+ trim5 trim4 trim3 trim2 trim1 trim0 avdd dvdd vss integrator1
Xint2 x1p x1n l2p l2n x2p x2n vocm ib2 p1 p1b p2 p2b p1e p1eb p2e avdd vss integrator2
Xcomp x2p x2n p1 v vb dvdd vss comparator
Xdac  v vb p2 p2b vrefp vrefn l1p l1n l2p l2n bs dvdd vss refdac

* ------------------------------------------------------------------------------
* Estimated wire loads of the long runs
* ------------------------------------------------------------------------------
Xwp1  p1   vss cparasitic c=0.1p
Xwp2  p2   vss cparasitic c=0.1p
Xwp1e p1e  vss cparasitic c=0.1p
Xwp2e p2e  vss cparasitic c=0.1p
Xwvcm vcm  vss cparasitic c=0.1p
Xwvoc vocm vss cparasitic c=0.1p
Xwvb  v    vss cparasitic c=0.02p
Xwvbb vb   vss cparasitic c=0.02p

.ends bhiloop
