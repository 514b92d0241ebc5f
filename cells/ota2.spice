* ==============================================================================
* ota2.spice  Second integrator OTA, two-stage Miller
* ==============================================================================

.subckt ota2 vinp vinn outp outn vocm ib p1 p1b p2 p2b avdd vss

* ------------------------------------------------------------------------------
* PMOS bias, 0.625 uA per 0.6u finger
* ------------------------------------------------------------------------------
* gm/ID 14 at 0.625 uA per finger, pmos tt L=0.5u table
XMpd    ib    ib    avdd  avdd  sg13_lv_pmos w=3u    l=0.5u ng=5
XMtail  tail  ib    avdd  avdd  sg13_lv_pmos w=6u    l=0.5u ng=10
XMpr3   vb1   ib    avdd  avdd  sg13_lv_pmos w=0.6u  l=0.5u ng=1
XMpr5   vr1   ib    avdd  avdd  sg13_lv_pmos w=2.4u  l=0.5u ng=4

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* The gate resistors are where the stability testbench breaks the
* differential loop. 50 ohm puts their pole near 50 GHz and adds 0.3% to
* the input noise power.
Xrgp    vinp  inp   vss   rppd     w=4u    l=0.5u  b=0
Xrgn    vinn  inn   vss   rppd     w=4u    l=0.5u  b=0
* gm/ID 21 at 3.1 uA, pmos tt L=0.5u table
XM1a    o1a   inp   tail  avdd  sg13_lv_pmos w=10u   l=0.5u ng=2
XM1b    o1b   inn   tail  avdd  sg13_lv_pmos w=10u   l=0.5u ng=2
* gm/ID 11 at 3.1 uA, L=2u for output resistance, nmos tt L=2u table
XM3a    o1a   cm1g  vss   vss   sg13_lv_nmos w=1.5u  l=2u   ng=5
XM3b    o1b   cm1g  vss   vss   sg13_lv_nmos w=1.5u  l=2u   ng=5

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* No cascode here, the output must swing to 0.19 V at 1.08 V.
* gm/ID 14 at 25 uA with 2.5 uA per finger, nmos tt L=0.5u table
XM5a    outp  o1a   vss   vss   sg13_lv_nmos w=6u    l=0.5u ng=10
XM5b    outn  o1b   vss   vss   sg13_lv_nmos w=6u    l=0.5u ng=10
* ten times XMr6, so cm2g near vp2 gives ten times the replica current
XM6a    outp  cm2g  avdd  avdd  sg13_lv_pmos w=24u   l=0.5u ng=40
XM6b    outn  cm2g  avdd  avdd  sg13_lv_pmos w=24u   l=0.5u ng=40

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* 6 kohm puts the zero below the output pole, 1/gm5 is about 2.9 kohm
Xrza    o1a   za    vss   rppd     w=0.5u  l=11.5u b=0
Xrzb    o1b   zb    vss   rppd     w=0.5u  l=11.5u b=0
* 0.25 pF sets the loop crossover near 24 MHz at gm1 66 uS
Xcca    za    outp  cap_cmim w=12.9u l=12.9u
Xccb    zb    outn  cap_cmim w=12.9u l=12.9u

* ------------------------------------------------------------------------------
* Replica bias
* ------------------------------------------------------------------------------
* single fingers of XM3 and XM5, so vb1 and vr1 track them
XMr3    vb1   vb1   vss   vss   sg13_lv_nmos w=0.3u  l=2u   ng=1
XMr5    vr1   vr1   vss   vss   sg13_lv_nmos w=0.6u  l=0.5u ng=1
* The output common-mode reference vp2 is the gate of four XM6 fingers that
* carry what one XM5 finger sinks at vr1, so the loads and the driver take the
* same current at VOCM. A reference from ib instead adds the XMpr5 and XMr5
* drain-voltage errors, and the outputs sat 5 to 21 mV low.
XMr5m   vp2   vr1   vss   vss   sg13_lv_nmos w=0.6u  l=0.5u ng=1
XMr6    vp2   vp2   avdd  avdd  sg13_lv_pmos w=2.4u  l=0.5u ng=4

* ------------------------------------------------------------------------------
* First-stage common-mode feedback
* ------------------------------------------------------------------------------
* The series resistor in each control line is where the stability testbench
* breaks the common-mode loop. Its pole lies above 300 MHz.
* 50 fF sense against about 45 fF of XM3 gate, refresh caps half of it
Xcs1a   o1a   cm1s  cap_cmim w=5.77u l=5.77u
Xcs1b   o1b   cm1s  cap_cmim w=5.77u l=5.77u
Xrcm1   cm1s  cm1g  vss   rppd     w=0.5u  l=3.8u  b=0

Xcr1a   r1a   q1a   cap_cmim w=4.08u l=4.08u
Xcr1b   r1b   q1b   cap_cmim w=4.08u l=4.08u

* refresh caps on the stage in phase 1, on the replica levels in phase 2
* minimum-area switches, as in ota1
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
* 100 fF sense against about 0.15 pF of XM6 gate, refresh caps half of it
Xcs2a   outp  cm2s  cap_cmim w=8.16u l=8.16u
Xcs2b   outn  cm2s  cap_cmim w=8.16u l=8.16u
Xrcm2   cm2s  cm2g  vss   rppd     w=0.5u  l=3.8u  b=0

Xcr2a   r2a   q2a   cap_cmim w=5.77u l=5.77u
Xcr2b   r2b   q2b   cap_cmim w=5.77u l=5.77u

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
XS2gn   vp2   p2    q2a   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS2gp   vp2   p2b   q2a   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS2hn   vp2   p2    q2b   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XS2hp   vp2   p2b   q2b   avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1

.ends ota2
