bhiloop stability of the OTA and common-mode loops in the running modulator
* ==============================================================================
* stability.sp  OTA and common-mode loop margins in both clock phases
* ==============================================================================

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/bhiloop.spice

.param tclk = 195.3125n
.param tdel = 4n

* ------------------------------------------------------------------------------
* Bench sources, zero input and mid trim code
* ------------------------------------------------------------------------------
Vavdd   avdd    0  {vdd}
Vdvdd   dvdd    0  {vdd}
Vrefp   vrefp_s 0  0.55
Rrefp   vrefp_s vrefp 20
Vrefn   vrefn_s 0  0.05
Rrefn   vrefn_s vrefn 20
Vinp    vinp_s  0  0.3
Rinp    vinp_s  vinp  200
Vinn    vinn_s  0  0.3
Rinn    vinn_s  vinn  200
Ibias   avdd    ibias 10u
Vcal    cal     0  0
Vtrim5  trim5   0  {vdd}
Vtrim4  trim4   0  0
Vtrim3  trim3   0  0
Vtrim2  trim2   0  0
Vtrim1  trim1   0  0
Vtrim0  trim0   0  0

* clk high is phase 1. The DC value is the phase that an operating point holds.
* The first edge waits 4 ns, so the DC ties open (1 to 2 ns) in a still
* circuit. Opened during the first phase-1 edge they ended the run at ss_cold.
Vclk    clk_s   0  dc 0 pulse(0 {vdd} {tdel} 1n 1n {tclk/2 - 1n} {tclk})
Rclk    clk_s   clk 100

* The breakpoints over each clock edge that every clocked deck takes, moved
* onto this deck's first edge.
.param tedge = {tdel}
.include $ROOT/benches/edge_steps.inc

Xmod avdd dvdd 0 vinp vinn vrefp vrefn ibias clk cal
+ trim5 trim4 trim3 trim2 trim1 trim0 bs bhiloop
Cbs     bs      0  100f

* ------------------------------------------------------------------------------
* DC paths for floating nodes
* ------------------------------------------------------------------------------
* In a held phase the summing nodes, the joined Cs2 plates (phase 2 only) and
* the common-mode sense nodes reach only capacitors and off switches. Gate
* leakage sets no usable level there, so each is tied through 1e12 H to a
* source. The inductor pins the node at DC and is over 6000 Tohm at 1 kHz,
* where the sweep starts. A bench switch in series opens 2 ns into the
* transient, where the inductor is shrunk to keep the matrix scaled.
Lf1     xmod.xint1.s1p              fs1x  1e12
Lf2     xmod.xint1.s1n              fs2x  1e12
Lf3     xmod.xint2.s2p              fs3x  1e12
Lf4     xmod.xint2.s2n              fs4x  1e12
Lfm     xmod.xint2.m2p              fsmx  1e12
Lg1     xmod.xint1.xcore.xota_cm1s  fg1x  1e12
Lg2     xmod.xint1.xcore.xota_cm2s  fg2x  1e12
Lg3     xmod.xint2.xota.cm1s        fg3x  1e12
Lg4     xmod.xint2.xota.cm2s        fg4x  1e12
Sf1     fs1x  fs1  pin  0 benchsw
Sf2     fs2x  fs2  pin  0 benchsw
Sf3     fs3x  fs3  pin  0 benchsw
Sf4     fs4x  fs4  pin  0 benchsw
Sfm     fsmx  fsm  pinm 0 benchsw
Sg1     fg1x  fg1  pin  0 benchsw
Sg2     fg2x  fg2  pin  0 benchsw
Sg3     fg3x  fg3  pin  0 benchsw
Sg4     fg4x  fg4  pin  0 benchsw
* The switch controls are behavioural, because source stepping scales every
* independent source and would open the ties half way through its ramp. The
* phase-selected ties (m2p, StrongARM outputs) close at 5% of the ramp.
Bpin    pin   0  v = max(0, min(1, (2e-9 - time)/1e-9))
Bpinm   pinm  0  v = v(selm)*max(0, min(1, (2e-9 - time)/1e-9))
Bpinc   pinc  0  v = v(selc)*max(0, min(1, (2e-9 - time)/1e-9))
Vselm   selm  0  dc 1
Vselc   selc  0  dc 0
.model benchsw sw vt=0.05 vh=0 ron=1 roff=1e15

