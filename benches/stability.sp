stability bench
* ==============================================================================
* stability.sp  OTA and common-mode loop margins in both clock phases
* ==============================================================================
* Network 1 holds phase 1 (p1 high), network 2 holds phase 2 (p2 high). Each
* holds its own bias block, OTA1 and OTA2 with the capacitors they see.

.param tclk = 195.3125n
.param tgap = 3n
.param tedge = 0.5n
.param thigh = {tclk/2 - tgap - tedge}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdb1    avb1  0     dc {vdd}
Vdb2    avb2  0     dc {vdd}
Vda1_1  ava1  0     dc {vdd}
Vda1_2  ava2  0     dc {vdd}
Vdo2_1  avc1  0     dc {vdd}
Vdo2_2  avc2  0     dc {vdd}
Vcmb    vcmb  0     dc 0.3

Ibias1  avb1  ibias1 dc 10u
Ibias2  avb2  ibias2 dc 10u
Xbias1  ibias1 ib1_1 ib2_1 vocm1 avb1 0 bias
Xbias2  ibias2 ib1_2 ib2_2 vocm2 avb2 0 bias

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------
* Each network starts in the phase it holds, so the operating point sees the
* static levels and the transient clocks the common-mode feedback from there.
Vp1_1   p1_1  0  pulse({vdd} 0 {thigh} {tedge} {tedge} {tclk/2+tgap-tedge} {tclk})
Vp1b_1  p1b_1 0  pulse(0 {vdd} {thigh} {tedge} {tedge} {tclk/2+tgap-tedge} {tclk})
Vp2_1   p2_1  0  pulse(0 {vdd} {tclk/2} {tedge} {tedge} {thigh} {tclk})
Vp2b_1  p2b_1 0  pulse({vdd} 0 {tclk/2} {tedge} {tedge} {thigh} {tclk})
Vp2_2   p2_2  0  pulse({vdd} 0 {thigh} {tedge} {tedge} {tclk/2+tgap-tedge} {tclk})
Vp2b_2  p2b_2 0  pulse(0 {vdd} {thigh} {tedge} {tedge} {tclk/2+tgap-tedge} {tclk})
Vp1_2   p1_2  0  pulse(0 {vdd} {tclk/2} {tedge} {tedge} {thigh} {tclk})
Vp1b_2  p1b_2 0  pulse({vdd} 0 {tclk/2} {tedge} {tedge} {thigh} {tclk})

* ------------------------------------------------------------------------------
* OTA1, phase 1 (hold)
* ------------------------------------------------------------------------------
Xota1_1 s1p_1 s1n_1 d1p_1 d1n_1 vocm1 ib1_1 p1_1 p1b_1 p2_1 p2b_1 ava1 0 ota1

* loop break, series source with its plus side on the load
Vz1p_1  l1p_1 d1p_1 dc 0 ac 0
Vz1n_1  l1n_1 d1n_1 dc 0 ac 0
Iz1p_1  0     d1p_1 dc 0 ac 0
Iz1n_1  0     d1n_1 dc 0 ac 0

Xci1p_1 l1p_1 s1n_1 cap_cmim w=73u l=73u
Xci1n_1 l1n_1 s1p_1 cap_cmim w=73u l=73u
Xps1p_1 s1p_1 0     cparasitic c=0.3p
Xps1n_1 s1n_1 0     cparasitic c=0.3p
Xcs2p_1 l1p_1 vocm1 cap_cmim w=18.26u l=18.26u
Xcs2n_1 l1n_1 vocm1 cap_cmim w=18.26u l=18.26u
Xpw1p_1 l1p_1 0     cparasitic c=0.1p
Xpw1n_1 l1n_1 0     cparasitic c=0.1p

* ------------------------------------------------------------------------------
* OTA1, phase 2 (transfer)
* ------------------------------------------------------------------------------
Xota1_2 s1p_2 s1n_2 d1p_2 d1n_2 vocm2 ib1_2 p1_2 p1b_2 p2_2 p2b_2 ava2 0 ota1

Vz1p_2  l1p_2 d1p_2 dc 0 ac 0
Vz1n_2  l1n_2 d1n_2 dc 0 ac 0
Iz1p_2  0     d1p_2 dc 0 ac 0
Iz1n_2  0     d1n_2 dc 0 ac 0

