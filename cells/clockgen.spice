* ==============================================================================
* clockgen.spice  Two-phase non-overlapping clock generator
* ==============================================================================

.subckt clockgen clk cal p1 p1b p2 p2b p1e p1eb p2e p1s p1sb p1c dvdd vss

* ------------------------------------------------------------------------------
* Clock and mode inputs
* ------------------------------------------------------------------------------

* minimum inverter for ckb; clk itself also drives the x1 request
XMckn    ckb    clk    vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMckp    ckb    clk    dvdd   dvdd   sg13_lv_pmos w=1u   l=0.13u

* calb falls slowly into its cmim and holds firm against the gating outputs.
* A fast fall dumps the charge of the p1c pull-up stack into p1c, and a weak
* hold lets p1c couple into p1s and p1sb.
XMcaln   calb   cal    vss    vss    sg13_lv_nmos w=1u   l=0.13u
XMcalp   calb   cal    dvdd   dvdd   sg13_lv_pmos w=8u   l=0.13u
Xccal    calb   vss    cap_cmim w=8u l=8u

* ------------------------------------------------------------------------------
* Cross-coupled requests
* ------------------------------------------------------------------------------

* x1 low while clk is high and phase 2 is off; pull-ups sized for the early path
XMx1na   x1     clk    x1s    vss    sg13_lv_nmos w=2u   l=0.13u
XMx1nb   x1s    f2     vss    vss    sg13_lv_nmos w=2u   l=0.13u
XMx1pa   x1     clk    dvdd   dvdd   sg13_lv_pmos w=2.5u l=0.13u
XMx1pb   x1     f2     dvdd   dvdd   sg13_lv_pmos w=2.5u l=0.13u

* x2 also drives p2e directly
XMx2na   x2     ckb    x2s    vss    sg13_lv_nmos w=2u   l=0.13u
XMx2nb   x2s    f1     vss    vss    sg13_lv_nmos w=2u   l=0.13u
XMx2pa   x2     ckb    dvdd   dvdd   sg13_lv_pmos w=2.5u l=0.13u
XMx2pb   x2     f1     dvdd   dvdd   sg13_lv_pmos w=2.5u l=0.13u

* ------------------------------------------------------------------------------
* Phase 1 early pair and delay
* ------------------------------------------------------------------------------

* e1 and e1b from one stage; the pass gate matches the inverter's delay
XMe1n    e1     x1     vss    vss    sg13_lv_nmos w=1.5u l=0.13u
XMe1p    e1     x1     dvdd   dvdd   sg13_lv_pmos w=3u   l=0.13u
XMe1tn   e1b    dvdd   x1     vss    sg13_lv_nmos w=2u   l=0.13u
XMe1tp   e1b    vss    x1     dvdd   sg13_lv_pmos w=4u   l=0.13u

* Starved inverter into a cmim; with the gates around it the early lead is
* 1.1 to 1.9 ns over corners
XMd1n    r1     e1     vss    vss    sg13_lv_nmos w=0.3u l=1u
XMd1p    r1     e1     dvdd   dvdd   sg13_lv_pmos w=0.8u l=1u
Xcd1     r1     vss    cap_cmim w=2.7u l=2.7u
XMy1n    y1     r1     vss    vss    sg13_lv_nmos w=3.5u l=0.13u
XMy1p    y1     r1     dvdd   dvdd   sg13_lv_pmos w=7u   l=0.13u

* a1b drives every true output (about 100 um of gate), a1 the complements
XMa1n    a1b    y1     vss    vss    sg13_lv_nmos w=7u   l=0.13u
XMa1p    a1b    y1     dvdd   dvdd   sg13_lv_pmos w=14u  l=0.13u
XMa1tn   a1     dvdd   y1     vss    sg13_lv_nmos w=4u   l=0.13u
XMa1tp   a1     vss    y1     dvdd   sg13_lv_pmos w=8u   l=0.13u

* ------------------------------------------------------------------------------
* Phase 1 outputs
* ------------------------------------------------------------------------------

* p1 into 0.4 pF; pull-up a little ahead of p1e's so p1e never rises first
XMp1n    p1     a1b    vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=2
XMp1p    p1     a1b    dvdd   dvdd   sg13_lv_pmos w=14u  l=0.13u ng=4

* p1b into 0.2 pF; pull-down ahead of p1eb's
XMp1bn   p1b    a1     vss    vss    sg13_lv_nmos w=5u   l=0.13u ng=2
XMp1bp   p1b    a1     dvdd   dvdd   sg13_lv_pmos w=7u   l=0.13u ng=2

* p1e = a1 and e1 into 0.4 pF, NOR pull-up doubled for its stack
XMp1ena  p1e    a1b    vss    vss    sg13_lv_nmos w=8u   l=0.13u ng=2
XMp1enb  p1e    e1b    vss    vss    sg13_lv_nmos w=8u   l=0.13u ng=2
XMp1epa  p1e    a1b    p1es   dvdd   sg13_lv_pmos w=26u  l=0.13u ng=8
XMp1epb  p1es   e1b    dvdd   dvdd   sg13_lv_pmos w=26u  l=0.13u ng=8

* p1eb into 0.2 pF, NAND pull-down doubled for its stack
XMp1ebna p1eb   a1     p1ebs  vss    sg13_lv_nmos w=7u   l=0.13u ng=2
XMp1ebnb p1ebs  e1     vss    vss    sg13_lv_nmos w=7u   l=0.13u ng=2
XMp1ebpa p1eb   a1     dvdd   dvdd   sg13_lv_pmos w=6.5u l=0.13u ng=2
XMp1ebpb p1eb   e1     dvdd   dvdd   sg13_lv_pmos w=6.5u l=0.13u ng=2

