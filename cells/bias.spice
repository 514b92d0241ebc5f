* ==============================================================================
* bias.spice  OTA bias currents and output common-mode level
* ==============================================================================

.subckt bias ibias ib1 ib2 vocm avdd vss

* ------------------------------------------------------------------------------
* Current mirror, 2.5 uA per finger
* ------------------------------------------------------------------------------
* gm/ID 10 at 2.5 uA per finger, nmos tt L=2u table
* The outputs sit near 0.7 V against 0.41 V on the diode, so they carry about
* 8% more than the finger ratio (5.4 and 3.4 uA at tt).
XMbn    ibias ibias vss   vss   sg13_lv_nmos w=3.6u  l=2u   ng=4
XMb1    ib1   ibias vss   vss   sg13_lv_nmos w=1.8u  l=2u   ng=2
* One finger a quarter wider holds OTA2's crossover above 15 MHz at ss,
* 1.08 V and 85 C, where its pair's gm/ID falls at fixed current (15.3 MHz
* at 0.9u).
XMb2    ib2   ibias vss   vss   sg13_lv_nmos w=1.125u l=2u  ng=1

* ------------------------------------------------------------------------------
* VOCM divider
* ------------------------------------------------------------------------------
* two equal 120 kohm legs, 5 uA at 1.2 V
Xrtop   avdd  vocm  vss   rppd     w=0.5u  l=115u  b=1
Xrbot   vocm  vss   vss   rppd     w=0.5u  l=115u  b=1

* The divider is a 60 kohm source, so VOCM carries 2 pF against the refresh
* and Cs2 charge of each clock.
Xcvocm  vocm  vss   cap_cmim w=36.5u l=36.5u

.ends bias