Vf1     fs1   0  dc 0.3
Vf2     fs2   0  dc 0.3
Vf3     fs3   0  dc 0.3
Vf4     fs4   0  dc 0.3
Vfm     fsm   0  dc 0.3

* The comparator latch is tied high (v) and low (vb), and in phase 1 its
* StrongARM outputs to the matching state. With balanced inputs both are
* metastable at an operating point, which leaves the DAC switches half on or
* loses the operating point (ss_cold, -40 C, 1.08 V). A guess by .nodeset is
* not enough, because gmin stepping forgets it, and a guess on the StrongARM
* outputs fights their phase-2 precharge.
Lcv     xmod.v                      fcvx  1e12
Lcvb    xmod.vb                     fcvbx 1e12
Lca     xmod.xcomp.outa             fcax  1e12
Lcb     xmod.xcomp.outb             fcbx  1e12
Scv     fcvx  dvdd pin  0 benchsw
Scvb    fcvbx 0    pin  0 benchsw
Sca     fcax  0    pinc 0 benchsw
Scb     fcbx  dvdd pinc 0 benchsw

* Each sense node is tied to its control reference plus its stage's
* common-mode error, which is what the refresh capacitors hold in steady
* state, so every common-mode loop is closed at DC as it is in the clocked
* circuit. A sense node tied to a fixed level leaves its loop open at DC, and a
* stage off its target by a few mV then sits at a rail, where operating points
* are lost. A gain above one in these ties also lost them. The offset sources
* move each reference and target onto the clocked run's levels. Each tie is
* held within the supply, as the switch junctions on a sense node hold it in
* the circuit: a tie past a rail forward-biases them from an ideal source,
* and a circuit whose loop has turned positive then has no operating point
* (Design failures, section 19). Within the rails the limit does nothing.
Bg1     fg1   0  v = max(0, min(v(avdd), v(xmod.xint1.xcore.xota_vb1) + v(oc1)
+ + (v(xmod.xint1.xcore.xota_o1a) + v(xmod.xint1.xcore.xota_o1b))/2
+ - v(xmod.xint1.xcore.xota_vr1) - v(ot1)))
Bg2     fg2   0  v = max(0, min(v(avdd), v(xmod.xint1.xcore.xota_vp1) + v(oc2)
+ + (v(xmod.x1p) + v(xmod.x1n))/2 - v(xmod.vocm) - v(ot2)))
Bg3     fg3   0  v = max(0, min(v(avdd), v(xmod.xint2.xota.vb1) + v(oc3)
+ + (v(xmod.xint2.xota.o1a) + v(xmod.xint2.xota.o1b))/2
+ - v(xmod.xint2.xota.vr1) - v(ot3)))
Bg4     fg4   0  v = max(0, min(v(avdd), v(xmod.xint2.xota.vp2) + v(oc4)
+ + (v(xmod.x2p) + v(xmod.x2n))/2 - v(xmod.vocm) - v(ot4)))
Voc1    oc1   0  dc 0
Voc2    oc2   0  dc 0
Voc3    oc3   0  dc 0
Voc4    oc4   0  dc 0
Vot1    ot1   0  dc 0
Vot2    ot2   0  dc 0
Vot3    ot3   0  dc 0
Vot4    ot4   0  dc 0

* ------------------------------------------------------------------------------
* Loop injection
* ------------------------------------------------------------------------------
* Differential loops break at the gate resistors of each OTA's input pair,
* common-mode loops at the series resistor of each control line. A current
* I across a resistor R equals a source I*R in series with it, and R is read
* from the same injection at 1 kHz, where the gate side draws no current. The
* injections are 1 nA. With 1 A, operating points that followed an AC sweep
* were lost at -40 C.
Ib1p    xmod.xint1.s1n              xmod.xint1.xcore.xota_inp   dc 0 ac 0
Ib1n    xmod.xint1.s1p              xmod.xint1.xcore.xota_inn   dc 0 ac 0
Ib2p    xmod.xint2.s2n              xmod.xint2.xota.inp         dc 0 ac 0
Ib2n    xmod.xint2.s2p              xmod.xint2.xota.inn         dc 0 ac 0
Ii1p    0  xmod.xint1.s1n  dc 0 ac 0
Ii1n    0  xmod.xint1.s1p  dc 0 ac 0
Ii2p    0  xmod.xint2.s2n  dc 0 ac 0
Ii2n    0  xmod.xint2.s2p  dc 0 ac 0

