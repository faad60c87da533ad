* =============================================================================
* reference_hold.sp  Reference hold switch, decoupling and driver-rail header
* =============================================================================

.subckt reference_hold vref vrefh vrefr hold_en rail_en pd vdd vss

* -----------------------------------------------------------------------------
* Gate drivers
* -----------------------------------------------------------------------------
* pd reaches both NAND gates through one inverter and no other logic, so both
* switch gates start to rise two gate delays after pd, whatever the enables say.
* The drivers sit on vdd and vss alone: no junction of theirs is on vrefh.

* pd inverter
XPDN   awake      pd       vss         vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XPDP   awake      pd       vdd         vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* hold gate NAND, 250 fF load; it toggles every conversion and must open
* the switch well inside the half cycle before decision 3
XHGP1  hold_gate  hold_en  vdd         vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XHGP2  hold_gate  awake    vdd         vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XHGN1  hold_gate  hold_en  hold_stack  vss  sg13_lv_nmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XHGN2  hold_stack awake    vss         vss  sg13_lv_nmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

* header gate NAND, 200 fF load
* Weak pull-ups open the header over about 40 ns, so most of its channel
* charge returns to vrefh instead of lifting the 5 pF of vrefr by 10 mV, which
* would then leak back into vrefh through the open header during the hold.
XRGP1  rail_gate  rail_en  vdd         vdd  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XRGP2  rail_gate  awake    vdd         vdd  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XRGN1  rail_gate  rail_en  rail_stack  vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XRGN2  rail_stack awake    vss         vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* -----------------------------------------------------------------------------
* Hold switch
* -----------------------------------------------------------------------------
* Body on vdd: the reverse body bias holds the 0.9 V across it off in
* power-down, and its well hangs on no node of the reference. A well on vrefh
* would lose the body bias and leak from vrefh to the pin side and substrate.
* The switch closes only from the falling edge of cycle 14 to that of cycle 6,
* so the pin must return a conversion's charge within that span. About
* 30 ohm at ss_cold leaves the 200 ohm source to set the recharge time; what
* a conversion leaves on the rail at the next one's decisions shifts its gain.
* Sixteen 9 um fingers, vrefh on the eight inner source diffusions. vrefh is
* the source so that the model keeps its terminal order through power-down.
XHOLD  vref   hold_gate  vrefh  vdd    sg13_lv_pmos w=144u  l=0.13u ng=16 as=27.36p ad=30.06p ps=150.08u pd=168.68u

* -----------------------------------------------------------------------------
* Header
* -----------------------------------------------------------------------------
* Body on vrefh: in power-down vrefr stays near vrefh, so neither junction is
* biased. A well on vdd would drive about 3.5 pA per um of gate-edge junction
* current into vrefh and vrefr, about 1 nA for this width at ff_hot.
* The model has no well junction; this well of about 14 x 12 um leaks about
* 18 pA to the substrate at 95 C by the kit's isolation-well diode model.
* Width for 40 ohm at ss_cold with margin (32 ohm); twelve 10 um fingers,
* vrefh on the outer diffusions.
XHEADER vrefr rail_gate  vrefh  vrefh  sg13_lv_pmos w=120u  l=0.13u ng=12 as=25.8p  ad=22.8p  ps=145.16u pd=124.56u

* -----------------------------------------------------------------------------
* Decoupling
* -----------------------------------------------------------------------------
* 250 pF on vrefh in forty 6.25 pF units, under the generator's 8 pF limit.
* The rail is isolated from the pin through decisions 3 to 10, and each group
* that falls then draws on it; 100 pF let the small groups' draws on an
* unswitched side cost missing codes near both ends of the range, and the
* early groups' code-dependent draws bend the transfer by their share of it.
XDECAP1   vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP2   vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP3   vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP4   vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP5   vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP6   vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP7   vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP8   vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP9   vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP10  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP11  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP12  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP13  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP14  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP15  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP16  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP17  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP18  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP19  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP20  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP21  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP22  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP23  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP24  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP25  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP26  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP27  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP28  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP29  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP30  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP31  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP32  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP33  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP34  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP35  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP36  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP37  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP38  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP39  vrefh vss cap_cmim w=64.5u l=64.5u
XDECAP40  vrefh vss cap_cmim w=64.5u l=64.5u

* 5 pF on vrefr, beside the drivers
XRAILCAP vrefr vss cap_cmim w=57.7u l=57.7u

* wire loads, estimated
CWVREFH  vrefh      vss  500f
CWVREFR  vrefr      vss  100f
CWHOLDG  hold_gate  vss  30f
CWRAILG  rail_gate  vss  20f

.ends reference_hold
