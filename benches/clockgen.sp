* clockgen testbench
* ==============================================================================
* clockgen.sp  Phase timing of the two-phase clock generator
* ==============================================================================

.param period = 195.3125n
.param half   = {period/2}

* ------------------------------------------------------------------------------
* Supply, clock and mode
* ------------------------------------------------------------------------------

Vdvdd  dvdd   0     {vdd}
Vclk   clksrc 0     pulse(0 {vdd} 0 1n 1n {half-1n} {period})
Rclk   clksrc clk   1k
Vcal   cal    0     pwl(0 0 {2.75*period} 0 {2.75*period+1n} {vdd})

Xclk clk cal p1 p1b p2 p2b p1e p1eb p2e p1s p1sb p1c dvdd 0 clockgen

* ------------------------------------------------------------------------------
* Switch gate loads
* ------------------------------------------------------------------------------

Cp1    p1     0     0.4p
Cp2    p2     0     0.4p
Cp1e   p1e    0     0.4p
Cp2e   p2e    0     0.4p
Cp1b   p1b    0     0.2p
Cp2b   p2b    0     0.2p
Cp1eb  p1eb   0     0.2p
Cp1s   p1s    0     0.2p
Cp1sb  p1sb   0     0.2p
Cp1c   p1c    0     0.2p

* noopiter: the operating point goes straight to gmin stepping. Plain Newton
* from all nodes at 0 V failed on the inverter chains at ss, 1.08 V, -40 C
* with fast passives, and gmin and source stepping could not recover after it.
.option method=gear reltol=1e-4 noopiter
.save v(dvdd) v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p1s) v(p1sb) v(p1c) i(Vdvdd)

.control
tran 10p 800n
let vh = 0.5*v(dvdd)[0]
let tp = 195.3125e-9

* edges with cal low, from just before the second clk rise
let ta = tp - 10e-9
meas tran ap2f   when v(p2)=$&vh   fall=1 td=$&ta > /dev/null
meas tran ap2br  when v(p2b)=$&vh  rise=1 td=$&ta > /dev/null
meas tran ap2ef  when v(p2e)=$&vh  fall=1 td=$&ta > /dev/null
meas tran ap1r   when v(p1)=$&vh   rise=1 td=$&ta > /dev/null
meas tran ap1bf  when v(p1b)=$&vh  fall=1 td=$&ta > /dev/null
meas tran ap1er  when v(p1e)=$&vh  rise=1 td=$&ta > /dev/null
meas tran ap1ebf when v(p1eb)=$&vh fall=1 td=$&ta > /dev/null
meas tran ap1sr  when v(p1s)=$&vh  rise=1 td=$&ta > /dev/null
meas tran ap1sbf when v(p1sb)=$&vh fall=1 td=$&ta > /dev/null
meas tran ap1f   when v(p1)=$&vh   fall=1 td=$&ta > /dev/null
meas tran ap1br  when v(p1b)=$&vh  rise=1 td=$&ta > /dev/null
meas tran ap1ef  when v(p1e)=$&vh  fall=1 td=$&ta > /dev/null
meas tran ap1ebr when v(p1eb)=$&vh rise=1 td=$&ta > /dev/null
meas tran ap1sf  when v(p1s)=$&vh  fall=1 td=$&ta > /dev/null
meas tran ap1sbr when v(p1sb)=$&vh rise=1 td=$&ta > /dev/null
meas tran ap2r   when v(p2)=$&vh   rise=1 td=$&ta > /dev/null
meas tran ap2bf  when v(p2b)=$&vh  fall=1 td=$&ta > /dev/null
meas tran ap2er  when v(p2e)=$&vh  rise=1 td=$&ta > /dev/null

* edges with cal high
let tb = 3*tp - 10e-9
meas tran bp2f   when v(p2)=$&vh   fall=1 td=$&tb > /dev/null
meas tran bp2br  when v(p2b)=$&vh  rise=1 td=$&tb > /dev/null
meas tran bp1r   when v(p1)=$&vh   rise=1 td=$&tb > /dev/null
meas tran bp1bf  when v(p1b)=$&vh  fall=1 td=$&tb > /dev/null
meas tran bp1cr  when v(p1c)=$&vh  rise=1 td=$&tb > /dev/null
meas tran bp1f   when v(p1)=$&vh   fall=1 td=$&tb > /dev/null
meas tran bp1br  when v(p1b)=$&vh  rise=1 td=$&tb > /dev/null
meas tran bp1cf  when v(p1c)=$&vh  fall=1 td=$&tb > /dev/null
meas tran bp2r   when v(p2)=$&vh   rise=1 td=$&tb > /dev/null
meas tran bp2bf  when v(p2b)=$&vh  fall=1 td=$&tb > /dev/null

