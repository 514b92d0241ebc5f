* ==============================================================================
* comparator.spice  StrongARM comparator with NOR set-reset latch
* ==============================================================================

.subckt comparator inp inn clk v vb dvdd vss

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------

* L=0.5u lowers the threshold to 0.32 to 0.41 V at ss_cold (vth_length_ss_cold.csv) for the 0.54 V input common mode
* small pair for low kickback on the 1 pF integrator, 3.6 ns decision at ss_cold for 1 mV
XMtail  tail  clk   vss   vss   sg13_lv_nmos w=2u   l=0.13u
XMinp   dia   inp   tail  vss   sg13_lv_nmos w=2u   l=0.5u
XMinn   dib   inn   tail  vss   sg13_lv_nmos w=2u   l=0.5u

* ------------------------------------------------------------------------------
* Regenerative pair
* ------------------------------------------------------------------------------

* minimum latch, the 40 ns decision budget leaves ample margin
XMlna   outa  outb  dia   vss   sg13_lv_nmos w=1u   l=0.13u
XMlnb   outb  outa  dib   vss   sg13_lv_nmos w=1u   l=0.13u
XMlpa   outa  outb  dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
XMlpb   outb  outa  dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
* 20 fF on each latch node slows regeneration from a 30 to 50 ps time
* constant to 70 to 140 ps (tt). Bare, a time step of about one time constant
* made the latch's Jacobian nearly singular, and with no voltage limiting in
* the kit's models one Newton update could run the nodes to NaN.
Xcla    outa  vss   cap_cmim w=3.65u l=3.65u
Xclb    outb  vss   cap_cmim w=3.65u l=3.65u

* ------------------------------------------------------------------------------
* Precharge while clk is low
* ------------------------------------------------------------------------------

* minimum precharge, 97 ns available
XMroa   outa  clk   dvdd  dvdd  sg13_lv_pmos w=0.5u l=0.13u
XMrob   outb  clk   dvdd  dvdd  sg13_lv_pmos w=0.5u l=0.13u
XMria   dia   clk   dvdd  dvdd  sg13_lv_pmos w=0.5u l=0.13u
XMrib   dib   clk   dvdd  dvdd  sg13_lv_pmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------

* the latch gates load outa and outb by its state, so inverters isolate them to avoid hysteresis
XMiana  ia    outa  vss   vss   sg13_lv_nmos w=0.5u l=0.13u
XMiapa  ia    outa  dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
XMibna  ib    outb  vss   vss   sg13_lv_nmos w=0.5u l=0.13u
XMibpa  ib    outb  dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* NOR set-reset latch, outa low sets v
* ------------------------------------------------------------------------------

* If both StrongARM outputs fall, ia and ib pull v and vb low together, so
* neither DAC drive can turn on. The latch holds while ia and ib are low.
XMvna   v     ib    vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMvnb   v     vb    vss   vss   sg13_lv_nmos w=1u   l=0.13u
* series pull-ups doubled for the stack, the late input next to the output
XMvpa   v     vb    vps   dvdd  sg13_lv_pmos w=2u   l=0.13u
XMvpb   vps   ib    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMvbna  vb    ia    vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMvbnb  vb    v     vss   vss   sg13_lv_nmos w=1u   l=0.13u
XMvbpa  vb    v     vbps  dvdd  sg13_lv_pmos w=2u   l=0.13u
XMvbpb  vbps  ia    dvdd  dvdd  sg13_lv_pmos w=2u   l=0.13u

.ends comparator
