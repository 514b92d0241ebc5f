* comparator testbench
* ==============================================================================
* comparator.sp  Decision time, polarity, kickback and glitch of the comparator
* ==============================================================================

.param period = 195.3125n
.param half   = {period/2}
.param vcm    = {vdd/2}

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

Vdvdd  dvdd   0     {vdd}
Vclk   clk    0     pulse(0 {vdd} {period} 0.2n 0.2n {half-0.2n} {period})

* ------------------------------------------------------------------------------
* Inputs, held on the second integrator
* ------------------------------------------------------------------------------

* -0.7 V to set the latch, +1 mV, -1 mV twice, +-0.7 V, +1 mV, -1 mV, one clock each
Vinp   srcp   0     pwl(0.0000n {vcm-0.35} 341.7969n {vcm-0.35} 342.7969n {vcm+0.0005} 537.1094n {vcm+0.0005} 538.1094n {vcm-0.0005}
+                       732.4219n {vcm-0.0005} 733.4219n {vcm+0.0005} 927.7344n {vcm+0.0005} 928.7344n {vcm-0.0005} 1123.0469n {vcm-0.0005}
+                       1124.0469n {vcm+0.35} 1318.3594n {vcm+0.35} 1319.3594n {vcm-0.35} 1513.6719n {vcm-0.35} 1514.6719n {vcm+0.0005}
+                       1708.9844n {vcm+0.0005} 1709.9844n {vcm-0.0005})
Vinn   srcn   0     pwl(0.0000n {vcm+0.35} 341.7969n {vcm+0.35} 342.7969n {vcm-0.0005} 537.1094n {vcm-0.0005} 538.1094n {vcm+0.0005}
+                       732.4219n {vcm+0.0005} 733.4219n {vcm-0.0005} 927.7344n {vcm-0.0005} 928.7344n {vcm+0.0005} 1123.0469n {vcm+0.0005}
+                       1124.0469n {vcm-0.35} 1318.3594n {vcm-0.35} 1319.3594n {vcm+0.35} 1513.6719n {vcm+0.35} 1514.6719n {vcm-0.0005}
+                       1708.9844n {vcm-0.0005} 1709.9844n {vcm+0.0005})
Rinp   srcp   inp   2k
Rinn   srcn   inn   2k
Cinp   inp    0     1p
Cinn   inn    0     1p

Xcmp inp inn clk v vb dvdd 0 comparator

* ------------------------------------------------------------------------------
* Glitch in the tenth clock
* ------------------------------------------------------------------------------

* A conductance that ramps on 1 ns into the evaluation pulls both StrongARM
* outputs low together and holds them there to the end of the run. It loads
* nothing before then, so the earlier figures are unchanged.
Vforce force  0     pwl(0 0 {10*period+1n} 0 {10*period+1.2n} 1)
Bforca xcmp.outa 0  i=v(force)*v(xcmp.outa)/200
Bforcb xcmp.outb 0  i=v(force)*v(xcmp.outb)/200

* ------------------------------------------------------------------------------
* Loads and probe
* ------------------------------------------------------------------------------

Cv     v      0     20f
Cvb    vb     0     20f
Bkick  kick   0     v=v(inp)-v(inn)

.option method=gear reltol=1e-4
.save v(dvdd) v(clk) v(v) v(vb) v(kick) v(xcmp.outa) v(xcmp.outb) i(Vdvdd)

.control
tran 5p 2000n
let vh = 0.5*v(dvdd)[0]
let tp = 195.3125e-9
let expect = vector(8)
compose expect values 1 0 1 0 1 0 1 0
let small = vector(8)
compose small values 1 1 1 1 0 0 1 1
let decision = vector(8)
let wrong = 0

* v flips on every clock of the sequence
let n = 1
while n le 8
  let t0 = (n+1)*tp - 1e-9
  let tsample = (n+1)*tp + 0.5*tp - 2e-9
  let tclk = -1
  let tv = -1
  meas tran tclk when v(clk)=$&vh rise=1 td=$&t0 > /dev/null
  if expect[n-1] gt 0.5
    meas tran tv when v(v)=$&vh rise=1 td=$&t0 > /dev/null
  else
    meas tran tv when v(v)=$&vh fall=1 td=$&t0 > /dev/null
  end
  meas tran vs find v(v) at=$&tsample > /dev/null
  let got = vs gt vh
  if got ne expect[n-1]
    let wrong = wrong + 1
  end
  if tv lt 0
    let wrong = wrong + 1
  end
  let decision[n-1] = (tv - tclk)*small[n-1]
  let n = n + 1
end
let decision_ns = 1e9*vecmax(decision)

* differential kickback during the first +1 mV evaluation
let t1 = 2*tp
let t2 = 2.5*tp
meas tran kmax max v(kick) from=$&t1 to=$&t2 > /dev/null
meas tran kmin min v(kick) from=$&t1 to=$&t2 > /dev/null
let kup = kmax - 1e-3
let kdown = 1e-3 - kmin
compose kick values ($&kup) ($&kdown)
let kickback_mv = 1e3*vecmax(kick)

* supply over one clock
let t3 = 3*tp
meas tran iddavg avg i(Vdvdd) from=$&t1 to=$&t3 > /dev/null
let idd_ua = -1e6*iddavg

* both StrongARM outputs low, then v and vb
let t4 = 10*tp + 10e-9
let t5 = 10*tp + 44e-9
meas tran outamax max v(xcmp.outa) from=$&t4 to=$&t5 > /dev/null
meas tran outbmax max v(xcmp.outb) from=$&t4 to=$&t5 > /dev/null
meas tran vmax max v(v) from=$&t4 to=$&t5 > /dev/null
meas tran vbmax max v(vb) from=$&t4 to=$&t5 > /dev/null
compose glitchout values ($&outamax) ($&outbmax)
compose glitchv values ($&vmax) ($&vbmax)
let glitch_outputs_mv = 1e3*vecmax(glitchout)
let glitch_v_vb_mv = 1e3*vecmax(glitchv)

echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong"
echo "kickback_mv = $&kickback_mv"
echo "idd_ua = $&idd_ua"
echo "glitch_outputs_mv = $&glitch_outputs_mv"
echo "glitch_v_vb_mv = $&glitch_v_vb_mv"
.endc

.end
