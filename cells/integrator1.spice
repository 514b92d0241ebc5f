* ==============================================================================
* integrator1.spice  First integrator, delaying, with trim array
* ==============================================================================
* Ci1 owns 0.76 of the summing node in phase 2 and 0.96 in phase 1, and no
* other OTA output touches the node while it settles.

.subckt integrator1 vinp vinn vcm vtl vth l1p l1n x1p x1n vocm ib
+ p1 p1b p2 p2b p1e p2e p1s p1sb p1c
+ trim5 trim4 trim3 trim2 trim1 trim0 avdd dvdd vss

* ------------------------------------------------------------------------------
* Core: OTA1, plate switches, Cs1 and Ci1
* ------------------------------------------------------------------------------
Xcore vinp vinn vcm l1p l1n r1p r1n s1p s1n x1p x1n vocm ib
+ p1 p1b p2 p2b p1e p2e p1s p1sb p1c avdd vss int1core

* ------------------------------------------------------------------------------
* Trim array, top plates on the Cs1 right plates
* ------------------------------------------------------------------------------
Xtrim trim5 trim4 trim3 trim2 trim1 trim0 r1p r1n vtl vth p1 p2 dvdd vss trimdac

* ------------------------------------------------------------------------------
* Estimated wire loads outside the core
* ------------------------------------------------------------------------------
* The core's own wiring and plates come from its extraction. These are the
* runs to integrator 2, to the reference switches and to the trim array.
Xwx1p x1p vss cparasitic c=0.05p
Xwx1n x1n vss cparasitic c=0.05p
Xwl1p l1p vss cparasitic c=0.03p
Xwl1n l1n vss cparasitic c=0.03p
Xwr1p r1p vss cparasitic c=0.02p
Xwr1n r1n vss cparasitic c=0.02p

.ends integrator1
