* ==============================================================================
* clockgen.spice  Two-phase non-overlapping clock generator
* ==============================================================================

.subckt clockgen clk cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1s p1sb p1c p1cb dvdd vss

* ------------------------------------------------------------------------------
* Input buffer and mode select
* ------------------------------------------------------------------------------

* minimum input, about 2 fF on the 1 kohm clock source
XMin1n  ckb   clk   vss   vss   sg13_lv_nmos w=0.5u l=0.13u
XMin1p  ckb   clk   dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
XMin2n  ck    ckb   vss   vss   sg13_lv_nmos w=0.5u l=0.13u
XMin2p  ck    ckb   dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u

* static mode input
XMcal1n calb  cal   vss   vss   sg13_lv_nmos w=0.3u l=0.13u
XMcal1p calb  cal   dvdd  dvdd  sg13_lv_pmos w=0.6u l=0.13u

* ------------------------------------------------------------------------------
* Cross-coupled gates
* ------------------------------------------------------------------------------

* phase 1 request, low while clk is high and phase 2 is off
XMx1na  x1    ck    x1s   vss   sg13_lv_nmos w=1u   l=0.13u
XMx1nb  x1s   f2    vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMx1pa  x1    ck    dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
XMx1pb  x1    f2    dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u

* phase 2 request
XMx2na  x2    ckb   x2s   vss   sg13_lv_nmos w=1u   l=0.13u
XMx2nb  x2s   f1    vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMx2pa  x2    ckb   dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
XMx2pb  x2    f1    dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Phase 1 early pair and delay line
* ------------------------------------------------------------------------------

* two extra stages on the early side cancel part of the gate delay in the lead, so the RC dominates
XMw1an  w1a   x1    vss   vss   sg13_lv_nmos w=0.5u l=0.13u
XMw1ap  w1a   x1    dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
XMw1bn  w1b   w1a   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMw1bp  w1b   w1a   dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
* e1b passes an always-on gate that matches the e1 inverter, so the pair stays aligned
XMe1n   e1    w1b   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMe1p   e1    w1b   dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMe1tn  e1b   dvdd  w1b   vss   sg13_lv_nmos w=1u   l=0.13u
XMe1tp  e1b   vss   w1b   dvdd  sg13_lv_pmos w=2u   l=0.13u

* A long-channel inverter into a cmim sets the early lead, 1.2 to 1.8 ns over corners
XMd1n   r1    x1    vss   vss   sg13_lv_nmos w=0.3u l=1u
XMd1p   r1    x1    dvdd  dvdd  sg13_lv_pmos w=0.8u l=1u
Xcd1    r1    vss   cap_cmim w=5u l=5u
* wide sense inverter, a small one loaded by the a1 pair doubled the lead spread over corners
XMy1n   y1    r1    vss   vss   sg13_lv_nmos w=6u   l=0.13u
XMy1p   y1    r1    dvdd  dvdd  sg13_lv_pmos w=12u  l=0.13u

* a1 drives four gate inputs, a1b the same through the matching gate
XMa1n   a1    y1    vss   vss   sg13_lv_nmos w=2u   l=0.13u
XMa1p   a1    y1    dvdd  dvdd  sg13_lv_pmos w=4u   l=0.13u
XMa1tn  a1b   dvdd  y1    vss   sg13_lv_nmos w=2u   l=0.13u
XMa1tp  a1b   vss   y1    dvdd  sg13_lv_pmos w=4u   l=0.13u

* ------------------------------------------------------------------------------
* Phase 1 drivers
* ------------------------------------------------------------------------------

* p1 and p1b, 0.4 pF and 0.2 pF, about 0.1 ns edges at tt
XMq1n   q1    a1    vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMq1p   q1    a1    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMp1n   p1    q1    vss   vss   sg13_lv_nmos w=6u   l=0.13u ng=2
XMp1p   p1    q1    dvdd  dvdd  sg13_lv_pmos w=12u  l=0.13u ng=4
XMq1bn  q1b   a1b   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMq1bp  q1b   a1b   dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMp1bn  p1b   q1b   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMp1bp  p1b   q1b   dvdd  dvdd  sg13_lv_pmos w=6u   l=0.13u ng=2

* p1e = a1 and e1, p1eb from the complements, NOR pull-up doubled for its series stack
XMg1ena g1e   a1    g1es  vss   sg13_lv_nmos w=2u   l=0.13u
XMg1enb g1es  e1    vss   vss   sg13_lv_nmos w=2u   l=0.13u
XMg1epa g1e   a1    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMg1epb g1e   e1    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMp1en  p1e   g1e   vss   vss   sg13_lv_nmos w=6u   l=0.13u ng=2
XMp1ep  p1e   g1e   dvdd  dvdd  sg13_lv_pmos w=12u  l=0.13u ng=4
XMh1ena h1e   a1b   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMh1enb h1e   e1b   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMh1epa h1e   a1b   h1es  dvdd  sg13_lv_pmos w=4u   l=0.13u
XMh1epb h1es  e1b   dvdd  dvdd  sg13_lv_pmos w=4u   l=0.13u
XMp1ebn p1eb  h1e   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMp1ebp p1eb  h1e   dvdd  dvdd  sg13_lv_pmos w=6u   l=0.13u ng=2

* p1s = a1 and not cal, 0.2 pF each
XMg1sna g1s   a1    g1ss  vss   sg13_lv_nmos w=2u   l=0.13u
XMg1snb g1ss  calb  vss   vss   sg13_lv_nmos w=2u   l=0.13u
XMg1spa g1s   a1    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMg1spb g1s   calb  dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMp1sn  p1s   g1s   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMp1sp  p1s   g1s   dvdd  dvdd  sg13_lv_pmos w=6u   l=0.13u ng=2
XMh1sna h1s   a1b   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMh1snb h1s   cal   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMh1spa h1s   a1b   h1ss  dvdd  sg13_lv_pmos w=4u   l=0.13u
XMh1spb h1ss  cal   dvdd  dvdd  sg13_lv_pmos w=4u   l=0.13u
XMp1sbn p1sb  h1s   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMp1sbp p1sb  h1s   dvdd  dvdd  sg13_lv_pmos w=6u   l=0.13u ng=2

