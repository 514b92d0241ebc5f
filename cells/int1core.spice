* ==============================================================================
* int1core.spice  First integrator core, the drawn block
* ==============================================================================
* OTA1, its plate switches and the Cs1 and Ci1 units. The trim array and the
* estimated wire loads stay in integrator1, so this netlist is what the layout
* holds and LVS compares.

.subckt int1core vinp vinn vcm l1p l1n r1p r1n s1p s1n x1p x1n vocm ib
+ p1 p1b p2 p2b p1e p2e p1s p1sb p1c avdd vss

* ------------------------------------------------------------------------------
* OTA, summing node s1p on the input that inverts into x1p
* ------------------------------------------------------------------------------
Xota s1n s1p x1p x1n vocm ib p1 p1b p2 p2b avdd vss ota1

* ------------------------------------------------------------------------------
* Input sampling, phase 1
* ------------------------------------------------------------------------------
* The input reaches 0.55 V, where a 0.13u NMOS is off at ss_cold (threshold
* 0.64 V), so the NMOS is 0.5u long: 9.5 kohm um at 0.5 V and 16.7 kohm um at
* 0.55 V (switch_ron and lead sweeps, ss_cold), about 1 kohm here.
XMinp  l1p p1s  vinp vss  sg13_lv_nmos w=16u l=0.5u ng=4
XMinpp l1p p1sb vinp avdd sg13_lv_pmos w=8u  l=0.5u ng=2
XMinn  l1n p1s  vinn vss  sg13_lv_nmos w=16u l=0.5u ng=4
XMinnp l1n p1sb vinn avdd sg13_lv_pmos w=8u  l=0.5u ng=2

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
* Capacitor units, 0.5 pF each, top plate on the summing side
* ------------------------------------------------------------------------------
* Cs1 is 4 units and Ci1 16 units a side, drawn in one common-centroid array
* with a ring of dummies.
XCs1p1  r1p l1p cap_cmim w=18.205u l=18.205u
XCs1p2  r1p l1p cap_cmim w=18.205u l=18.205u
XCs1p3  r1p l1p cap_cmim w=18.205u l=18.205u
XCs1p4  r1p l1p cap_cmim w=18.205u l=18.205u
XCs1n1  r1n l1n cap_cmim w=18.205u l=18.205u
XCs1n2  r1n l1n cap_cmim w=18.205u l=18.205u
XCs1n3  r1n l1n cap_cmim w=18.205u l=18.205u
XCs1n4  r1n l1n cap_cmim w=18.205u l=18.205u
XCi1p1  s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p2  s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p3  s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p4  s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p5  s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p6  s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p7  s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p8  s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p9  s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p10 s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p11 s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p12 s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p13 s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p14 s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p15 s1p x1p cap_cmim w=18.205u l=18.205u
XCi1p16 s1p x1p cap_cmim w=18.205u l=18.205u
XCi1n1  s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n2  s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n3  s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n4  s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n5  s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n6  s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n7  s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n8  s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n9  s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n10 s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n11 s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n12 s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n13 s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n14 s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n15 s1n x1n cap_cmim w=18.205u l=18.205u
XCi1n16 s1n x1n cap_cmim w=18.205u l=18.205u

.ends int1core