Xci1p_2 l1p_2 s1n_2 cap_cmim w=73u l=73u
Xci1n_2 l1n_2 s1p_2 cap_cmim w=73u l=73u
Xcs1p_2 s1p_2 vcmb  cap_cmim w=36.5u l=36.5u
Xcs1n_2 s1n_2 vcmb  cap_cmim w=36.5u l=36.5u
Xct1p_2 s1p_2 vcmb  cap_cmim w=12.65u l=12.65u
Xct1n_2 s1n_2 vcmb  cap_cmim w=12.65u l=12.65u
Xps1p_2 s1p_2 0     cparasitic c=0.3p
Xps1n_2 s1n_2 0     cparasitic c=0.3p
Xpw1p_2 l1p_2 0     cparasitic c=0.1p
Xpw1n_2 l1n_2 0     cparasitic c=0.1p

* ------------------------------------------------------------------------------
* OTA2, phase 1 (hold)
* ------------------------------------------------------------------------------
Xota2_1 s2p_1 s2n_1 d2p_1 d2n_1 vocm1 ib2_1 p1_1 p1b_1 p2_1 p2b_1 avc1 0 ota2

Vz2p_1  l2p_1 d2p_1 dc 0 ac 0
Vz2n_1  l2n_1 d2n_1 dc 0 ac 0
Iz2p_1  0     d2p_1 dc 0 ac 0
Iz2n_1  0     d2n_1 dc 0 ac 0

Xci2p_1 l2p_1 s2n_1 cap_cmim w=25.8u l=25.8u
Xci2n_1 l2n_1 s2p_1 cap_cmim w=25.8u l=25.8u
Xps2p_1 s2p_1 0     cparasitic c=0.1p
Xps2n_1 s2n_1 0     cparasitic c=0.1p
Xcq2p_1 l2p_1 0     cap_cmim w=3.65u l=3.65u
Xcq2n_1 l2n_1 0     cap_cmim w=3.65u l=3.65u
Xpw2p_1 l2p_1 0     cparasitic c=0.1p
Xpw2n_1 l2n_1 0     cparasitic c=0.1p

* ------------------------------------------------------------------------------
* OTA2, phase 2 (transfer)
* ------------------------------------------------------------------------------
Xota2_2 s2p_2 s2n_2 d2p_2 d2n_2 vocm2 ib2_2 p1_2 p1b_2 p2_2 p2b_2 avc2 0 ota2

Vz2p_2  l2p_2 d2p_2 dc 0 ac 0
Vz2n_2  l2n_2 d2n_2 dc 0 ac 0
Iz2p_2  0     d2p_2 dc 0 ac 0
Iz2n_2  0     d2n_2 dc 0 ac 0

Xci2p_2 l2p_2 s2n_2 cap_cmim w=25.8u l=25.8u
Xci2n_2 l2n_2 s2p_2 cap_cmim w=25.8u l=25.8u
Xcs3p_2 s2p_2 vcmb  cap_cmim w=18.26u l=18.26u
Xcs3n_2 s2n_2 vcmb  cap_cmim w=18.26u l=18.26u
Xps2p_2 s2p_2 0     cparasitic c=0.1p
Xps2n_2 s2n_2 0     cparasitic c=0.1p
Xcq2p_2 l2p_2 0     cap_cmim w=3.65u l=3.65u
Xcq2n_2 l2n_2 0     cap_cmim w=3.65u l=3.65u
Xpw2p_2 l2p_2 0     cparasitic c=0.1p
Xpw2n_2 l2n_2 0     cparasitic c=0.1p

