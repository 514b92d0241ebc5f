* ==============================================================================
* ota1.spice  First integrator OTA, two-stage Miller
* ==============================================================================

.subckt ota1 vinp vinn outp outn vocm ib p1 p1b p2 p2b avdd vss

* ------------------------------------------------------------------------------
* PMOS bias, 1 uA per 0.6u finger
* ------------------------------------------------------------------------------
* gm/ID 12 at 1 uA per finger, pmos tt L=0.5u table
XMpd    ib    ib    avdd  avdd  sg13_lv_pmos w=3u    l=0.5u ng=5
XMtail  tail  ib    avdd  avdd  sg13_lv_pmos w=6u    l=0.5u ng=10
XMpr3   vb1   ib    avdd  avdd  sg13_lv_pmos w=0.6u  l=0.5u ng=1
XMpr5   vr1   ib    avdd  avdd  sg13_lv_pmos w=1.8u  l=0.5u ng=3
XMpcb   vcn   ib    avdd  avdd  sg13_lv_pmos w=1.8u  l=0.5u ng=3

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* The gate resistors are where the stability testbench breaks the
* differential loop. 50 ohm puts their pole near 50 GHz and adds 0.3% to
* the input noise power.
Xrgp    vinp  inp   vss   rppd     w=4u    l=0.5u  b=0
Xrgn    vinn  inn   vss   rppd     w=4u    l=0.5u  b=0
* gm/ID 22 at 5 uA, pmos tt L=0.5u table, too short for its 1/f noise (Design failures, section 21)
XM1a    o1a   inp   tail  avdd  sg13_lv_pmos w=20u   l=0.5u ng=4
XM1b    o1b   inn   tail  avdd  sg13_lv_pmos w=20u   l=0.5u ng=4
* gm/ID 12 at 5 uA, L=2u for output resistance, nmos tt L=2u table
XM3a    o1a   cm1g  vss   vss   sg13_lv_nmos w=3u    l=2u   ng=5
XM3b    o1b   cm1g  vss   vss   sg13_lv_nmos w=3u    l=2u   ng=5

* ------------------------------------------------------------------------------
* Second stage, cascoded NMOS driver
* ------------------------------------------------------------------------------
* gm/ID 17 at 90 uA with 1.5 uA per finger, nmos tt L=0.25u and L=0.5u
* tables. 90 uA raises the output pole for the smaller Miller capacitor, and
* 60 fingers raise gm/ID so that the gain holds 66 dB at 85 C.
XM5a    n5a   o1a   vss   vss   sg13_lv_nmos w=30u   l=0.3u ng=60
XM5b    n5b   o1b   vss   vss   sg13_lv_nmos w=30u   l=0.3u ng=60
* gm/ID 14 at 90 uA with 3 uA per finger, short L for low drain capacitance,
* nmos tt L=0.18u and L=0.25u tables
XM5ca   outp  vcn   n5a   vss   sg13_lv_nmos w=15u   l=0.2u ng=30
XM5cb   outn  vcn   n5b   vss   sg13_lv_nmos w=15u   l=0.2u ng=30
* same finger density as XMr6, so cm2g near vp1 gives the 90 uA of XM5
XM6a    outp  cm2g  avdd  avdd  sg13_lv_pmos w=36u   l=0.5u ng=60
XM6b    outn  cm2g  avdd  avdd  sg13_lv_pmos w=36u   l=0.5u ng=60

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* 4.4 kohm puts the zero below the output pole, 1/gm5 is about 0.65 kohm
Xrza    o1a   za    vss   rppd     w=1u    l=17u   b=0
Xrzb    o1b   zb    vss   rppd     w=1u    l=17u   b=0
* 0.32 pF sets the loop crossover near 36 MHz at gm1 110 uS
Xcca    za    outp  cap_cmim w=14.7u l=14.7u
Xccb    zb    outn  cap_cmim w=14.7u l=14.7u

