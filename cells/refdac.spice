* ==============================================================================
* refdac.spice  One-bit reference DAC with plate switches
* ==============================================================================

.subckt refdac v vb p2 p2b vrefp vrefn l1p l1n l2p l2n bs dvdd vss

* ------------------------------------------------------------------------------
* Decision inverters
* ------------------------------------------------------------------------------

* One gate gives p2 and v only from p2b and the inverse of v. vb is not that
* inverse when a comparator glitch leaves v and vb both low, and both drives
* would then turn on, so v and vb are inverted here.
* vi also drives the bitstream stage, so it is twice the size of vbi
XMvin   vi    v     vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMvip   vi    v     dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMvbin  vbi   vb    vss   vss   sg13_lv_nmos w=0.5u l=0.13u
XMvbip  vbi   vb    dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Drives
* ------------------------------------------------------------------------------

* dp = p2 and v, a NOR of p2b and vi into about 0.25 pF of switch gates
* pull-down on p2b sized for a fast turn-off ahead of phase 1, the one on vi
* only holds dp low
XMdpna  dp    p2b   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMdpnb  dp    vi    vss   vss   sg13_lv_nmos w=1u   l=0.13u
* stacked pull-ups, the p2b device next to the output, so dp reaches half
* supply 0.2 ns after p2 at ss_cold
XMdppa  dp    p2b   dps   dvdd  sg13_lv_pmos w=8u   l=0.13u ng=2
XMdppb  dps   vi    dvdd  dvdd  sg13_lv_pmos w=8u   l=0.13u ng=2

* dn = p2 and vb
XMdnna  dn    p2b   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMdnnb  dn    vbi   vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMdnpa  dn    p2b   dns   dvdd  sg13_lv_pmos w=8u   l=0.13u ng=2
XMdnpb  dns   vbi   dvdd  dvdd  sg13_lv_pmos w=8u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* Switches to vrefp
* ------------------------------------------------------------------------------

* NMOS L=0.5u for its lower threshold, about 16.7 kohm um at 0.55 V (switch_ron_ss_cold.csv).
* A PMOS beside it barely conducts at ss_cold, where the NMOS alone holds the
* plate within 0.1 mV 7.6 ns after p2 rises, so none is fitted.
XMl1ppn l1p   dp    vrefp vss   sg13_lv_nmos w=24u  l=0.5u  ng=4
XMl1npn l1n   dn    vrefp vss   sg13_lv_nmos w=24u  l=0.5u  ng=4

* 0.25 pF plates, 2 kohm at ss_cold settles within 0.1 mV in 4.1 ns
XMl2ppn l2p   dp    vrefp vss   sg13_lv_nmos w=6u   l=0.5u
XMl2npn l2n   dn    vrefp vss   sg13_lv_nmos w=6u   l=0.5u

* ------------------------------------------------------------------------------
* Switches to vrefn
* ------------------------------------------------------------------------------

* NMOS only, a PMOS would stay off at 0.05 V at every corner
* about 1 kohm um at 0.05 V and ss_cold (switch_ron_ss_cold.csv)
XMl1pn  l1p   dn    vrefn vss   sg13_lv_nmos w=4u   l=0.13u
XMl1nn  l1n   dp    vrefn vss   sg13_lv_nmos w=4u   l=0.13u
XMl2pn  l2p   dn    vrefn vss   sg13_lv_nmos w=1u   l=0.13u
XMl2nn  l2n   dp    vrefn vss   sg13_lv_nmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Bitstream buffer
* ------------------------------------------------------------------------------

* 0.1 pF bitstream load
XMbsn   bs    vi    vss   vss   sg13_lv_nmos w=2u   l=0.13u
XMbsp   bs    vi    dvdd  dvdd  sg13_lv_pmos w=4u   l=0.13u

.ends refdac
