sampling_switch: both bootstrapped switches tracking onto CDAC top plates
* =============================================================================
* sampling_switch.sp  Both sampling switches tracking onto top-plate loads
* =============================================================================

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* One track before power-down, 50 us of power-down with SAMPLE low, then six
* conversions of 100 ns from wake with full-scale steps between them, and a
* last, longer track that carries the on-resistance ramp.
.param wake   = 50.1u
.param edge   = 0.1n
.param inedge = 0.5n
.param low    = 0.15
.param high   = 1.05

* -----------------------------------------------------------------------------
* Supplies and reference rail
* -----------------------------------------------------------------------------
VDD        vdd          0            {vdd}
VSS        vss          0            0
* switch supply, metered apart
VSWITCH    vdd_switch   0            {vdd}
* Stiff on purpose, so the bench measures the switch and not the rail.
VREF       vref_source  0            {vref}
RREF       vref_source  vrefr        5
CREF       vrefr        vss          200p

* -----------------------------------------------------------------------------
* Inputs through the pin impedance
* -----------------------------------------------------------------------------
VINP       source_p     0            PWL(
+ 0                     {low}
+ 1u                    {low}
+ {1u+inedge}           {high}
+ {wake+60n}            {high}        {wake+60n+inedge}  {low}
+ {wake+160n}           {low}         {wake+160n+inedge} {high}
+ {wake+260n}           {high}        {wake+260n+inedge} {low}
+ {wake+360n}           {low}         {wake+360n+inedge} {high}
+ {wake+460n}           {high}        {wake+460n+inedge} {low}
+ {wake+560n}           {low}         {wake+560n+inedge} 0.13
+ {wake+610n}           0.13          {wake+630n}        1.07 )
VINN       source_n     0            PWL(
+ 0                     {high}
+ 1u                    {high}
+ {1u+inedge}           {low}
+ {wake+60n}            {low}         {wake+60n+inedge}  {high}
+ {wake+160n}           {high}        {wake+160n+inedge} {low}
+ {wake+260n}           {low}         {wake+260n+inedge} {high}
+ {wake+360n}           {high}        {wake+360n+inedge} {low}
+ {wake+460n}           {low}         {wake+460n+inedge} {high}
+ {wake+560n}           {high}        {wake+560n+inedge} 1.07
+ {wake+610n}           1.07          {wake+630n}        0.13 )
* Inputs change during hold; after conversion 5 they ramp over 0.13 to 1.07 V.
RINP       source_p     vinp         100
CINP       vinp         vss          0.5p
RINN       source_n     vinn         100
CINN       vinn         vss          0.5p

* -----------------------------------------------------------------------------
* Sample clock through a kit buffer
* -----------------------------------------------------------------------------
VSAMPLE    sample_source 0           PWL(
+ 0                     0
+ 5n                    0             {5n+edge}          {vdd}
+ 28n                   {vdd}         {28n+edge}         0
+ {wake}                0             {wake+edge}        {vdd}
+ {wake+23n}            {vdd}         {wake+23n+edge}    0
+ {wake+100n}           0             {wake+100n+edge}   {vdd}
+ {wake+123n}           {vdd}         {wake+123n+edge}   0
+ {wake+200n}           0             {wake+200n+edge}   {vdd}
+ {wake+223n}           {vdd}         {wake+223n+edge}   0
+ {wake+300n}           0             {wake+300n+edge}   {vdd}
+ {wake+323n}           {vdd}         {wake+323n+edge}   0
+ {wake+400n}           0             {wake+400n+edge}   {vdd}
+ {wake+423n}           {vdd}         {wake+423n+edge}   0
+ {wake+500n}           0             {wake+500n+edge}   {vdd}
+ {wake+523n}           {vdd}         {wake+523n+edge}   0
+ {wake+600n}           0             {wake+600n+edge}   {vdd}
+ {wake+640n}           {vdd}         {wake+640n+edge}   0 )
XBUFSAMPLE sample       sample_source vdd         vss          sg13g2_buf_2