* ------------------------------------------------------------------------------
* DC paths for floating nodes
* ------------------------------------------------------------------------------
* Summing nodes and common-mode control nodes reach only capacitors and off
* switches. Gate leakage on them is 10 to 300 pA with a conductance near 1 nS,
* so a 1 Tohm path cannot set their level and the operating point is not
* unique. Each is tied instead through 1e12 H to a source set to its level in
* the clocked transient. The inductor pins the node at DC and is over
* 6000 Tohm at 1 kHz, where the sweep starts. A bench switch in series opens
* 1 ns into the transient, where the inductor is shrunk to keep the matrix
* scaled.
Lf1_1   s1p_1         fs1p_1x  1e12
Lf2_1   s1n_1         fs1n_1x  1e12
Lf3_1   s2p_1         fs2p_1x  1e12
Lf4_1   s2n_1         fs2n_1x  1e12
Lf1_2   s1p_2         fs1p_2x  1e12
Lf2_2   s1n_2         fs1n_2x  1e12
Lf3_2   s2p_2         fs2p_2x  1e12
Lf4_2   s2n_2         fs2n_2x  1e12
Lg1_1   xota1_1.cm1s  fg1_1x   1e12
Lg2_1   xota1_1.cm2s  fg2_1x   1e12
Lg3_1   xota2_1.cm1s  fg3_1x   1e12
Lg4_1   xota2_1.cm2s  fg4_1x   1e12
Lg1_2   xota1_2.cm1s  fg1_2x   1e12
Lg2_2   xota1_2.cm2s  fg2_2x   1e12
Lg3_2   xota2_2.cm1s  fg3_2x   1e12
Lg4_2   xota2_2.cm2s  fg4_2x   1e12
Sf1_1   fs1p_1x  fs1p_1  pin 0 benchsw
Sf2_1   fs1n_1x  fs1n_1  pin 0 benchsw
Sf3_1   fs2p_1x  fs2p_1  pin 0 benchsw
Sf4_1   fs2n_1x  fs2n_1  pin 0 benchsw
Sf1_2   fs1p_2x  fs1p_2  pin 0 benchsw
Sf2_2   fs1n_2x  fs1n_2  pin 0 benchsw
Sf3_2   fs2p_2x  fs2p_2  pin 0 benchsw
Sf4_2   fs2n_2x  fs2n_2  pin 0 benchsw
Sg1_1   fg1_1x   fg1_1   pin 0 benchsw
Sg2_1   fg2_1x   fg2_1   pin 0 benchsw
Sg3_1   fg3_1x   fg3_1   pin 0 benchsw
Sg4_1   fg4_1x   fg4_1   pin 0 benchsw
Sg1_2   fg1_2x   fg1_2   pin 0 benchsw
Sg2_2   fg2_2x   fg2_2   pin 0 benchsw
Sg3_2   fg3_2x   fg3_2   pin 0 benchsw
Sg4_2   fg4_2x   fg4_2   pin 0 benchsw
Vpin    pin 0 pwl(0 1 1n 1 2n 0)
.model benchsw sw vt=0.5 vh=0 ron=1 roff=1e15

Vf1_1   fs1p_1 0 dc 0.3
Vf2_1   fs1n_1 0 dc 0.3
Vf3_1   fs2p_1 0 dc 0.3
Vf4_1   fs2n_1 0 dc 0.3
Vf1_2   fs1p_2 0 dc 0.3
Vf2_2   fs1n_2 0 dc 0.3
Vf3_2   fs2p_2 0 dc 0.3
Vf4_2   fs2n_2 0 dc 0.3
Vg1_1   fg1_1  0 dc 0.4
Vg2_1   fg2_1  0 dc 0.7
Vg3_1   fg3_1  0 dc 0.4
Vg4_1   fg4_1  0 dc 0.7
Vg1_2   fg1_2  0 dc 0.4
Vg2_2   fg2_2  0 dc 0.7
Vg3_2   fg3_2  0 dc 0.4
Vg4_2   fg4_2  0 dc 0.7

* ------------------------------------------------------------------------------
* Common-mode loop injection
* ------------------------------------------------------------------------------
* The loops are broken at the series resistor (cms to cmg) in each control
* line. A current of 1/R across it equals a 1 V source in series with it.
Icv1_1  xota1_1.cm1s xota1_1.cm1g dc 0 ac 0
Icv2_1  xota1_1.cm2s xota1_1.cm2g dc 0 ac 0
Icv3_1  xota2_1.cm1s xota2_1.cm1g dc 0 ac 0
Icv4_1  xota2_1.cm2s xota2_1.cm2g dc 0 ac 0
Icv1_2  xota1_2.cm1s xota1_2.cm1g dc 0 ac 0
Icv2_2  xota1_2.cm2s xota1_2.cm2g dc 0 ac 0
Icv3_2  xota2_2.cm1s xota2_2.cm1g dc 0 ac 0
Icv4_2  xota2_2.cm2s xota2_2.cm2g dc 0 ac 0
Ici1_1  0 xota1_1.cm1s dc 0 ac 0
Ici2_1  0 xota1_1.cm2s dc 0 ac 0
Ici3_1  0 xota2_1.cm1s dc 0 ac 0
Ici4_1  0 xota2_1.cm2s dc 0 ac 0
Ici1_2  0 xota1_2.cm1s dc 0 ac 0
Ici2_2  0 xota1_2.cm2s dc 0 ac 0
Ici3_2  0 xota2_2.cm1s dc 0 ac 0
Ici4_2  0 xota2_2.cm2s dc 0 ac 0

