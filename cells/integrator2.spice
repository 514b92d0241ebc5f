* ==============================================================================
* integrator2.spice  Second integrator with split DAC capacitor
* ==============================================================================
* Cs2 samples x1 in phase 1, while integrator 1 holds, and is off x1 in
* phase 2, so OTA1 never drives this summing node while it settles.

.subckt integrator2 x1p x1n l2p l2n x2p x2n vocm ib p1 p1b p2 p2b p1e p1eb p2e avdd vss

* ------------------------------------------------------------------------------
* OTA, summing node s2p on the input that inverts into x2p
* ------------------------------------------------------------------------------
Xota s2n s2p x2p x2n vocm ib p1 p1b p2 p2b avdd vss ota2

* ------------------------------------------------------------------------------
* Left plates take x1 in phase 1 (0.33 to 0.87 V, transmission gates)
* ------------------------------------------------------------------------------
* Mid-rail is the weak spot at ss_cold: a 1u NMOS passes 0.6 V at 37 kohm um,
* against 2.8 Mohm um at 0.13u, so both devices take the low-threshold lengths.
XMdxp  l2p p1  x1p vss  sg13_lv_nmos w=4u l=1u
XMdxpp l2p p1b x1p avdd sg13_lv_pmos w=4u l=0.5u
XMdxn  l2n p1  x1n vss  sg13_lv_nmos w=4u l=1u
XMdxnp l2n p1b x1n avdd sg13_lv_pmos w=4u l=0.5u
XMjxp  m2p p1  x1p vss  sg13_lv_nmos w=4u l=1u
XMjxpp m2p p1b x1p avdd sg13_lv_pmos w=4u l=0.5u
XMjxn  m2n p1  x1n vss  sg13_lv_nmos w=4u l=1u
XMjxnp m2n p1b x1n avdd sg13_lv_pmos w=4u l=0.5u

* phase 2: DAC half by the refdac, other half joined P to N
* The joined plates float at about 0.3 V and carry no common-mode charge.
XMjoin m2p p2 m2n vss sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* Right plates: VOCM in phase 1, summing node in phase 2
* ------------------------------------------------------------------------------
* Right plates sit at VOCM, the common mode of x1, so phase 1 stores no
* common-mode charge and the summing node settles at the reference's 0.3 V.
XMrvp  r2p p1e  vocm vss  sg13_lv_nmos w=4u l=1u
XMrvpp r2p p1eb vocm avdd sg13_lv_pmos w=4u l=0.5u
XMrvn  r2n p1e  vocm vss  sg13_lv_nmos w=4u l=1u
XMrvnp r2n p1eb vocm avdd sg13_lv_pmos w=4u l=0.5u
XMrsp  r2p p2e s2p vss sg13_lv_nmos w=1u l=0.13u
XMrsn  r2n p2e s2n vss sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* Capacitors, 0.25 pF units, top plate on the summing side
* ------------------------------------------------------------------------------
* Ci2 is drawn as four units and carried here as one device of their area.
XCdp r2p l2p cap_cmim w=12.857u l=12.857u
XCdn r2n l2n cap_cmim w=12.857u l=12.857u
XCjp r2p m2p cap_cmim w=12.857u l=12.857u
XCjn r2n m2n cap_cmim w=12.857u l=12.857u
XCip s2p x2p cap_cmim w=25.767u l=25.767u
XCin s2n x2n cap_cmim w=25.767u l=25.767u

* ------------------------------------------------------------------------------
* Estimated wire and plate loads
* ------------------------------------------------------------------------------
Xws2p s2p vss cparasitic c=0.06p
Xws2n s2n vss cparasitic c=0.06p
Xwr2p r2p vss cparasitic c=0.02p
Xwr2n r2n vss cparasitic c=0.02p
Xwx2p x2p vss cparasitic c=0.05p
Xwx2n x2n vss cparasitic c=0.05p

.ends integrator2
