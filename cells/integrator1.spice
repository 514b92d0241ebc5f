* ==============================================================================
* integrator1.spice  First integrator, delaying, with trim array
* ==============================================================================
* Ci1 owns 0.76 of the summing node in phase 2 and 0.96 in phase 1, and no
* other OTA output touches the node while it settles.

.subckt integrator1 vinp vinn vcm vtl vth l1p l1n x1p x1n vocm ib
+ p1 p1b p2 p2b p1e p2e p1s p1sb p1c
+ trim5 trim4 trim3 trim2 trim1 trim0 avdd dvdd vss

* ------------------------------------------------------------------------------
* OTA, summing node s1p on the input that inverts into x1p
* ------------------------------------------------------------------------------
Xota s1n s1p x1p x1n vocm ib p1 p1b p2 p2b avdd vss ota1

* ------------------------------------------------------------------------------
* Input sampling, phase 1
* ------------------------------------------------------------------------------
* The input reaches 0.55 V, where a 0.13u NMOS is off at ss_cold (threshold
* 0.64 V), so the NMOS is 0.5u long: 9.5 kohm/sq at 0.5 V and 16.7 kohm/sq at
* 0.55 V (switch_ron and lead sweeps, ss_cold), about 1 kohm here.
XMinp  l1p p1s  vinp vss  sg13_lv_nmos w=16u l=0.5u
XMinpp l1p p1sb vinp avdd sg13_lv_pmos w=8u  l=0.5u
XMinn  l1n p1s  vinn vss  sg13_lv_nmos w=16u l=0.5u
XMinnp l1n p1sb vinn avdd sg13_lv_pmos w=8u  l=0.5u

* cal mode: left plates to VCM
XMcalp l1p p1c vcm vss sg13_lv_nmos w=2u l=0.13u
XMcaln l1n p1c vcm vss sg13_lv_nmos w=2u l=0.13u

* ------------------------------------------------------------------------------
* Right plates: VCM in phase 1, summing node in phase 2
* ------------------------------------------------------------------------------
* Both open on the early phases, so the sampled charge is fixed before the
* left-plate switches open.
* 3.2 kohm/sq at 0.3 V, ss_cold: 0.8 kohm into 2 pF
XMrvp r1p p1e vcm vss sg13_lv_nmos w=4u l=0.13u
XMrvn r1n p1e vcm vss sg13_lv_nmos w=4u l=0.13u
XMrsp r1p p2e s1p vss sg13_lv_nmos w=4u l=0.13u
XMrsn r1n p2e s1n vss sg13_lv_nmos w=4u l=0.13u

* ------------------------------------------------------------------------------
* Capacitors, top plate on the summing side
* ------------------------------------------------------------------------------
* Drawn as 0.5 pF units (Cs1 4, Ci1 16 a side) in one common-centroid array.
* Each device here carries the area of its units, which gives the same
* mismatch (the kit scales it with area) at a fraction of the nodes.
XCsp r1p l1p cap_cmim w=36.462u l=36.462u
XCsn r1n l1n cap_cmim w=36.462u l=36.462u
XCip s1p x1p cap_cmim w=72.976u l=72.976u
XCin s1n x1n cap_cmim w=72.976u l=72.976u

* ------------------------------------------------------------------------------
* Trim array, top plates on the Cs1 right plates
* ------------------------------------------------------------------------------
Xtrim trim5 trim4 trim3 trim2 trim1 trim0 r1p r1n vtl vth p1 p2 dvdd vss trimdac

* ------------------------------------------------------------------------------
* Estimated wire and plate loads
* ------------------------------------------------------------------------------
* The summing node totals about 0.3 pF with the OTA input; Ci1 bottom plates
* and the run to integrator 2 load each output with about 0.3 pF.
Xws1p s1p vss cparasitic c=0.2p
Xws1n s1n vss cparasitic c=0.2p
Xwr1p r1p vss cparasitic c=0.05p
Xwr1n r1n vss cparasitic c=0.05p
Xwl1p l1p vss cparasitic c=0.08p
Xwl1n l1n vss cparasitic c=0.08p
Xwx1p x1p vss cparasitic c=0.3p
Xwx1n x1n vss cparasitic c=0.3p

.ends integrator1