* Gated phases into 0.2 pF each. In every stack the device on cal or calb
* sits next to the output, so that a1 and a1b never couple into an output
* that is held off; the small holding devices only carry leakage.

* p1s = a1 and not cal
XMp1sna  p1s    calb   p1sn   vss    sg13_lv_nmos w=6u   l=0.13u ng=2
XMp1snc  p1sn   a1b    vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=2
XMp1snb  p1s    cal    vss    vss    sg13_lv_nmos w=2u   l=0.13u
XMp1spb  p1s    cal    p1ss   dvdd   sg13_lv_pmos w=14u  l=0.13u ng=4
XMp1spa  p1ss   a1b    dvdd   dvdd   sg13_lv_pmos w=14u  l=0.13u ng=4

* p1sb = a1b or cal
XMp1sbnb p1sb   calb   p1sbs  vss    sg13_lv_nmos w=6.5u l=0.13u ng=2
XMp1sbna p1sbs  a1     vss    vss    sg13_lv_nmos w=6.5u l=0.13u ng=2
XMp1sbpa p1sb   cal    p1sbp  dvdd   sg13_lv_pmos w=15u  l=0.13u ng=4
XMp1sbpc p1sbp  a1     dvdd   dvdd   sg13_lv_pmos w=15u  l=0.13u ng=4
XMp1sbpb p1sb   calb   dvdd   dvdd   sg13_lv_pmos w=4u   l=0.13u

* p1c = a1 and cal
XMp1cna  p1c    cal    p1cn   vss    sg13_lv_nmos w=6u   l=0.13u ng=2
XMp1cnc  p1cn   a1b    vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=2
XMp1cnb  p1c    calb   vss    vss    sg13_lv_nmos w=2u   l=0.13u
XMp1cpb  p1c    calb   p1cs   dvdd   sg13_lv_pmos w=14u  l=0.13u ng=4
XMp1cpa  p1cs   a1b    dvdd   dvdd   sg13_lv_pmos w=14u  l=0.13u ng=4

* ------------------------------------------------------------------------------
* Phase 1 off, fed back to the phase 2 request
* ------------------------------------------------------------------------------

* The long-channel inverter's own gate is the delay capacitor. Its delay
* tracks the corners better than a cmim, so the non-overlap spans 3.5 to
* 4.6 ns over the signed-off and crossed corners.
XMk1n    s1     p1b    vss    vss    sg13_lv_nmos w=0.3u l=1u
XMk1p    s1     p1b    dvdd   dvdd   sg13_lv_pmos w=1.3u l=1u
XMf1n    f1     s1     vss    vss    sg13_lv_nmos w=1.5u l=1.8u
XMf1p    f1     s1     dvdd   dvdd   sg13_lv_pmos w=3u   l=1.8u

* ------------------------------------------------------------------------------
* Phase 2 delay
* ------------------------------------------------------------------------------

* e2 only sets the polarity of the delay, as e1 does for phase 1
XMe2n    e2     x2     vss    vss    sg13_lv_nmos w=1u   l=0.13u
XMe2p    e2     x2     dvdd   dvdd   sg13_lv_pmos w=2u   l=0.13u

XMd2n    r2     e2     vss    vss    sg13_lv_nmos w=0.3u l=1u
XMd2p    r2     e2     dvdd   dvdd   sg13_lv_pmos w=0.8u l=1u
Xcd2     r2     vss    cap_cmim w=2.7u l=2.7u
XMy2n    y2     r2     vss    vss    sg13_lv_nmos w=3.5u l=0.13u
XMy2p    y2     r2     dvdd   dvdd   sg13_lv_pmos w=7u   l=0.13u

* a2b drives p2 and p2e only
XMa2n    a2b    y2     vss    vss    sg13_lv_nmos w=5u   l=0.13u
XMa2p    a2b    y2     dvdd   dvdd   sg13_lv_pmos w=10u  l=0.13u
XMa2tn   a2     dvdd   y2     vss    sg13_lv_nmos w=4u   l=0.13u
XMa2tp   a2     vss    y2     dvdd   sg13_lv_pmos w=8u   l=0.13u

* ------------------------------------------------------------------------------
* Phase 2 outputs
* ------------------------------------------------------------------------------

* p2 into 0.4 pF, as p1
XMp2n    p2     a2b    vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=2
XMp2p    p2     a2b    dvdd   dvdd   sg13_lv_pmos w=14u  l=0.13u ng=4

* p2b into 0.2 pF
XMp2bn   p2b    a2     vss    vss    sg13_lv_nmos w=3.5u l=0.13u ng=2
XMp2bp   p2b    a2     dvdd   dvdd   sg13_lv_pmos w=6.5u l=0.13u ng=2

* p2e = a2 and not x2 into 0.4 pF
XMp2ena  p2e    a2b    vss    vss    sg13_lv_nmos w=7u   l=0.13u ng=2
XMp2enb  p2e    x2     vss    vss    sg13_lv_nmos w=7u   l=0.13u ng=2
XMp2epa  p2e    a2b    p2es   dvdd   sg13_lv_pmos w=26u  l=0.13u ng=8
XMp2epb  p2es   x2     dvdd   dvdd   sg13_lv_pmos w=26u  l=0.13u ng=8

* ------------------------------------------------------------------------------
* Phase 2 off, fed back to the phase 1 request
* ------------------------------------------------------------------------------

XMk2n    s2     p2b    vss    vss    sg13_lv_nmos w=0.3u l=1u
XMk2p    s2     p2b    dvdd   dvdd   sg13_lv_pmos w=1.3u l=1u
XMf2n    f2     s2     vss    vss    sg13_lv_nmos w=1.5u l=1.8u
XMf2p    f2     s2     dvdd   dvdd   sg13_lv_pmos w=3u   l=1.8u

.ends clockgen