* copy of the control-line resistor, to read its value at this corner
Xrprobe rp 0 0 rppd w=0.5u l=3.8u b=0
Iprobe  0 rp dc 1u

.option method=gear reltol=1e-4

.control
set noaskquit
set ssrcs  = ( vf1_1 vf2_1 vf3_1 vf4_1 vf1_2 vf2_2 vf3_2 vf4_2 )
set snodes = ( s1p_1 s1n_1 s2p_1 s2n_1 s1p_2 s1n_2 s2p_2 s2n_2 )
set cnodes = ( xota1_1.cm1s xota1_1.cm2s xota2_1.cm1s xota2_1.cm2s xota1_2.cm1s xota1_2.cm2s xota2_2.cm1s xota2_2.cm2s )
set csrcs  = ( vg1_1 vg2_1 vg3_1 vg4_1 vg1_2 vg2_2 vg3_2 vg4_2 )
set crefs  = ( xota1_1.vb1 ib1_1 xota2_1.vb1 ib2_1 xota1_2.vb1 ib1_2 xota2_2.vb1 ib2_2 )
set ctgts  = ( xota1_1.vr1 vocm1 xota2_1.vr1 vocm1 xota1_2.vr1 vocm2 xota2_2.vr1 vocm2 )
* stage output each control node steers, common mode of the two nodes
set cpos   = ( xota1_1.o1a d1p_1 xota2_1.o1a d2p_1 xota1_2.o1a d1p_2 xota2_2.o1a d2p_2 )
set cneg   = ( xota1_1.o1b d1n_1 xota2_1.o1b d2n_1 xota1_2.o1b d1n_2 xota2_2.o1b d2n_2 )
set cmp    = ( $snodes $cnodes $cpos $cneg )

* Work vectors live in the constants plot, so that every analysis plot sees
* them and indexed assignments reach them.
setplot const
let ctarget = vector(8)
let cvolt = vector(8)
let clow = vector(8)
let chigh = vector(8)
let svolt = vector(8)

* ------------------------------------------------------------------------------
* Start point
* ------------------------------------------------------------------------------
* The common-mode loops are open at DC, so a stage output moves by its gain
* times any error on its control node. Each control level is found by
* bisection, first-stage nodes first, so that its stage output sits where the
* replica bias puts it.
op
set ix = 0
foreach src $csrcs
  let tmp = $ix + 1
  set rf = $crefs[$&tmp]
  set tg = $ctgts[$&tmp]
  let cvolt[$ix] = v({$rf})
  let ctarget[$ix] = v({$tg})
  set ix = "$&tmp"
end
set half = ( 0 2 4 6 )
repeat 2
  foreach ix $half
    let clow[$ix] = cvolt[$ix] - 0.15
    let chigh[$ix] = cvolt[$ix] + 0.15
  end
  repeat 13
    foreach ix $half
      let cvolt[$ix] = (clow[$ix] + chigh[$ix])/2
      let tmp = $ix + 1
      set src = $csrcs[$&tmp]
      let tmp = cvolt[$ix]
      alter $src dc = $&tmp
    end
    op
    foreach ix $half
      let tmp = $ix + 1
      set cp = $cpos[$&tmp]
      set cn = $cneg[$&tmp]
      let tmp = (v({$cp}) + v({$cn}))/2
      if tmp > ctarget[$ix]
        let clow[$ix] = cvolt[$ix]
      else
        let chigh[$ix] = cvolt[$ix]
      end
    end
  end
  set half = ( 1 3 5 7 )
end

