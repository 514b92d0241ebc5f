* refdac testbench
* ==============================================================================
* refdac.sp  Switch resistance, drive overlap and plate settling of the DAC
* ==============================================================================

.param period = 195.3125n
.param half   = {period/2}

* ------------------------------------------------------------------------------
* Supply, references and phase 2
* ------------------------------------------------------------------------------

Vdvdd  dvdd   0     {vdd}
Vrefp  vrefp  0     0.55
Vrefn  vrefn  0     0.05
Vcm    cm     0     0.3
Vp2    p2     0     dc {vdd} pulse(0 {vdd} {half+3n} 0.3n 0.3n {half-6n} {period})
Vp2b   p2b    0     dc 0     pulse({vdd} 0 {half+3n} 0.3n 0.3n {half-6n} {period})

* ------------------------------------------------------------------------------
* Comparator decision, set 10 ns into phase 1
* ------------------------------------------------------------------------------

* bits 1 0 0 1 0 1 1 0
Vv     v      0     dc {vdd} pwl(0.0000n {vdd} 205.3125n {vdd} 205.6125n 0 400.6250n 0 400.9250n 0 595.9375n 0
+                       596.2375n {vdd} 791.2500n {vdd} 791.5500n 0 986.5625n 0 986.8625n {vdd} 1181.8750n {vdd}
+                       1182.1750n {vdd} 1377.1875n {vdd} 1377.4875n 0)
Vvb    vb     0     dc 0 pwl(0.0000n 0 205.3125n 0 205.6125n {vdd} 400.6250n {vdd} 400.9250n {vdd} 595.9375n {vdd}
+                       596.2375n 0 791.2500n 0 791.5500n {vdd} 986.5625n {vdd} 986.8625n 0 1181.8750n 0
+                       1182.1750n 0 1377.1875n 0 1377.4875n {vdd})

Xdac v vb p2 p2b vrefp vrefn l1p l1n l2p l2n bs dvdd 0 refdac

* ------------------------------------------------------------------------------
* Sampling capacitors, summing-node side at VCM
* ------------------------------------------------------------------------------

Xcs1p  cm     l1p   cap_cmim w=36.5u l=36.5u
Xcs1n  cm     l1n   cap_cmim w=36.5u l=36.5u
Xcs2p  cm     l2p   cap_cmim w=12.9u l=12.9u
Xcs2n  cm     l2n   cap_cmim w=12.9u l=12.9u
Cbs    bs     0     0.1p

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------

* test currents flow only in the operating points
Il1p   0      l1p   dc 10u pwl(0 0)
Il1n   0      l1n   dc 10u pwl(0 0)
Il2p   0      l2p   dc 10u pwl(0 0)
Il2n   0      l2n   dc 10u pwl(0 0)
Bover  over   0     v=(v(xdac.dp) > {vdd/2}) * (v(xdac.dn) > {vdd/2})

.option method=gear reltol=1e-4
.save v(dvdd) v(v) v(p2) v(l1p) v(l1n) v(l2p) v(l2n) v(bs) v(over) v(xdac.dp) v(xdac.dn) i(Vdvdd) i(Vrefp)

.control

* switch resistance with v high, then with v low
op
let r1 = (v(l1p) - 0.55)/10u
let r2 = (v(l1n) - 0.05)/10u
let r3 = (v(l2p) - 0.55)/10u
let r4 = (v(l2n) - 0.05)/10u
set r1 = $&r1
set r2 = $&r2
set r3 = $&r3
set r4 = $&r4
let vd = v(dvdd)
set vd = $&vd
alter Vv dc=0
alter Vvb dc=$vd
op
let r5 = (v(l1p) - 0.05)/10u
let r6 = (v(l1n) - 0.55)/10u
let r7 = (v(l2p) - 0.05)/10u
let r8 = (v(l2n) - 0.55)/10u
compose ron1 values ($r1) ($r2) ($&r5) ($&r6)
compose ron2 values ($r3) ($r4) ($&r7) ($&r8)
let ron_l1_max_ohm = vecmax(ron1)
let ron_l2_max_ohm = vecmax(ron2)
set ron_l1_max_ohm = $&ron_l1_max_ohm
set ron_l2_max_ohm = $&ron_l2_max_ohm