* -----------------------------------------------------------------------------
* Bottom plates through kit buffers on the reference rail
* -----------------------------------------------------------------------------
* Both plates fall with SAMPLE high at power-down entry and rise with it high
* 4 ns after wake. In each conversion the plate of the side that sampled the
* high input falls 0.9 V during hold, as the conversion moves it at most.
* buf_16 drives about as hard as all the CDAC group drivers together.
VBOTP      bottom_source_p 0         PWL(
+ 0                     {vdd}
+ 15n                   {vdd}         {15n+edge}         0
+ {wake+4n}             0             {wake+4n+edge}     {vdd}
+ {wake+30n}            {vdd}         {wake+30n+edge}    0
+ {wake+100n}           0             {wake+100n+edge}   {vdd}
+ {wake+230n}           {vdd}         {wake+230n+edge}   0
+ {wake+300n}           0             {wake+300n+edge}   {vdd}
+ {wake+430n}           {vdd}         {wake+430n+edge}   0
+ {wake+500n}           0             {wake+500n+edge}   {vdd} )
VBOTN      bottom_source_n 0         PWL(
+ 0                     {vdd}
+ 15n                   {vdd}         {15n+edge}         0
+ {wake+4n}             0             {wake+4n+edge}     {vdd}
+ {wake+130n}           {vdd}         {wake+130n+edge}   0
+ {wake+200n}           0             {wake+200n+edge}   {vdd}
+ {wake+330n}           {vdd}         {wake+330n+edge}   0
+ {wake+400n}           0             {wake+400n+edge}   {vdd}
+ {wake+530n}           {vdd}         {wake+530n+edge}   0
+ {wake+600n}           0             {wake+600n+edge}   {vdd} )
XBUFBOTP   bottom_p     bottom_source_p vrefr     vss          sg13g2_buf_16
XBUFBOTN   bottom_n     bottom_source_n vrefr     vss          sg13g2_buf_16

* -----------------------------------------------------------------------------
* Switches
* -----------------------------------------------------------------------------
XSWITCHP   vinp         vinn         topp         sample       vdd_switch   vss          bootstrap_switch
XSWITCHN   vinn         vinp         topn         sample       vdd_switch   vss          bootstrap_switch

* -----------------------------------------------------------------------------
* Top-plate loads
* -----------------------------------------------------------------------------
* The zero-volt sources measure the load current for the on-resistance.
VMETERP    topp         loadp        0
VMETERN    topn         loadn        0
* 2.1 pF, one CDAC side
XLOADP     loadp        bottom_p     cap_cmim     w=37.4u      l=37.4u
XLOADN     loadn        bottom_n     cap_cmim     w=37.4u      l=37.4u
* comparator input
CCOMPP     loadp        vss          20f
CCOMPN     loadn        vss          20f

.control
save v(sample) v(source_p) v(source_n) v(vinp) v(vinn) v(topp) v(topn) v(vdd_switch) v(vss)
save i(vmeterp) i(vmetern) i(vswitch)
save v(xswitchp.gate) v(xswitchp.gate_b) v(xswitchp.boost_top) v(xswitchp.boost_bottom) v(xswitchp.sample_b)
save v(xswitchn.gate) v(xswitchn.gate_b) v(xswitchn.boost_top) v(xswitchn.boost_bottom) v(xswitchn.sample_b)

* wake + 660 ns, steps of up to 5 ns through power-down
tran 0.5n 50.76u 0 5n
rusage time
let half = v(vdd_switch)[0]/2

* A measure that fails leaves its vector at this mark, and no figure is made.
let unset = -1e30