* ------------------------------------------------------------------------------
* Settled clocked transient
* ------------------------------------------------------------------------------
let tstop = 12*195.3125e-9 + 195.3125e-9/2 - 3.5e-9
save v(s1p_1) v(s1n_1) v(s2p_1) v(s2n_1) v(s1p_2) v(s1n_2) v(s2p_2) v(s2n_2)
+ v(d1p_1) v(d1n_1) v(d2p_1) v(d2n_1) v(d1p_2) v(d1n_2) v(d2p_2) v(d2n_2)
+ v(xota1_1.o1a) v(xota1_2.o1a) v(xota2_1.o1a) v(xota2_2.o1a)
+ v(xota1_1.o1b) v(xota1_2.o1b) v(xota2_1.o1b) v(xota2_2.o1b)
+ v(xota1_1.cm1s) v(xota1_1.cm2s) v(xota2_1.cm1s) v(xota2_1.cm2s)
+ v(xota1_2.cm1s) v(xota1_2.cm2s) v(xota2_2.cm1s) v(xota2_2.cm2s)
foreach ind lf1_1 lf2_1 lf3_1 lf4_1 lf1_2 lf2_2 lf3_2 lf4_2 lg1_1 lg2_1 lg3_1 lg4_1 lg1_2 lg2_2 lg3_2 lg4_2
  alter $ind = 1e-9
end
tran 1n $&tstop
set tranplot = $curplot
let last = length(time) - 1
set ix = 0
foreach nd $cpos
  let tmp = $ix + 1
  set cn = $cneg[$&tmp]
  let ctarget[$ix] = (v({$nd})[last] + v({$cn})[last])/2
  set ix = "$&tmp"
end
set ix = 0
foreach nd $cnodes
  let cvolt[$ix] = v({$nd})[last]
  let tmp = $ix + 1
  set ix = "$&tmp"
end
set ix = 0
foreach src $ssrcs
  let tmp = $ix + 1
  set nd = $snodes[$&tmp]
  let svolt[$ix] = v({$nd})[last]
  let tmp = svolt[$ix]
  alter $src dc = $&tmp
  let tmp = $ix + 1
  set ix = "$&tmp"
end
save all
foreach ind lf1_1 lf2_1 lf3_1 lf4_1 lf1_2 lf2_2 lf3_2 lf4_2 lg1_1 lg2_1 lg3_1 lg4_1 lg1_2 lg2_2 lg3_2 lg4_2
  alter $ind = 1e12
end

* ------------------------------------------------------------------------------
* Operating point at the transient levels
* ------------------------------------------------------------------------------
* Summing nodes take their transient levels. Control levels are found again
* by bisection within 10 mV of their transient levels, until both stage
* outputs sit at their transient common mode.
set half = ( 0 2 4 6 )
repeat 2
  foreach ix $half
    let clow[$ix] = cvolt[$ix] - 0.01
    let chigh[$ix] = cvolt[$ix] + 0.01
  end
  repeat 14
    foreach ix $half
      let cvolt[$ix] = (clow[$ix] + chigh[$ix])/2
      let tmp = $ix + 1
      set src = $csrcs[$&tmp]
      let tmp = cvolt[$ix]
      alter $src dc = $&tmp
    end
    op
    foreach ix $half
      let tmp = $ix + 1
      set cp = $cpos[$&tmp]
      set cn = $cneg[$&tmp]
      let tmp = (v({$cp}) + v({$cn}))/2
      if tmp > ctarget[$ix]
        let clow[$ix] = cvolt[$ix]
      else
        let chigh[$ix] = cvolt[$ix]
      end
    end
  end
  set half = ( 1 3 5 7 )
end
op

let worst = 0
foreach nd $cmp
  let dv = abs(v({$nd}) - {$tranplot}.v({$nd})[{$tranplot}.last])
  if dv > worst
    let worst = dv
  end
end
let op_tran_delta_mv = worst*1e3
echo "op_tran_delta_mv = $&op_tran_delta_mv"

