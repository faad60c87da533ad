block offset and noise estimate of the comparator
* =============================================================================
* block_comparator.sp  Comparator nominal offset and input noise estimate
* =============================================================================

.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
.param tper   = {20n/3}  $ 150 MHz
.param cmlow  = 0.2      $ late decisions
.param cside  = 2.1p     $ one CDAC side
.param rsrc   = 100      $ top plate, fast enough for a slow ramp
.param dstart = -5m      $ offset ramp
.param dend   = 5m
.param cycles = 40
.param vsmall = 0.88m    $ half an LSB, for the integration time
.param ramp   = 1
.param vdrain = 0.3      $ frozen drain voltage, set from the transient
.param swing  = 0        $ 1 alternates the input by vsmall about center
.param center = 0        $ threshold, set from the ramp
.param dhold  = {swing == 1 ? center : vsmall}
.param dfrom  = {ramp == 1 ? dstart : dhold}
.param dto    = {ramp == 1 ? dend : dhold}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
VDDA   vdda    0       {vdd}
VDDL   vddl    0       {vdd}
VSS    vss     0       0

* -----------------------------------------------------------------------------
* Comparator on the CDAC-side load
* -----------------------------------------------------------------------------
* CMP_CLK is high in the second half of each cycle. The differential input
* ramps by (dend - dstart)/cycles a cycle from the first evaluation, or sits
* at vsmall when ramp is 0. With swing at 1 it steps between center - vsmall
* and center + vsmall 0.6 cycles after each evaluation begins, so each
* decision turns Q over.
VCLK   clksrc  vss     pulse(0 {vdd} {tper/2} 80p 80p {tper/2-80p} {tper})
XCBUF  cmp_clk clksrc  vddl vss sg13g2_buf_4
CWCLK  cmp_clk vss     8f    $ wire estimate
VSP    ssp     vss     pwl(0 {cmlow + dfrom/2} {tper/2} {cmlow + dfrom/2} {tper/2 + cycles*tper} {cmlow + dto/2})
VSN    ssn     vss     pwl(0 {cmlow - dfrom/2} {tper/2} {cmlow - dfrom/2} {tper/2 + cycles*tper} {cmlow - dto/2})
VAP    swp     ssp     pulse({-swing*vsmall/2} {swing*vsmall/2} {1.1*tper} 50p 50p {tper-50p} {2*tper})
VAN    swn     ssn     pulse({swing*vsmall/2} {-swing*vsmall/2} {1.1*tper} 50p 50p {tper-50p} {2*tper})
RSP    swp     inp     {rsrc}
RSN    swn     inn     {rsrc}
CDP    inp     vss     {cside}
CDN    inn     vss     {cside}
XCMP   inp inn cmp_clk q qb vdda vss comparator
XLQ    qload   q       vddl vss sg13g2_buf_1
XLQB   qbload  qb      vddl vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Input stage frozen in integration
* -----------------------------------------------------------------------------
* Tail gate low, both drains held at vdrain; the current-controlled sources
* turn the drain currents into voltages for .noise (1 V per A).
VFP    frozenp vss     {cmlow} ac 1
VFN    frozenn vss     {cmlow}
VFCLKB frozenclkb vss  0
VHP    heldp   vss     {vdrain}
VHN    heldn   vss     {vdrain}
XFROZEN frozencs heldp heldn frozenp frozenn frozenclkb vdda vss comparator_input
HSENSEP sensep vss     VHP 1
HSENSEN sensen vss     VHN 1

.control
save v(cmp_clk) v(inp) v(inn) v(q) v(qb) v(vddl) v(xcmp.drainp) v(xcmp.drainn) v(xcmp.cs)
let tper = 20e-9/3
let n = 0

* -----------------------------------------------------------------------------
* Offset from the ramp
* -----------------------------------------------------------------------------
* Each evaluation's input is read at its clock edge and its decision in the
* following low half, where the SR latch holds it.
tran 10p 275n
meas tran vsupply find v(vddl) at=1n
let vhalf = vsupply/2
let vdiff = v(inp) - v(inn)
let below = 0
let above = 0
let flipped = 0
while n < 40
  let edge = (n + 0.5)*tper
  let held = (n + 1.2)*tper
  meas tran input find vdiff at=$&edge
  meas tran level find v(q) at=$&held
  echo "step $&n $&input $&level"
  if (flipped eq 0) and (level gt vhalf)
    let above = input
    let flipped = 1
  end
  if flipped eq 0
    let below = input
  end
  let n = n + 1
end
let center = (below + above)/2
set threshold = $&center
set half = $&vhalf

* -----------------------------------------------------------------------------
* Integration time and drain voltage
* -----------------------------------------------------------------------------
* From the drains leaving ground (25 mV) to where they come within 0.1 V of
* the common source, in the fourth evaluation at vsmall.
alterparam ramp = 0
reset
tran 10p 30n
let tfrom = 3.5*tper
let drains = (v(xcmp.drainp) + v(xcmp.drainn))/2
meas tran tstart when drains=0.025 rise=1 td=$&tfrom
let headroom = v(xcmp.cs) - drains - 0.1
meas tran tend when headroom=0 fall=1 td=$&tstart
let tint = tend - tstart
let tmid = (tstart + tend)/2
meas tran vmid find drains at=$&tmid
echo "integration_ps = $&tint"
echo "drains_v = $&vmid"
set tint = $&tint
alterparam vdrain = $&vmid
reset

* -----------------------------------------------------------------------------
* Input-referred noise, weighted by the integration window
* -----------------------------------------------------------------------------
* Below 100 kHz the noise is slower than a burst and counts as offset.
noise v(sensep,sensen) VFP dec 20 100k 100G
* the spectral densities precede the integrated plot
setplot previous
let x = pi*frequency*$tint
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2*weight
let cumulative = integ(density)
let last = length(cumulative) - 1
let noise_v = sqrt(cumulative[last])
echo "noise_v_rms = $&noise_v"

* -----------------------------------------------------------------------------
* Decision time
* -----------------------------------------------------------------------------
* vsmall either side of the threshold; Q turns over at evaluations 3 to 6,
* timed from CMP_CLK to the later of Q and QB at half supply. A failed meas
* keeps its old value, so each is cleared first and every edge is checked.
alterparam ramp = 0
alterparam swing = 1
alterparam center = $threshold
reset
tran 10p 45n
let decide = 0
let good = 1
let n = 2
while n <= 5
  let tfrom = n*tper
  let tclock = -1
  let tq = -1
  let tqb = -1
  meas tran tclock when v(cmp_clk)=$half rise=1 td=$&tfrom
  meas tran tq when v(q)=$half cross=1 td=$&tclock
  meas tran tqb when v(qb)=$half cross=1 td=$&tclock
  let late = tq
  if tqb gt tq
    let late = tqb
  end
  let limit = tclock + tper/2
  let good = good and (tclock gt 0) and (tq gt tclock) and (tqb gt tclock) and (late lt limit)
  if (late - tclock) gt decide
    let decide = late - tclock
  end
  let n = n + 1
end
if good
  let decide_ns = decide*1e9
  echo "decide_ns = $&decide_ns"
else
  echo "note: a decision edge failed"
end
.endc

.end
