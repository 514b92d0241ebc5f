* ==============================================================================
* refdac.spice  One-bit reference DAC with plate switches
* ==============================================================================

.subckt refdac v vb p2 vrefp vrefn l1p l1n l2p l2n bs dvdd vss

* ------------------------------------------------------------------------------
* Drive gating
* ------------------------------------------------------------------------------

* dp = p2 and v, inverter sized for about 0.15 pF of switch gates
XMdpna  dpb   p2    dps   vss   sg13_lv_nmos w=2u   l=0.13u
XMdpnb  dps   v     vss   vss   sg13_lv_nmos w=2u   l=0.13u
XMdppa  dpb   p2    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMdppb  dpb   v     dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMdpn   dp    dpb   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMdpp   dp    dpb   dvdd  dvdd  sg13_lv_pmos w=6u   l=0.13u ng=2

* dn = p2 and vb
XMdnna  dnb   p2    dns   vss   sg13_lv_nmos w=2u   l=0.13u
XMdnnb  dns   vb    vss   vss   sg13_lv_nmos w=2u   l=0.13u
XMdnpa  dnb   p2    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMdnpb  dnb   vb    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMdnn   dn    dnb   vss   vss   sg13_lv_nmos w=3u   l=0.13u
XMdnp   dn    dnb   dvdd  dvdd  sg13_lv_pmos w=6u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* Switches to vrefp
* ------------------------------------------------------------------------------

* NMOS L=0.5u for its lower threshold, about 16.7 kohm um at 0.55 V (switch_ron_ss_cold.csv)
* the PMOS barely conducts at 0.55 V and ss_cold, it only helps at the faster corners
XMl1ppn l1p   dp    vrefp vss   sg13_lv_nmos w=24u  l=0.5u  ng=4
XMl1ppp l1p   dpb   vrefp dvdd  sg13_lv_pmos w=4u   l=0.13u
XMl1npn l1n   dn    vrefp vss   sg13_lv_nmos w=24u  l=0.5u  ng=4
XMl1npp l1n   dnb   vrefp dvdd  sg13_lv_pmos w=4u   l=0.13u

* 0.25 pF plates, 2 kohm at ss_cold settles within a few ns
XMl2ppn l2p   dp    vrefp vss   sg13_lv_nmos w=6u   l=0.5u
XMl2ppp l2p   dpb   vrefp dvdd  sg13_lv_pmos w=1u   l=0.13u
XMl2npn l2n   dn    vrefp vss   sg13_lv_nmos w=6u   l=0.5u
XMl2npp l2n   dnb   vrefp dvdd  sg13_lv_pmos w=1u   l=0.13u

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
XMbs1n  bsb   v     vss   vss   sg13_lv_nmos w=0.5u l=0.13u
XMbs1p  bsb   v     dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
XMbs2n  bs    bsb   vss   vss   sg13_lv_nmos w=2u   l=0.13u
XMbs2p  bs    bsb   dvdd  dvdd  sg13_lv_pmos w=4u   l=0.13u

.ends refdac