let ota1_current_ua = -i(vda1_2)*1e6
let ota2_current_ua = -i(vdo2_2)*1e6
let bias_current_ua = -i(vdb2)*1e6
let ota1_power_uw = ota1_current_ua*v(ava2)
let ota2_power_uw = ota2_current_ua*v(avc2)
let bias_power_uw = bias_current_ua*v(avb2)
let ota1_out_cm_mv = ((v(d1p_2)+v(d1n_2))/2 - v(vocm2))*1e3
let ota2_out_cm_mv = ((v(d2p_2)+v(d2n_2))/2 - v(vocm2))*1e3
echo "ota1_current_ua = $&ota1_current_ua"
echo "ota2_current_ua = $&ota2_current_ua"
echo "bias_current_ua = $&bias_current_ua"
echo "ota1_power_uw = $&ota1_power_uw"
echo "ota2_power_uw = $&ota2_power_uw"
echo "bias_power_uw = $&bias_power_uw"
echo "ota1_out_cm_error_mv = $&ota1_out_cm_mv"
echo "ota2_out_cm_error_mv = $&ota2_out_cm_mv"

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------
* Differential loops are broken at the OTA output pins, common-mode loops at
* the control-line resistor. Each loop takes a voltage and a current injection
* and is combined by Middlebrook's rule T = (Tv*Ti - 1)/(Tv + Ti + 2), so the
* result is exact for any impedance on either side of the break. The sweep
* starts at 1 kHz because below that gate leakage, which the clocked refresh
* overrides, shapes the static networks. The OTA gain read there is within
* 0.1 dB of its DC value.
let tmp = v(rp)/1e-6
set rcm = "$&tmp"
set tags = ( ota1_ph1 ota1_ph2 ota2_ph1 ota2_ph2 ota1_ph1_cmfb ota1_ph2_cmfb ota2_ph1_cmfb ota2_ph2_cmfb ota1_ph1_cmfb_stage1 ota1_ph2_cmfb_stage1 ota2_ph1_cmfb_stage1 ota2_ph2_cmfb_stage1 )
set vinj  = ( vz1p_1 vz1p_2 vz2p_1 vz2p_2 icv2_1 icv2_2 icv4_1 icv4_2 icv1_1 icv1_2 icv3_1 icv3_2 )
set vinjn = ( vz1n_1 vz1n_2 vz2n_1 vz2n_2 none none none none none none none none )
set iinj  = ( iz1p_1 iz1p_2 iz2p_1 iz2p_2 ici2_1 ici2_2 ici4_1 ici4_2 ici1_1 ici1_2 ici3_1 ici3_2 )
set iinjn = ( iz1n_1 iz1n_2 iz2n_1 iz2n_2 none none none none none none none none )
* driver side, load side and OTA input of each break
set nda   = ( d1p_1 d1p_2 d2p_1 d2p_2 xota1_1.cm2s xota1_2.cm2s xota2_1.cm2s xota2_2.cm2s xota1_1.cm1s xota1_2.cm1s xota2_1.cm1s xota2_2.cm1s )
set nna   = ( d1n_1 d1n_2 d2n_1 d2n_2 xota1_1.cm2g xota1_2.cm2g xota2_1.cm2g xota2_2.cm2g xota1_1.cm1g xota1_2.cm1g xota2_1.cm1g xota2_2.cm1g )
set ndb   = ( l1p_1 l1p_2 l2p_1 l2p_2 )
set nnb   = ( l1n_1 l1n_2 l2n_1 l2n_2 )
set ndi   = ( s1p_1 s1p_2 s2p_1 s2p_2 )
set nni   = ( s1n_1 s1n_2 s2n_1 s2n_2 )