Icv1    xmod.xint1.xcore.xota_cm1s  xmod.xint1.xcore.xota_cm1g  dc 0 ac 0
Icv2    xmod.xint1.xcore.xota_cm2s  xmod.xint1.xcore.xota_cm2g  dc 0 ac 0
Icv3    xmod.xint2.xota.cm1s        xmod.xint2.xota.cm1g        dc 0 ac 0
Icv4    xmod.xint2.xota.cm2s        xmod.xint2.xota.cm2g        dc 0 ac 0
Ici1    0  xmod.xint1.xcore.xota_cm1s  dc 0 ac 0
Ici2    0  xmod.xint1.xcore.xota_cm2s  dc 0 ac 0
Ici3    0  xmod.xint2.xota.cm1s        dc 0 ac 0
Ici4    0  xmod.xint2.xota.cm2s        dc 0 ac 0

* Default tolerances: reltol 1e-4 gave every margin within 0.06 deg and the
* settling figure within 0.1 mV at ff_hot, for twice the CPU.
.option method=gear rshunt=1e10 noopiter

.control
set noaskquit
set num_threads = 1

* ------------------------------------------------------------------------------
* Node and source lists
* ------------------------------------------------------------------------------
* OTA1 sits in the drawn core, which every bench simulates from its flat
* extraction, where the net xota.cm1s is named xota_cm1s. OTA2 is hierarchical.
set o1 = xmod.xint1.xcore.xota
set o2 = xmod.xint2.xota
set spos   = ( xmod.xint1.s1p xmod.xint2.s2p )
set sneg   = ( xmod.xint1.s1n xmod.xint2.s2n )
set cnodes = ( {$o1}_cm1s {$o1}_cm2s {$o2}.cm1s {$o2}.cm2s )
set ofsc   = ( voc1 voc2 voc3 voc4 )
set ofst   = ( vot1 vot2 vot3 vot4 )
* control reference and stage target of each loop, as in Bg1 to Bg4
set crefs  = ( {$o1}_vb1 {$o1}_vp1 {$o2}.vb1 {$o2}.vp2 )
set ctgts  = ( {$o1}_vr1 xmod.vocm {$o2}.vr1 xmod.vocm )
* stage output each control node steers, taken as the pair's common mode
set cpos   = ( {$o1}_o1a xmod.x1p {$o2}.o1a xmod.x2p )
set cneg   = ( {$o1}_o1b xmod.x1n {$o2}.o1b xmod.x2n )

* Work vectors live in the constants plot, so that every analysis plot sees
* them and indexed assignments reach them.
setplot const
let ctarget = vector(4)
let stran = vector(2)
let ctran = vector(4)
let out1err = vector(2)
let out2err = vector(2)
let lv = vector(26)
let drift = vector(8)
let ttake = vector(2)
let worst = 0
let ota_pm_deg = 1000
let cmfb_pm_deg = 1000
let ota1_dc_gain_db = 1000
let ota2_dc_gain_db = 1000
let ota1_ugf_mhz = 1e6
let ota2_ugf_mhz = 1e6
let ttake[0] = 20*195.3125e-9 + 195.3125e-9/2 + 2e-9
let ttake[1] = 21*195.3125e-9 + 2e-9
let tprev = ttake[1] - 4*195.3125e-9

* ------------------------------------------------------------------------------
* Clocked run
* ------------------------------------------------------------------------------
* Levels are taken 2 ns before the end of each phase of the last clock, and
* their change since the same instant four clocks earlier is printed as
* level_drift_mv. At zero input the bitstream repeats every four clocks
* (x1 differential +125, 0, -125, 0 mV) and the common modes follow that
* pattern by 1 to 2 mV, so a one-clock change reads the pattern, not the
* settling (Design failures, section 17).
let tstop = ttake[1] + 1e-9
save v(xmod.xint1.s1p) v(xmod.xint1.s1n) v(xmod.xint2.s2p) v(xmod.xint2.s2n)
+ v(xmod.xint2.m2p) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(xmod.vocm)
+ v({$o1}_o1a) v({$o1}_o1b) v({$o2}.o1a) v({$o2}.o1b)
+ v({$o1}_cm1s) v({$o1}_cm2s) v({$o2}.cm1s) v({$o2}.cm2s)
+ v({$o1}_vb1) v({$o1}_vr1) v({$o1}_vp1) v({$o2}.vb1) v({$o2}.vr1) v({$o2}.vp2) v(avdd)
foreach ind lf1 lf2 lf3 lf4 lfm lg1 lg2 lg3 lg4 lcv lcvb lca lcb
  alter $ind = 1e-9