* ------------------------------------------------------------------------------
* Replica bias
* ------------------------------------------------------------------------------
* a finger of XM3, a finger of XM5c and two of XM5 at their current
* densities, so vb1 and vr1 track them
XMr3    vb1   vb1   vss   vss   sg13_lv_nmos w=0.6u  l=2u   ng=1
XMr5c   vr1   vcn   nr5   vss   sg13_lv_nmos w=0.5u  l=0.2u ng=1
XMr5    nr5   vr1   vss   vss   sg13_lv_nmos w=1u    l=0.3u ng=2
* The output common-mode reference vp1 is the gate of two XM6 fingers that
* carry what the cascoded replica sinks at vr1, so the loads take the
* driver's current at VOCM without an output offset.
XMr5mc  vp1   vcn   nr5m  vss   sg13_lv_nmos w=0.5u  l=0.2u ng=1
XMr5m   nr5m  vr1   vss   vss   sg13_lv_nmos w=1u    l=0.3u ng=2
XMr6    vp1   vp1   avdd  avdd  sg13_lv_pmos w=1.2u  l=0.5u ng=2
* cascode gate sits 0.13 V (3 uA x 43 kohm) above a finger of XM5c
XMcb    vcn   vcn   ncb   vss   sg13_lv_nmos w=0.5u  l=0.2u ng=1
Xrcb    ncb   vss   vss   rppd     w=0.5u  l=83.5u b=0

* ------------------------------------------------------------------------------
* First-stage common-mode feedback
* ------------------------------------------------------------------------------
* The series resistor in each control line is where the stability testbench
* breaks the common-mode loop. Its pole lies above 300 MHz.
* 100 fF sense against about 90 fF of XM3 gate, refresh caps half of it
Xcs1a   o1a   cm1s  cap_cmim w=8.16u l=8.16u
Xcs1b   o1b   cm1s  cap_cmim w=8.16u l=8.16u
Xrcm1   cm1s  cm1g  vss   rppd     w=0.5u  l=3.8u  b=0

Xcr1a   r1a   q1a   cap_cmim w=5.77u l=5.77u
Xcr1b   r1b   q1b   cap_cmim w=5.77u l=5.77u

* refresh caps on the stage in phase 1, on the replica levels in phase 2
* NMOS switches at L=0.5u have a low threshold, so they pass up to 0.7 V at
* 1.08 V. Both devices are kept near minimum area because their channel charge
* lands on the 50 fF refresh caps and shifts the common mode.
XS1an   o1a   p1    r1a   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS1ap   o1a   p1b   r1a   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS1bn   o1b   p1    r1b   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS1bp   o1b   p1b   r1b   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS1cn   cm1s  p1    q1a   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS1cp   cm1s  p1b   q1a   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS1dn   cm1s  p1    q1b   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS1dp   cm1s  p1b   q1b   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS1en   vr1   p2    r1a   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS1ep   vr1   p2b   r1a   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS1fn   vr1   p2    r1b   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS1fp   vr1   p2b   r1b   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS1gn   vb1   p2    q1a   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS1gp   vb1   p2b   q1a   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS1hn   vb1   p2    q1b   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS1hp   vb1   p2b   q1b   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output common-mode feedback
* ------------------------------------------------------------------------------
* The control acts on the PMOS loads. The second stage inverts, so any
* first-stage control would close with the wrong sign.
* 150 fF sense against about 0.25 pF of XM6 gate, refresh caps half of it
Xcs2a   outp  cm2s  cap_cmim w=10u   l=10u
Xcs2b   outn  cm2s  cap_cmim w=10u   l=10u
Xrcm2   cm2s  cm2g  vss   rppd     w=0.5u  l=3.8u  b=0

Xcr2a   r2a   q2a   cap_cmim w=7.07u l=7.07u
Xcr2b   r2b   q2b   cap_cmim w=7.07u l=7.07u

XS2an   outp  p1    r2a   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS2ap   outp  p1b   r2a   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS2bn   outn  p1    r2b   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS2bp   outn  p1b   r2b   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS2cn   cm2s  p1    q2a   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS2cp   cm2s  p1b   q2a   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS2dn   cm2s  p1    q2b   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS2dp   cm2s  p1b   q2b   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS2en   vocm  p2    r2a   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS2ep   vocm  p2b   r2a   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS2fn   vocm  p2    r2b   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS2fp   vocm  p2b   r2b   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS2gn   vp1   p2    q2a   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS2gp   vp1   p2b   q2a   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS2hn   vp1   p2    q2b   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS2hp   vp1   p2b   q2b   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1

.ends ota1
