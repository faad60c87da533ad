block bottom-plate network of one CDAC side against the rail
* =============================================================================
* block_rail.sp  Bottom-plate capacitances seen from the reference rail
* =============================================================================

.include @HEADER@
.include @NETLIST@

* The top plate and the rail are held by measurement sources; the drivers hold
* each bottom plate on the rail or on VSS. A 1 MHz point moves the rail with
* the raised groups, so the rail's current gives the capacitance from the
* rail and the raised plates to every other node: once with no group raised,
* once with each group and once with each pair. A transient then lowers the
* groups one after another and raises them together, and the rail's charge
* at each step gives what the drivers add to the capacitances.
.param vtop  = 0.2
.param steps = 0
.param dp0 = 1
.param dp1 = 1
.param dp2 = 1
.param dp3 = 1
.param dp4 = 1
.param dp5 = 1
.param dp6 = 1
.param dp7 = 1
.param dp8 = 1
.param dp9 = 1

* transient: group k falls at (k + 1) * pitch, all rise at 11 * pitch
.param pitch = 5n
.param edge  = 50p

* -----------------------------------------------------------------------------
* Supplies and measurement sources
* -----------------------------------------------------------------------------
VDD    vdd    0    {vdd}
VSS    vss    0    0
VTOP   top    0    {vtop}
VRAIL  vrefr  0    dc {vref} ac 1

* -----------------------------------------------------------------------------
* Driver inputs: a static level and the transient's steps in series
* -----------------------------------------------------------------------------
VDP0  dp0 s0 {dp0*vdd}
VDP1  dp1 s1 {dp1*vdd}
VDP2  dp2 s2 {dp2*vdd}
VDP3  dp3 s3 {dp3*vdd}
VDP4  dp4 s4 {dp4*vdd}
VDP5  dp5 s5 {dp5*vdd}
VDP6  dp6 s6 {dp6*vdd}
VDP7  dp7 s7 {dp7*vdd}
VDP8  dp8 s8 {dp8*vdd}
VDP9  dp9 s9 {dp9*vdd}
VSP0  s0 0 pwl(0 0 {1*pitch} 0 {1*pitch+edge} {steps*vdd} {11*pitch} {steps*vdd} {11*pitch+edge} 0)
VSP1  s1 0 pwl(0 0 {2*pitch} 0 {2*pitch+edge} {steps*vdd} {11*pitch} {steps*vdd} {11*pitch+edge} 0)
VSP2  s2 0 pwl(0 0 {3*pitch} 0 {3*pitch+edge} {steps*vdd} {11*pitch} {steps*vdd} {11*pitch+edge} 0)
VSP3  s3 0 pwl(0 0 {4*pitch} 0 {4*pitch+edge} {steps*vdd} {11*pitch} {steps*vdd} {11*pitch+edge} 0)
VSP4  s4 0 pwl(0 0 {5*pitch} 0 {5*pitch+edge} {steps*vdd} {11*pitch} {steps*vdd} {11*pitch+edge} 0)
VSP5  s5 0 pwl(0 0 {6*pitch} 0 {6*pitch+edge} {steps*vdd} {11*pitch} {steps*vdd} {11*pitch+edge} 0)
VSP6  s6 0 pwl(0 0 {7*pitch} 0 {7*pitch+edge} {steps*vdd} {11*pitch} {steps*vdd} {11*pitch+edge} 0)
VSP7  s7 0 pwl(0 0 {8*pitch} 0 {8*pitch+edge} {steps*vdd} {11*pitch} {steps*vdd} {11*pitch+edge} 0)
VSP8  s8 0 pwl(0 0 {9*pitch} 0 {9*pitch+edge} {steps*vdd} {11*pitch} {steps*vdd} {11*pitch+edge} 0)
VSP9  s9 0 pwl(0 0 {10*pitch} 0 {10*pitch+edge} {steps*vdd} {11*pitch} {steps*vdd} {11*pitch+edge} 0)

* input cells as in the macro
XODP0  d0  dp0  vdd vss sg13g2_buf_4
XODP1  d1  dp1  vdd vss sg13g2_buf_2
XODP2  d2  dp2  vdd vss sg13g2_buf_2
XODP3  d3  dp3  vdd vss sg13g2_buf_1
XODP4  d4  dp4  vdd vss sg13g2_buf_1
XODP5  d5  dp5  vdd vss sg13g2_buf_1
XODP6  d6  dp6  vdd vss sg13g2_buf_1
XODP7  d7  dp7  vdd vss sg13g2_buf_1
XODP8  d8  dp8  vdd vss sg13g2_buf_1
XODP9  d9  dp9  vdd vss sg13g2_buf_1

XDAC   top d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vrefr vdd vss cdac

.control
let twopif = 2*pi*1e6

* -----------------------------------------------------------------------------
* Rail capacitance with none, each and each pair of groups raised
* -----------------------------------------------------------------------------
@RUNS@

* -----------------------------------------------------------------------------
* Rail charge at each step of the transient
* -----------------------------------------------------------------------------
@RAISE_ALL@
alterparam steps = 1
reset
save i(vrail) i(vtop)
tran 10p 60n 0 20p
let pitch = 5e-9
let step = 1
while step <= 11
  let tfrom = step*pitch - 0.5e-9
  let tto = step*pitch + 4.5e-9
  meas tran rail_charge integ i(vrail) from=$&tfrom to=$&tto
  meas tran top_charge integ i(vtop) from=$&tfrom to=$&tto
  let rail_fc = -rail_charge*1e15
  let top_fc = -top_charge*1e15
  echo "step_fc $&step $&rail_fc $&top_fc"
  let step = step + 1
end
.endc

.end