* -----------------------------------------------------------------------------
* Track, held and feedthrough errors of each conversion after wake
* -----------------------------------------------------------------------------
* Tracking is read 100 ps before SAMPLE crosses half VDD at the switch, the
* last point the edge leaves alone; what the edge adds is the held error.
let worst_side = 0
let worst_diff = 0
let worst_first = 0
let worst_held = 0
let worst_through_side = 0
let worst_through_diff = 0
let found = 0
let k = 0
while k < 6
  let fall_index = k + 2
  let t_sample = unset
  meas tran t_sample when v(sample)=$&half fall=$&fall_index
  if t_sample > 0
    let t_track = t_sample - 0.1n
    let t_held = t_sample + 3n
    let t_before = t_sample + 35n
    let t_after = t_sample + 45n
    let top_p = unset
    let top_n = unset
    let in_p = unset
    let in_n = unset
    let held_p = unset
    let held_n = unset
    let before_p = unset
    let before_n = unset
    let after_p = unset
    let after_n = unset
    meas tran top_p find v(topp) at=$&t_track
    meas tran top_n find v(topn) at=$&t_track
    meas tran in_p find v(source_p) at=$&t_track
    meas tran in_n find v(source_n) at=$&t_track
    meas tran held_p find v(topp) at=$&t_held
    meas tran held_n find v(topn) at=$&t_held
    meas tran before_p find v(topp) at=$&t_before
    meas tran before_n find v(topn) at=$&t_before
    meas tran after_p find v(topp) at=$&t_after
    meas tran after_n find v(topn) at=$&t_after
    let lowest = min(min(min(top_p, top_n), min(in_p, in_n)), min(min(held_p, held_n), min(min(before_p, before_n), min(after_p, after_n))))
    if lowest > unset
      let found = found + 1
      let error_p = abs(top_p - in_p)
      let error_n = abs(top_n - in_n)
      let error_diff = abs((top_p - top_n) - (in_p - in_n))
      let worst_side = max(worst_side, max(error_p, error_n))
      let worst_diff = max(worst_diff, error_diff)
      if k = 0
        let worst_first = error_diff
      end
      let held = abs((held_p - held_n) - (in_p - in_n))
      let worst_held = max(worst_held, held)
      if k < 5
        let through_p = abs(after_p - before_p)
        let through_n = abs(after_n - before_n)
        let through_diff = abs((after_p - after_n) - (before_p - before_n))
        let worst_through_side = max(worst_through_side, max(through_p, through_n))
        let worst_through_diff = max(worst_through_diff, through_diff)
      end
    end
  end
  let k = k + 1
end

* The track figure is differential, as the LSB is; the side figure also holds
* the common mode that both top plates share.
if found = 6
  let track_error = 1000*worst_diff
  let track_error_side = 1000*worst_side
  let first_track_error = 1000*worst_first
  let held_error_diff = 1000*worst_held
  let feedthrough_side = 1000*worst_through_side
  let feedthrough_diff = 1000*worst_through_diff
  echo "track_error_mv = $&track_error"
  echo "track_error_side_mv = $&track_error_side"
  echo "first_track_error_mv = $&first_track_error"
  echo "held_error_diff_mv = $&held_error_diff"
  echo "feedthrough_side_mv = $&feedthrough_side"
  echo "feedthrough_diff_mv = $&feedthrough_diff"
end

* -----------------------------------------------------------------------------
* Boost held through power-down and used in the first track
* -----------------------------------------------------------------------------
* wake - 1 ns, then wake + 22 ns
let boost_across_p = v(xswitchp.boost_top) - v(xswitchp.boost_bottom)
let boost_across_n = v(xswitchn.boost_top) - v(xswitchn.boost_bottom)
let gate_over_p = v(xswitchp.gate) - v(vinp)
let gate_over_n = v(xswitchn.gate) - v(vinn)
let boost_p = unset
let boost_n = unset
let first_gate_p = unset
let first_gate_n = unset
meas tran boost_p find boost_across_p at=50.099u
meas tran boost_n find boost_across_n at=50.099u
meas tran first_gate_p find gate_over_p at=50.122u
meas tran first_gate_n find gate_over_n at=50.122u
if min(boost_p, boost_n) > unset
  let boost_pd_end = min(boost_p, boost_n)
  echo "boost_pd_end_v = $&boost_pd_end"
end
if min(first_gate_p, first_gate_n) > unset
  let first_boost = min(first_gate_p, first_gate_n)
  echo "first_boost_v = $&first_boost"
end

* -----------------------------------------------------------------------------
* On-resistance during the last track
* -----------------------------------------------------------------------------
let drop_p = v(vinp) - v(topp)
let drop_n = v(vinn) - v(topn)
let current_p = i(vmeterp)
let current_n = i(vmetern)
let ron_worst_p = 0
let ron_worst_n = 0
let ron_found = 0
* wake + 605 ns
let ramp_start = 50.705u
let level = 0.15
while level < 1.051
  let t_p = unset
  let t_n = unset
  meas tran t_p when v(vinp)=$&level rise=1 td=$&ramp_start
  meas tran t_n when v(vinn)=$&level fall=1 td=$&ramp_start
  if min(t_p, t_n) > 0
    let vds_p = unset
    let ids_p = unset
    let vds_n = unset
    let ids_n = unset
    meas tran vds_p find drop_p at=$&t_p
    meas tran ids_p find current_p at=$&t_p
    meas tran vds_n find drop_n at=$&t_n
    meas tran ids_n find current_n at=$&t_n
    if min(min(vds_p, ids_p), min(vds_n, ids_n)) > unset
      let ron_worst_p = max(ron_worst_p, vds_p/ids_p)
      let ron_worst_n = max(ron_worst_n, vds_n/ids_n)
      let ron_found = ron_found + 1
    end
  end
  let level = level + 0.1