end
tran 1n $&tstop 0 2n
set tranplot = $curplot
setplot const
let vddv = {$tranplot}.v(avdd)[0]
foreach ind lf1 lf2 lf3 lf4 lfm lg1 lg2 lg3 lg4 lcv lcvb lca lcb
  alter $ind = 1e12
end
save all

* ------------------------------------------------------------------------------
* Held phases
* ------------------------------------------------------------------------------
* Summing nodes are tied at their clocked common mode, so the OTAs sit at zero
* differential input, and the common-mode ties are offset onto the clocked
* control levels and stage common modes.
set tags1 = ( ota1_ph1 ota2_ph1 ota1_ph1_cmfb ota2_ph1_cmfb ota1_ph1_cmfb_stage1 ota2_ph1_cmfb_stage1 )
set tags2 = ( ota1_ph2 ota2_ph2 ota1_ph2_cmfb ota2_ph2_cmfb ota1_ph2_cmfb_stage1 ota2_ph2_cmfb_stage1 )
set vinj  = ( ib1p ib2p icv2 icv4 icv1 icv3 )
set vinjn = ( ib1n ib2n none none none none )
set iinj  = ( ii1p ii2p ici2 ici4 ici1 ici3 )
set iinjn = ( ii1n ii2n none none none none )
* driver side and gate side of each break, OTA outputs of the differential loops
set nda   = ( xmod.xint1.s1n xmod.xint2.s2n {$o1}_cm2s {$o2}.cm2s {$o1}_cm1s {$o2}.cm1s )
set nna   = ( {$o1}_inp {$o2}.inp {$o1}_cm2g {$o2}.cm2g {$o1}_cm1g {$o2}.cm1g )
set ndb   = ( xmod.xint1.s1p xmod.xint2.s2p )
set nnb   = ( {$o1}_inn {$o2}.inn )
set nop   = ( xmod.x1p xmod.x2p )
set non   = ( xmod.x1n xmod.x2n )

* clocked levels in the order spos sneg cnodes cpos cneg, m2p, VOCM, crefs, ctgts
set probe = ( $spos $sneg $cnodes $cpos $cneg xmod.xint2.m2p xmod.vocm $crefs $ctgts )

* settling check, the phase-2 levels four clocks earlier, one period of the
* zero-input bit pattern
setplot const
let lvp = vector(26)
setplot $tranplot
let i0 = floor(mean(time le tprev)*length(time)) - 1
let fr = (tprev - time[i0])/(time[i0 + 1] - time[i0])
set ix = 0
foreach nd $probe
  let lvp[$ix] = v($nd)[i0] + fr*(v($nd)[i0 + 1] - v($nd)[i0])
  let tmp = $ix + 1
  set ix = "$&tmp"
end