setplot const
let pmall = vector(12)
let ota_pm_deg = 1000
let cmfb_pm_deg = 1000
let ota1_dc_gain_db = 1000
let ota2_dc_gain_db = 1000
set k = 1
foreach tag $tags
  set vp = $vinj[$k]
  set vn = $vinjn[$k]
  set ip = $iinj[$k]
  set in = $iinjn[$k]
  set na = $nda[$k]
  set nb = $nna[$k]

  if $k <= 4
    alter @{$vp}[acmag] = 0.5
    alter @{$vn}[acmag] = 0.5
    alter @{$vn}[acphase] = 180
  else
    let tmp = 1/$rcm
    alter @{$vp}[acmag] = $&tmp
  end
  ac dec 20 1k 10g
  set pv = $curplot
  alter @{$vp}[acmag] = 0
  if $k <= 4
    alter @{$vn}[acmag] = 0
    alter @{$ip}[acmag] = 0.5
    alter @{$in}[acmag] = 0.5
    alter @{$in}[acphase] = 180
  else
    alter @{$ip}[acmag] = 1
  end
  ac dec 20 1k 10g
  alter @{$ip}[acmag] = 0
  if $k <= 4
    alter @{$in}[acmag] = 0
    set lb = $ndb[$k]
    set ln = $nnb[$k]
    set si = $ndi[$k]
    set sn = $nni[$k]
    let tv = -({$pv}.v({$na}) - {$pv}.v({$nb}))/({$pv}.v({$lb}) - {$pv}.v({$ln}))
    let iy = -(i({$vp}) - i({$vn}))
    let gain = ({$pv}.v({$na}) - {$pv}.v({$nb}))/({$pv}.v({$si}) - {$pv}.v({$sn}))
    let gaindb = 20*log10(mag(gain[0]))
  else
    let tv = -{$pv}.v({$na})/({$pv}.v({$na}) + 1)
    let iy = (v({$na}) - v({$nb}))/$rcm
  end
  let ti = (1 - iy)/iy
  let tl = (tv*ti - 1)/(tv + ti + 2)

  * The sign is judged where the loop gain peaks. A loop of the wrong sign
  * has its phase taken from -180 deg there and its margin capped at zero, so
  * it can never read as good. A loop that never falls through unity (one
  * latched by positive feedback in the transient) also reads zero. The margin
  * is the worst over all crossings and the crossover is the last falling one.
  let tm = mag(tl)
  let tp = cph(tl)*180/pi
  let freq = real(frequency)
  let npts = length(tm)
  let tmax = vecmax(tm)
  set j = 0
  set jpk = 0
  while $j < $&npts
    let m0 = tm[$j]
    if m0 = tmax
      set jpk = $j
    end
    let tmp = $j + 1
    set j = "$&tmp"
  end
  let ppk = tp[$jpk]
  let shift = 360*floor((180 - ppk)/360)
  let tp = tp + shift
  let ppk = ppk + shift
  let wrong = 0
  if ppk > 90
    let tp = tp - 360
    let wrong = 1
  end
  if ppk < -90
    let wrong = 1
  end
  let pm = 180
  let fu = 0
  set j = 1
  while $j < $&npts
    let tmp = $j - 1
    set jm = "$&tmp"
    let m0 = tm[$jm]
    let m1 = tm[$j]
    if (m0 - 1)*(m1 - 1) <= 0
      let fr = log(m0)/(log(m0) - log(m1))
      let ph = tp[$jm] + fr*(tp[$j] - tp[$jm])
      if 180 + ph < pm
        let pm = 180 + ph
      end
      if m0 > m1
        let fu = freq[$jm]*exp(fr*log(freq[$j]/freq[$jm]))
      end
    end
    let tmp = $j + 1
    set j = "$&tmp"
  end
  if wrong = 1
    if pm > 0
      let pm = 0
    end
  end
  if fu = 0
    let pm = 0
  end
  let ugf = fu/1e6
  let dcdb = 20*log10(tmax)
  echo "{$tag}_pm_deg = $&pm"
  echo "{$tag}_ugf_mhz = $&ugf"
  echo "{$tag}_loop_peak_db = $&dcdb"
  if $k <= 4
    if pm < ota_pm_deg
      let ota_pm_deg = pm
    end
    if $k = 1
      let ota1_dc_gain_db = gaindb
    end
    if $k = 2
      if gaindb < ota1_dc_gain_db
        let ota1_dc_gain_db = gaindb
      end
    end
    if $k = 3
      let ota2_dc_gain_db = gaindb
    end
    if $k = 4
      if gaindb < ota2_dc_gain_db
        let ota2_dc_gain_db = gaindb
      end
    end
  else
    if pm < cmfb_pm_deg
      let cmfb_pm_deg = pm
    end
  end
  destroy $pv
  destroy $curplot
  let tmp = $k + 1
  set k = "$&tmp"
end
echo "ota1_dc_gain_db = $&ota1_dc_gain_db"
echo "ota2_dc_gain_db = $&ota2_dc_gain_db"
echo "ota_pm_deg = $&ota_pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
.endc
.end
