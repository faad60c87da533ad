* =============================================================================
* bootstrap_switch.sp  Bootstrapped NMOS sampling switch with feedthrough dummy
* =============================================================================

.subckt bootstrap_switch vin vin_x vout sample vdd vss

* -----------------------------------------------------------------------------
* Sample inverter
* -----------------------------------------------------------------------------
* Swings the kick capacitor in about 60 ps. Half this size lets the keepers
* undo the kick at ff_hot.
XINVN      sample_b     sample       vss          vss          sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XINVP      sample_b     sample       vdd          vdd          sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* -----------------------------------------------------------------------------
* Main switch and dummy
* -----------------------------------------------------------------------------
* Four fingers: vin on the three source diffusions, vout on the two shared
* drains, so the top plate sees the smaller junction.
* Ron about 160 ohm at ss_cold, half the budget, for the steps taken while on
XMAIN      vout         gate         vin          boost_bottom sg13_lv_nmos w=6u   l=0.13u ng=4 as=1.59p  ad=1.14p  ps=11.12u pd=7.52u
* same size as the main switch, gate off, fed from the other side
XDUMMY     vout         vss          vin_x        vss          sg13_lv_nmos w=6u   l=0.13u ng=4 as=1.59p  ad=1.14p  ps=11.12u pd=7.52u

* -----------------------------------------------------------------------------
* Boost capacitor and its charging
* -----------------------------------------------------------------------------
* Every NMOS with its body on boost_bottom sits in one isolated p-well
* (nBuLay under an n-well ring on VDD), and every PMOS with its body on
* boost_top in one n-well, so no terminal pair sees more than the boost.
* That n-well reaches vin + VDD to the substrate, across a junction only.
* about 390 fF, 15 times the gate and top-node load
XBOOST     boost_top    boost_bottom cap_cmim     w=16u        l=16u
* recharges the top plate to VDD in hold
XTOPCHARGE boost_top    gate         vdd          boost_top    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* Slow on purpose: boost_bottom must fall at about 0.5 V/ns so that gate_b
* follows it through the keepers.
XBOTCHARGE boost_bottom sample_b     vss          vss          sg13_lv_nmos w=0.5u l=0.2u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* slows boost_bottom to about 1 V/ns at the start of track, for the same reason
XBOTTOMLOAD boost_bottom vss         cap_cmim     w=14u        l=14u
XBOTTRACK  boost_bottom gate         vin          boost_bottom sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* -----------------------------------------------------------------------------
* Floating gate latch between boost_top and boost_bottom
* -----------------------------------------------------------------------------
* gate_b is the latch input: boost_bottom while tracking, boost_top in hold.
* Each sample edge flips the latch through the kick capacitor; the keepers
* must stay weak against that kick and still follow boost_bottom.
XGATEUP    gate         gate_b       boost_top    boost_top    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* sets the sampling instant, gate to boost_bottom in about 150 ps
XGATEDOWN  gate         gate_b       boost_bottom boost_bottom sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XKEEPUP    gate_b       gate         boost_top    boost_top    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XKEEPDOWN  gate_b       gate         boost_bottom boost_bottom sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* about 55 fF, a kick of about 0.7 VDD on gate_b
XKICK      gate_b       sample_b     cap_cmim     w=6u         l=6u
* The diode from sample_b, in its own isolated p-well, sets the hold state
* statically. Without it the latch also has a stable state with the switch
* on while sample is low.
XHOLDSET   gate_b       sample_b     sample_b     sample_b     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* -----------------------------------------------------------------------------
* Wire loads, estimated
* -----------------------------------------------------------------------------
* gate route
CWGATE     gate         vss          4f
* boost_top n-well and route
CWTOP      boost_top    vss          12f
* isolated p-well, capacitor plates and route
CWBOTTOM   boost_bottom vss          30f
* gate_b route
CWGATEB    gate_b       vss          3f

.ends bootstrap_switch