end
if ron_found = 10
  let ron_max = max(ron_worst_p, ron_worst_n)
  echo "ron_max_ohm = $&ron_max"
  echo "ron_max_p_ohm = $&ron_worst_p"
  echo "ron_max_n_ohm = $&ron_worst_n"
end

* -----------------------------------------------------------------------------
* Switch supply power over five conversions
* -----------------------------------------------------------------------------
* wake + 100 ns to wake + 600 ns
let supply_current = unset
meas tran supply_current avg i(vswitch) from=50.2u to=50.7u
if supply_current > unset
  let switch_power = -1e6*supply_current*v(vdd_switch)[0]
  echo "switch_power_uw = $&switch_power"
end

* -----------------------------------------------------------------------------
* Largest voltage across any device terminal pair
* -----------------------------------------------------------------------------
* one line a group of devices of one switch, as pairs of nodes
set pairs = ( )
set pairs = ( $pairs topp xswitchp.gate topp vinp topp xswitchp.boost_bottom xswitchp.gate vinp xswitchp.gate xswitchp.boost_bottom vinp xswitchp.boost_bottom )
set pairs = ( $pairs topp vss topp vinn vinn vss )
set pairs = ( $pairs xswitchp.sample_b sample xswitchp.sample_b vss sample vss xswitchp.sample_b vdd_switch sample vdd_switch )
set pairs = ( $pairs xswitchp.boost_top xswitchp.boost_bottom xswitchp.boost_top xswitchp.gate xswitchp.boost_top vdd_switch xswitchp.gate vdd_switch xswitchp.boost_bottom xswitchp.sample_b xswitchp.boost_bottom vss )
set pairs = ( $pairs xswitchp.gate xswitchp.gate_b xswitchp.gate_b xswitchp.boost_top xswitchp.gate_b xswitchp.boost_bottom xswitchp.gate_b xswitchp.sample_b )
set pairs = ( $pairs topn xswitchn.gate topn vinn topn xswitchn.boost_bottom xswitchn.gate vinn xswitchn.gate xswitchn.boost_bottom vinn xswitchn.boost_bottom )
set pairs = ( $pairs topn vss topn vinp vinp vss )
set pairs = ( $pairs xswitchn.sample_b sample xswitchn.sample_b vss sample vss xswitchn.sample_b vdd_switch sample vdd_switch )
set pairs = ( $pairs xswitchn.boost_top xswitchn.boost_bottom xswitchn.boost_top xswitchn.gate xswitchn.boost_top vdd_switch xswitchn.gate vdd_switch xswitchn.boost_bottom xswitchn.sample_b xswitchn.boost_bottom vss )
set pairs = ( $pairs xswitchn.gate xswitchn.gate_b xswitchn.gate_b xswitchn.boost_top xswitchn.gate_b xswitchn.boost_bottom xswitchn.gate_b xswitchn.sample_b )

* power-down entry and wake, with SAMPLE high, apart from the rest
let step_window = (time gt 14n)*(time lt 27n) + (time gt 50.103u)*(time lt 50.12u)
let device_v_max = 0
let device_v_max_steps = 0
let device_v_max_other = 0
let first_node = 1
foreach node $pairs
  if first_node = 1
    set node_a = $node
    let first_node = 0
  else
    let swing = abs(v($node_a) - v($node))
    let swing_steps = vecmax(swing*step_window)
    let swing_other = vecmax(swing*(1 - step_window))
    if max(swing_steps, swing_other) > device_v_max
      let device_v_max = max(swing_steps, swing_other)
      set worst_pair = "$node_a $node"
    end
    if swing_steps > device_v_max_steps
      let device_v_max_steps = swing_steps
      set worst_pair_steps = "$node_a $node"
    end
    if swing_other > device_v_max_other
      let device_v_max_other = swing_other
      set worst_pair_other = "$node_a $node"
    end
    let first_node = 1
  end
end
echo "device_v_max = $&device_v_max"
echo "device_v_max_steps = $&device_v_max_steps"
echo "device_v_max_other = $&device_v_max_other"
echo "device_v_max across $worst_pair"
echo "device_v_max_steps across $worst_pair_steps"
echo "device_v_max_other across $worst_pair_other"

.endc
.end
