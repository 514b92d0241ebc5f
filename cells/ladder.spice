* ==============================================================================
* ladder.spice  Reference divider for VCM and trim taps
* ==============================================================================
* Segments of 2.5 kohm each (rppd 1u x 9.5u, 2.51 kohm at tt) give 31.25 mV
* taps across the 0.5 V reference and draw 12.5 uA from it.

.subckt ladder vrefp vrefn vcm vtl vth vss

* divider, tap 16 at vrefp down to tap 0 at vrefn
Xr16 vrefp t15   vss rppd w=1u l=9.5u b=0
Xr15 t15   t14   vss rppd w=1u l=9.5u b=0
Xr14 t14   t13   vss rppd w=1u l=9.5u b=0
Xr13 t13   t12   vss rppd w=1u l=9.5u b=0
Xr12 t12   t11   vss rppd w=1u l=9.5u b=0
Xr11 t11   t10   vss rppd w=1u l=9.5u b=0
Xr10 t10   vth   vss rppd w=1u l=9.5u b=0
Xr09 vth   vcm   vss rppd w=1u l=9.5u b=0
Xr08 vcm   vtl   vss rppd w=1u l=9.5u b=0
Xr07 vtl   t6    vss rppd w=1u l=9.5u b=0
Xr06 t6    t5    vss rppd w=1u l=9.5u b=0
Xr05 t5    t4    vss rppd w=1u l=9.5u b=0
Xr04 t4    t3    vss rppd w=1u l=9.5u b=0
Xr03 t3    t2    vss rppd w=1u l=9.5u b=0
Xr02 t2    t1    vss rppd w=1u l=9.5u b=0
Xr01 t1    vrefn vss rppd w=1u l=9.5u b=0

* tap decoupling, 2 pF on VCM and 1 pF on each trim tap
* The taps see about 10 kohm. The trim switches dip vtl and vth by 12 to 15 mV
* at each phase edge, and the dip decays with a 10 ns time constant.
Xcvcm vcm vss cap_cmim w=36.5u l=36.5u
Xcvtl vtl vss cap_cmim w=25.8u l=25.8u
Xcvth vth vss cap_cmim w=25.8u l=25.8u

* reference decoupling, 10 pF across the reference
Xcref vrefp vrefn cap_cmim w=81.6u l=81.6u

.ends ladder