* drives with v and vb both low, as after a comparator glitch
alter Vvb dc=0
op
let dplow = v(xdac.dp)
let dnlow = v(xdac.dn)
compose drives values ($&dplow) ($&dnlow)
let both_low_drive_mv = 1e3*vecmax(drives)
set both_low_drive_mv = $&both_low_drive_mv
alter Vvb dc=$vd

* plates at the end of every phase 2
tran 10p 1560n
let tp = 195.3125e-9
compose bits values 1 0 0 1 0 1 1 0
let deviation = vector(7)
let n = 1
while n le 7
  let tend = (n+1)*tp - 4e-9
  meas tran xp find v(l1p) at=$&tend > /dev/null
  meas tran xn find v(l1n) at=$&tend > /dev/null
  meas tran yp find v(l2p) at=$&tend > /dev/null
  meas tran yn find v(l2n) at=$&tend > /dev/null
  let hi = 0.05 + 0.5*bits[n]
  let lo = 0.6 - hi
  let e1 = abs(xp - hi)
  let e2 = abs(xn - lo)
  let e3 = abs(yp - hi)
  let e4 = abs(yn - lo)
  compose e values ($&e1) ($&e2) ($&e3) ($&e4)
  let deviation[n-1] = vecmax(e)
  let n = n + 1
end
let plate_deviation_max_mv = 1e3*vecmax(deviation)

* time from p2 rising until every plate stays within 0.1 mV of its level
let settle1 = vector(7)
let settle2 = vector(7)
let tol = 1e-4
let n = 1
while n le 7
  let tstart = n*tp + 0.5*tp + 3.15e-9
  let tend = (n+1)*tp - 4e-9
  let hi = 0.05 + 0.5*bits[n]
  let lo = 0.6 - hi
  let window = (time gt tstart)*(time lt tend)
  let out1 = (abs(v(l1p) - hi) gt tol) + (abs(v(l1n) - lo) gt tol)
  let out2 = (abs(v(l2p) - hi) gt tol) + (abs(v(l2n) - lo) gt tol)
  let last1 = vecmax((out1 gt 0)*window*time)
  let last2 = vecmax((out2 gt 0)*window*time)
  let settle1[n-1] = (last1 - tstart)*(last1 gt tstart)
  let settle2[n-1] = (last2 - tstart)*(last2 gt tstart)
  let n = n + 1
end
let settle_l1_ns = 1e9*vecmax(settle1)
let settle_l2_ns = 1e9*vecmax(settle2)

* dp and dn both above half supply
meas tran overint integ v(over) from=0 to=1560n > /dev/null
let drive_overlap_ns = 1e9*overint

* supply and reference over the last four clocks
let t1 = 4*tp
let t2 = 8*tp
meas tran iddavg avg i(Vdvdd) from=$&t1 to=$&t2 > /dev/null
meas tran irefavg avg i(Vrefp) from=$&t1 to=$&t2 > /dev/null
let idd_ua = -1e6*iddavg
let irefp_ua = -1e6*irefavg

echo "ron_l1_max_ohm = $ron_l1_max_ohm"
echo "ron_l2_max_ohm = $ron_l2_max_ohm"
echo "plate_deviation_max_mv = $&plate_deviation_max_mv"
echo "drive_overlap_ns = $&drive_overlap_ns"
echo "both_low_drive_mv = $both_low_drive_mv"
echo "settle_l1_ns = $&settle_l1_ns"
echo "settle_l2_ns = $&settle_l2_ns"
echo "idd_ua = $&idd_ua"
echo "irefp_ua = $&irefp_ua"
.endc

.end