* Phase 2 goes first, so that its operating point follows the end of the
* clocked run, which is a phase-2 state.
foreach phase 2 1
  setplot const
  if $phase = 1
    let tk = ttake[0]
  else
    let tk = ttake[1]
  end
  setplot $tranplot
  let i0 = floor(mean(time le tk)*length(time)) - 1
  let fr = (tk - time[i0])/(time[i0 + 1] - time[i0])
  set ix = 0
  foreach nd $probe
    let lv[$ix] = v($nd)[i0] + fr*(v($nd)[i0 + 1] - v($nd)[i0])
    let tmp = $ix + 1
    set ix = "$&tmp"
  end
  setplot const

  if $phase = 1
    let tmp = vddv
    alter vclk dc = $&tmp
    alter vselm dc = 0
    alter vselc dc = 1
  else
    alter vclk dc = 0
    alter vselm dc = 1
    alter vselc dc = 0
  end

  let stran[0] = (lv[0] + lv[2])/2
  let stran[1] = (lv[1] + lv[3])/2
  let tmp = stran[0]
  alter vf1 dc = $&tmp
  alter vf2 dc = $&tmp
  let tmp = stran[1]
  alter vf3 dc = $&tmp
  alter vf4 dc = $&tmp
  let tmp = lv[16]
  alter vfm dc = $&tmp
  foreach ix 0 1 2 3
    let tmp = $ix + 4
    let ctran[$ix] = lv[$&tmp]
    let tmp = $ix + 8
    let tmp2 = $ix + 12
    let ctarget[$ix] = (lv[$&tmp] + lv[$&tmp2])/2
    let tmp = $ix + 18
    let tmp2 = ctran[$ix] - lv[$&tmp]
    let tmp = $ix + 22
    let tmp3 = ctarget[$ix] - lv[$&tmp]
    let tmp = $ix + 1
    set src = $ofsc[$&tmp]
    alter $src dc = $&tmp2
    set src = $ofst[$&tmp]
    alter $src dc = $&tmp3
  end
  if $phase = 2
    let drift[0] = (lv[0] + lv[2] - lvp[0] - lvp[2])/2
    let drift[1] = (lv[1] + lv[3] - lvp[1] - lvp[3])/2
    foreach ix 0 1 2 3
      let tmp = $ix + 2
      let tmp2 = $ix + 8
      let tmp3 = $ix + 12
      let drift[$&tmp] = (lv[$&tmp2] + lv[$&tmp3] - lvp[$&tmp2] - lvp[$&tmp3])/2
    end
    let drift[6] = lv[16] - lvp[16]
    let drift[7] = lv[17] - lvp[17]
    let level_drift_mv = vecmax(abs(drift))*1e3
    echo "level_drift_mv = $&level_drift_mv"
  end
  let ota1_out_cm = (ctarget[1] - lv[17])*1e3
  let ota2_out_cm = (ctarget[3] - lv[17])*1e3
  let s1cm = stran[0]
  let s2cm = stran[1]
  if $phase = 1
    let out1err[0] = abs(ota1_out_cm)
    let out2err[0] = abs(ota2_out_cm)
  else
    let out1err[1] = abs(ota1_out_cm)
    let out2err[1] = abs(ota2_out_cm)
  end
  echo "ota1_out_cm_offset_ph{$phase}_mv = $&ota1_out_cm"
  echo "ota2_out_cm_offset_ph{$phase}_mv = $&ota2_out_cm"
  echo "s1_cm_ph{$phase}_v = $&s1cm"
  echo "s2_cm_ph{$phase}_v = $&s2cm"

  op

  * worst gap between the held operating point and the clocked levels
  set ix = 0
  foreach nd $cnodes
    let tmp = $ix + 1
    set cp = $cpos[$&tmp]
    set cn = $cneg[$&tmp]
    let dv = abs(v({$nd}) - ctran[$ix])
    if dv > worst
      let worst = dv
    end
    let dv = abs((v({$cp}) + v({$cn}))/2 - ctarget[$ix])
    if dv > worst
      let worst = dv
    end
    set ix = "$&tmp"
  end
  let avdd_current = -i(vavdd)*1e6
  echo "avdd_current_ph{$phase}_ua = $&avdd_current"

  * ----------------------------------------------------------------------------
  * Loop gains
  * ----------------------------------------------------------------------------
  * Each loop takes a voltage and a current injection and is combined by
  * Middlebrook's rule T = (Tv*Ti - 1)/(Tv + Ti + 2), so the result is exact
  * for any impedance on either side of the break. The sweep starts at 1 kHz
  * because below that gate leakage, which the clocked refresh overrides,
  * shapes the static networks. The OTA gain read there is within 0.1 dB of
  * its DC value.
  if $phase = 1
    set tags = ( $tags1 )
  else
    set tags = ( $tags2 )
  end
  set k = 1
  foreach tag $tags
    set vp = $vinj[$k]
    set vn = $vinjn[$k]
    set ip = $iinj[$k]
    set in = $iinjn[$k]
    set na = $nda[$k]
    set nb = $nna[$k]

    if $k <= 2
      alter @{$vp}[acmag] = 0.5n
      alter @{$vn}[acmag] = 0.5n
      alter @{$vn}[acphase] = 180
    else
      alter @{$vp}[acmag] = 1n
    end
    ac dec 20 1k 10g
    set pv = $curplot
    alter @{$vp}[acmag] = 0
    if $k <= 2
      alter @{$vn}[acmag] = 0
      alter @{$vn}[acphase] = 0
      alter @{$ip}[acmag] = 0.5n
      alter @{$in}[acmag] = 0.5n
      alter @{$in}[acphase] = 180
    else
      alter @{$ip}[acmag] = 1n
    end
    ac dec 20 1k 10g
    alter @{$ip}[acmag] = 0
    if $k <= 2
      alter @{$in}[acmag] = 0
      alter @{$in}[acphase] = 0
      set la = $ndb[$k]
      set lb = $nnb[$k]
      set xp = $nop[$k]
      set xn = $non[$k]
      let vad = {$pv}.v({$na}) - {$pv}.v({$la})
      let vbd = {$pv}.v({$nb}) - {$pv}.v({$lb})
      let rbrk = real(vbd[0] - vad[0])/1e-9
      let tv = -vad/(vad + rbrk*1e-9)
      let iy = (v({$na}) - v({$la}) - v({$nb}) + v({$lb}))/rbrk
      let gain = ({$pv}.v({$xp}) - {$pv}.v({$xn}))/vbd
      let gaindb = 20*log10(mag(gain[0]))
    else
      let vad = {$pv}.v({$na})
      let vbd = {$pv}.v({$nb})
      let rbrk = real(vbd[0] - vad[0])/1e-9
      let tv = -vad/(vad + rbrk*1e-9)
      let iy = (v({$na}) - v({$nb}))/rbrk
    end
    let ti = (1e-9 - iy)/iy
    let tl = (tv*ti - 1)/(tv + ti + 2)

    * The sign is judged at the crossover, the last falling one, where a loop
    * of the wrong sign leads by 0 to 180 deg once its phase is wrapped. Its
    * margin is then capped at zero, so it can never read as good. A loop that
    * never falls through unity (one latched by positive feedback in the
    * transient) also reads zero. The margin is the worst over all crossings.
    * Judged at the gain peak instead, OTA1's first-stage loop at ss_cold read
    * as wrong, because two poles below 1 kHz put its peak near -170 deg.
    let tm = mag(tl)
    let tp = cph(tl)*180/pi
    let freq = real(frequency)
    let npts = length(tm)
    let tmax = vecmax(tm)
    let pm = 180
    let fu = 0
    let phu = 0
    set j = 1
    while $j < $&npts
      let tmp = $j - 1
      set jm = "$&tmp"
      let m0 = tm[$jm]
      let m1 = tm[$j]
      if (m0 - 1)*(m1 - 1) <= 0
        let fr = log(m0)/(log(m0) - log(m1))
        let ph = tp[$jm] + fr*(tp[$j] - tp[$jm])
        let ph = ph - 360*floor((ph + 180)/360)
        if 180 + ph < pm
          let pm = 180 + ph
        end
        if m0 > m1
          let fu = freq[$jm]*exp(fr*log(freq[$j]/freq[$jm]))
          let phu = ph
        end
      end
      let tmp = $j + 1
      set j = "$&tmp"
    end
    if phu > 0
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
    if $k <= 2
      if pm < ota_pm_deg
        let ota_pm_deg = pm
      end
      if $k = 1
        if gaindb < ota1_dc_gain_db
          let ota1_dc_gain_db = gaindb
        end
        if ugf < ota1_ugf_mhz
          let ota1_ugf_mhz = ugf
        end
      else
        if gaindb < ota2_dc_gain_db
          let ota2_dc_gain_db = gaindb
        end
        if ugf < ota2_ugf_mhz
          let ota2_ugf_mhz = ugf
        end
      end
    else
      if pm < cmfb_pm_deg
        let cmfb_pm_deg = pm
      end
    end
    destroy $pv
    destroy $curplot
    setplot const
    let tmp = $k + 1
    set k = "$&tmp"
  end
end

let op_tran_delta_mv = worst*1e3
let ota1_out_cm_error_mv = vecmax(out1err)
let ota2_out_cm_error_mv = vecmax(out2err)
echo "op_tran_delta_mv = $&op_tran_delta_mv"
echo "ota1_out_cm_error_mv = $&ota1_out_cm_error_mv"
echo "ota2_out_cm_error_mv = $&ota2_out_cm_error_mv"
echo "ota1_dc_gain_db = $&ota1_dc_gain_db"
echo "ota2_dc_gain_db = $&ota2_dc_gain_db"
echo "ota1_ugf_mhz = $&ota1_ugf_mhz"
echo "ota2_ugf_mhz = $&ota2_ugf_mhz"
echo "ota_pm_deg = $&ota_pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
.endc
.end