* p1c = a1 and cal, 0.2 pF each
XMg1cna g1c   a1    g1cs  vss   sg13_lv_nmos w=2u   l=0.13u
XMg1cnb g1cs  cal   vss   vss   sg13_lv_nmos w=2u   l=0.13u
XMg1cpa g1c   a1    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMg1cpb g1c   cal   dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMp1cn  p1c   g1c   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMp1cp  p1c   g1c   dvdd  dvdd  sg13_lv_pmos w=6u   l=0.13u ng=2
XMh1cna h1c   a1b   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMh1cnb h1c   calb  vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMh1cpa h1c   a1b   h1cs  dvdd  sg13_lv_pmos w=4u   l=0.13u
XMh1cpb h1cs  calb  dvdd  dvdd  sg13_lv_pmos w=4u   l=0.13u
XMp1cbn p1cb  h1c   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMp1cbp p1cb  h1c   dvdd  dvdd  sg13_lv_pmos w=6u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* Phase 1 off, fed back to the phase 2 request
* ------------------------------------------------------------------------------

* The starved inverter into the cmim gives 3.0 ns non-overlap at ff_hot and 4.8 ns at ss_cold
XMk1n   s1    p1b   vss   vss   sg13_lv_nmos w=0.5u l=1u
XMk1p   s1    p1b   dvdd  dvdd  sg13_lv_pmos w=1.3u l=1u
Xck1    s1    vss   cap_cmim w=6.3u l=6.3u
XMf1n   f1    s1    vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMf1p   f1    s1    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u

* ------------------------------------------------------------------------------
* Phase 2 early pair and delay line
* ------------------------------------------------------------------------------

XMw2an  w2a   x2    vss   vss   sg13_lv_nmos w=0.5u l=0.13u
XMw2ap  w2a   x2    dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
XMw2bn  w2b   w2a   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMw2bp  w2b   w2a   dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
* e2b aligned with e2 as above
XMe2n   e2    w2b   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMe2p   e2    w2b   dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMe2tn  e2b   dvdd  w2b   vss   sg13_lv_nmos w=1u   l=0.13u
XMe2tp  e2b   vss   w2b   dvdd  sg13_lv_pmos w=2u   l=0.13u

* lead delay as for phase 1
XMd2n   r2    x2    vss   vss   sg13_lv_nmos w=0.3u l=1u
XMd2p   r2    x2    dvdd  dvdd  sg13_lv_pmos w=0.8u l=1u
Xcd2    r2    vss   cap_cmim w=5u l=5u
XMy2n   y2    r2    vss   vss   sg13_lv_nmos w=6u   l=0.13u
XMy2p   y2    r2    dvdd  dvdd  sg13_lv_pmos w=12u  l=0.13u

XMa2n   a2    y2    vss   vss   sg13_lv_nmos w=2u   l=0.13u
XMa2p   a2    y2    dvdd  dvdd  sg13_lv_pmos w=4u   l=0.13u
XMa2tn  a2b   dvdd  y2    vss   sg13_lv_nmos w=2u   l=0.13u
XMa2tp  a2b   vss   y2    dvdd  sg13_lv_pmos w=4u   l=0.13u

* ------------------------------------------------------------------------------
* Phase 2 drivers
* ------------------------------------------------------------------------------

* p2 and p2b, 0.4 pF and 0.2 pF
XMq2n   q2    a2    vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMq2p   q2    a2    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMp2n   p2    q2    vss   vss   sg13_lv_nmos w=6u   l=0.13u ng=2
XMp2p   p2    q2    dvdd  dvdd  sg13_lv_pmos w=12u  l=0.13u ng=4
XMq2bn  q2b   a2b   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMq2bp  q2b   a2b   dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMp2bn  p2b   q2b   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMp2bp  p2b   q2b   dvdd  dvdd  sg13_lv_pmos w=6u   l=0.13u ng=2

* p2e = a2 and e2
XMg2ena g2e   a2    g2es  vss   sg13_lv_nmos w=2u   l=0.13u
XMg2enb g2es  e2    vss   vss   sg13_lv_nmos w=2u   l=0.13u
XMg2epa g2e   a2    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMg2epb g2e   e2    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMp2en  p2e   g2e   vss   vss   sg13_lv_nmos w=6u   l=0.13u ng=2
XMp2ep  p2e   g2e   dvdd  dvdd  sg13_lv_pmos w=12u  l=0.13u ng=4
XMh2ena h2e   a2b   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMh2enb h2e   e2b   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMh2epa h2e   a2b   h2es  dvdd  sg13_lv_pmos w=4u   l=0.13u
XMh2epb h2es  e2b   dvdd  dvdd  sg13_lv_pmos w=4u   l=0.13u
XMp2ebn p2eb  h2e   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMp2ebp p2eb  h2e   dvdd  dvdd  sg13_lv_pmos w=6u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* Phase 2 off, fed back to the phase 1 request
* ------------------------------------------------------------------------------

XMk2n   s2    p2b   vss   vss   sg13_lv_nmos w=0.5u l=1u
XMk2p   s2    p2b   dvdd  dvdd  sg13_lv_pmos w=1.3u l=1u
Xck2    s2    vss   cap_cmim w=6.3u l=6.3u
XMf2n   f2    s2    vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMf2p   f2    s2    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u

.ends clockgen
