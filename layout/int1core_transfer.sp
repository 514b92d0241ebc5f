int1core charge transfer with ideal phases
* ==============================================================================
* int1core_transfer.sp  Charge transfer of the drawn integrator 1 core
* ==============================================================================
* For the first eight clocks the summing nodes are held at VCM and the outputs
* at VOCM, so the switched common-mode loops settle from a known start. After
* that, every phase 2 moves the differential output by Cs1/Ci1 = 0.25 of the
* differential input, which is +100 mV for clocks 8 to 12 and -100 mV from
* clock 13. Half the difference of the mean steps of the two signs is the
* transfer gain, and half their sum the step that an offset adds per clock.

.param tclk  = 195.3125n
.param tgap  = 3n
.param tedge = 0.5n
.param early = 2n
.param thigh = {tclk/2 - tgap - tedge}
.param vstep = 0.1

* ------------------------------------------------------------------------------
* Supplies, bias and input
* ------------------------------------------------------------------------------
Vavdd  avdd 0 {vdd}
Vvcm   vcm  0 0.3
Vvocm  vocm 0 {vdd/2}
Iib    ib   0 5.4u
Vinp   vinp 0 pwl(0 {0.3 + vstep/2} {13*tclk-20n} {0.3 + vstep/2} {13*tclk-19n} {0.3 - vstep/2})
Vinn   vinn 0 pwl(0 {0.3 - vstep/2} {13*tclk-20n} {0.3 - vstep/2} {13*tclk-19n} {0.3 + vstep/2})

* ------------------------------------------------------------------------------
* Phases: phase 1 from 0, phase 2 from tclk/2, early copies fall 2 ns sooner
* ------------------------------------------------------------------------------
Vp1    p1   0 pulse({vdd} 0 {thigh} {tedge} {tedge} {tclk/2+tgap-tedge} {tclk})
Vp1b   p1b  0 pulse(0 {vdd} {thigh} {tedge} {tedge} {tclk/2+tgap-tedge} {tclk})
Vp2    p2   0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {thigh} {tclk})
Vp2b   p2b  0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {thigh} {tclk})
Vp1e   p1e  0 pulse({vdd} 0 {thigh-early} {tedge} {tedge} {tclk/2+tgap-tedge+early} {tclk})
Vp2e   p2e  0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {thigh-early} {tclk})
Vp1s   p1s  0 pulse({vdd} 0 {thigh} {tedge} {tedge} {tclk/2+tgap-tedge} {tclk})
Vp1sb  p1sb 0 pulse(0 {vdd} {thigh} {tedge} {tedge} {tclk/2+tgap-tedge} {tclk})
Vp1c   p1c  0 0
Vrst   rst  0 pwl(0 {vdd} {8*tclk-tgap} {vdd} {8*tclk-tgap+tedge} 0)

* ------------------------------------------------------------------------------
* Core, with the reference side of the DAC held at VCM in phase 2
* ------------------------------------------------------------------------------
Xcore  vinp vinn vcm l1p l1n r1p r1n s1p s1n x1p x1n vocm ib
+      p1 p1b p2 p2b p1e p2e p1s p1sb p1c avdd 0 int1core

Sdacp  l1p  vcm p2  0 bench_switch
Sdacn  l1n  vcm p2  0 bench_switch
Srsp   s1p  vcm  rst 0 bench_switch
Srsn   s1n  vcm  rst 0 bench_switch
Srxp   x1p  vocm rst 0 bench_switch
Srxn   x1n  vocm rst 0 bench_switch
.model bench_switch sw(vt={vdd/2} vh=0.1 ron=200 roff=1e12)

.option rshunt=1e10 reltol=1e-4
.tran 0.5n {17*tclk} 0 2n
.meas tran plus_first_p  find v(x1p) at={9*tclk + tclk/2 - 5n}
.meas tran plus_first_n  find v(x1n) at={9*tclk + tclk/2 - 5n}
.meas tran plus_last_p   find v(x1p) at={12*tclk + tclk/2 - 5n}
.meas tran plus_last_n   find v(x1n) at={12*tclk + tclk/2 - 5n}
.meas tran minus_first_p find v(x1p) at={13*tclk + tclk/2 - 5n}
.meas tran minus_first_n find v(x1n) at={13*tclk + tclk/2 - 5n}
.meas tran minus_last_p  find v(x1p) at={16*tclk + tclk/2 - 5n}
.meas tran minus_last_n  find v(x1n) at={16*tclk + tclk/2 - 5n}
.meas tran step_plus_mv  param={1000 * (plus_last_p - plus_last_n - plus_first_p + plus_first_n) / 3}
.meas tran step_minus_mv param={1000 * (minus_last_p - minus_last_n - minus_first_p + minus_first_n) / 3}
.meas tran offset_step_uv     param={500 * (step_plus_mv + step_minus_mv)}
.meas tran transfer_error_pct param={100 * abs(abs(step_plus_mv - step_minus_mv) / 2 / (250 * vstep) - 1)}
.end