* non-overlap between the phase groups, both edges, both modes
compose off values ($&ap2f) ($&ap2br)
compose on  values ($&ap1r) ($&ap1bf) ($&ap1er) ($&ap1ebf) ($&ap1sr) ($&ap1sbf)
let lo1 = vecmin(on) - vecmax(off)
let hi1 = vecmax(on) - vecmin(off)
compose off values ($&ap1f) ($&ap1br) ($&ap1sf) ($&ap1sbr)
compose on  values ($&ap2r) ($&ap2bf) ($&ap2er)
let lo2 = vecmin(on) - vecmax(off)
let hi2 = vecmax(on) - vecmin(off)
compose off values ($&bp2f) ($&bp2br)
compose on  values ($&bp1r) ($&bp1bf) ($&bp1cr)
let lo3 = vecmin(on) - vecmax(off)
let hi3 = vecmax(on) - vecmin(off)
compose off values ($&bp1f) ($&bp1br) ($&bp1cf)
compose on  values ($&bp2r) ($&bp2bf)
let lo4 = vecmin(on) - vecmax(off)
let hi4 = vecmax(on) - vecmin(off)
compose lo values ($&lo1) ($&lo2) ($&lo3) ($&lo4)
compose hi values ($&hi1) ($&hi2) ($&hi3) ($&hi4)
let nonoverlap_min_ns = 1e9*vecmin(lo)
let nonoverlap_max_ns = 1e9*vecmax(hi)

* early phases fall ahead of their main phase
let lead1 = ap1f - ap1ef
let lead2 = ap1br - ap1ebr
let lead3 = ap2f - ap2ef
compose lead values ($&lead1) ($&lead2) ($&lead3)
let early_lead_min_ns = 1e9*vecmin(lead)
let early_lead_max_ns = 1e9*vecmax(lead)

* and rise with it or later
let lag1 = ap1er - ap1r
let lag2 = ap1ebf - ap1bf
let lag3 = ap2er - ap2r
compose lag values ($&lag1) ($&lag2) ($&lag3)
let early_rise_lag_min_ns = 1e9*vecmin(lag)

* true against complement, every edge
let sk1  = abs(ap1r - ap1bf)
let sk2  = abs(ap1f - ap1br)
let sk3  = abs(ap2r - ap2bf)
let sk4  = abs(ap2f - ap2br)
let sk5  = abs(ap1er - ap1ebf)
let sk6  = abs(ap1ef - ap1ebr)
let sk7  = abs(ap1sr - ap1sbf)
let sk8  = abs(ap1sf - ap1sbr)
compose skew values ($&sk1) ($&sk2) ($&sk3) ($&sk4) ($&sk5) ($&sk6) ($&sk7) ($&sk8)
let complement_skew_max_ns = 1e9*vecmax(skew)

* gated phases idle in the other mode
meas tran ap1cmax  max v(p1c)  from=$&ta to=$&tb > /dev/null
meas tran bp1smax  max v(p1s)  from=$&tb to=800n > /dev/null
meas tran bp1sbmin min v(p1sb) from=$&tb to=800n > /dev/null
let leak1 = ap1cmax
let leak2 = bp1smax
let leak3 = 2*vh - bp1sbmin
compose leak values ($&leak1) ($&leak2) ($&leak3)
let gating_leak_mv = 1e3*vecmax(leak)

* last output edge after each clk edge, from the 50% crossing of clk
meas tran ackr when v(clk)=$&vh rise=1 td=$&ta > /dev/null
meas tran ackf when v(clk)=$&vh fall=1 td=$&ta > /dev/null
meas tran bckr when v(clk)=$&vh rise=1 td=$&tb > /dev/null
meas tran bckf when v(clk)=$&vh fall=1 td=$&tb > /dev/null
compose late values ($&ap2f) ($&ap2br) ($&ap2ef) ($&ap1r) ($&ap1bf) ($&ap1er) ($&ap1ebf) ($&ap1sr) ($&ap1sbf)
let lr1 = vecmax(late) - ackr
compose late values ($&bp2f) ($&bp2br) ($&bp1r) ($&bp1bf) ($&bp1cr)
let lr2 = vecmax(late) - bckr
compose late values ($&ap1f) ($&ap1br) ($&ap1ef) ($&ap1ebr) ($&ap1sf) ($&ap1sbr) ($&ap2r) ($&ap2bf) ($&ap2er)
let lf1 = vecmax(late) - ackf
compose late values ($&bp1f) ($&bp1br) ($&bp1cf) ($&bp2r) ($&bp2bf)
let lf2 = vecmax(late) - bckf
compose late values ($&lr1) ($&lr2)
let last_edge_rise_ns = 1e9*vecmax(late)
compose late values ($&lf1) ($&lf2)
let last_edge_fall_ns = 1e9*vecmax(late)

* supply, one clock with cal low
let t2 = 2*tp
meas tran iddavg avg i(Vdvdd) from=$&tp to=$&t2 > /dev/null
let idd_ua = -1e6*iddavg

echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_lead_min_ns = $&early_lead_min_ns"
echo "early_lead_max_ns = $&early_lead_max_ns"
echo "early_rise_lag_min_ns = $&early_rise_lag_min_ns"
echo "complement_skew_max_ns = $&complement_skew_max_ns"
echo "gating_leak_mv = $&gating_leak_mv"
echo "last_edge_rise_ns = $&last_edge_rise_ns"
echo "last_edge_fall_ns = $&last_edge_fall_ns"
echo "idd_ua = $&idd_ua"
.endc

.end
