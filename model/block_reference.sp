block reference rail through conversions of several codes
* =============================================================================
* block_reference.sp  VREFR at each decision over conversions of several codes
* =============================================================================

.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* Conversions of several codes in a row, each with the decisions that the
* model took for its input. Each sequencer output leaves its source 0.40 ns
* after its CLK edge, the budget from the clock pin to the blocks, and a kit
* buffer adds its own delay. Group k falls at the falling edge of cycle 4 + k
* on the side that its decision names, and every group returns at that of
* cycle 14. HOLD_EN is low from the falling edge of cycle 6 to that of cycle
* 14, as the sequencer drives it.
.param period   = {20n/3}
.param delay    = 0.4n
.param edge     = 50p
.param settling = 10n
.param frame    = {15*period}
.param rise     = {settling + delay}
.param fall     = {settling + 3.5*period + delay}
.param opening  = {settling + 6.5*period + delay}

* -----------------------------------------------------------------------------
* Supplies and reference pin
* -----------------------------------------------------------------------------
VDD      vdd          0         {vdd}
VSS      vss          0         0
VREFBUF  vref_source  0         {vref}
RREF     vref_source  vref_pin  200
CREF     vref_pin     vss       2p

* -----------------------------------------------------------------------------
* Differential input through the pin impedance
* -----------------------------------------------------------------------------
* Each level steps 10 ns after a sampling instant.
VINP     source_p     0         pwl(@INPUT_P@)
VINN     source_n     0         pwl(@INPUT_N@)
RINP     source_p     vinp      100
CINP     vinp         vss       0.5p
RINN     source_n     vinn      100
CINN     vinn         vss       0.5p

* -----------------------------------------------------------------------------
* Sequencer outputs
* -----------------------------------------------------------------------------
* SAMPLE starts low, so that the operating point charges the boost
* capacitors, and the top plates start at the first input, so that the
* first tracking does not kick the rail through them.
VSAMPLE  sample_source  0  pulse(0 {vdd} {rise} {edge} {edge} {fall - rise - edge} {frame})
.ic @TOPS@
VCOMPARE compare_source 0  pwl(@COMPARE@)
VHOLD    hold_source    0  pulse({vdd} 0 {opening} {edge} {edge} {8*period - edge} {frame})
VENABLE  enable_source  0  {vdd}
VPD      pd_source      0  0

VDP0  dp0_source 0 pwl(@DP0@)
VDP1  dp1_source 0 pwl(@DP1@)
VDP2  dp2_source 0 pwl(@DP2@)
VDP3  dp3_source 0 pwl(@DP3@)
VDP4  dp4_source 0 pwl(@DP4@)
VDP5  dp5_source 0 pwl(@DP5@)
VDP6  dp6_source 0 pwl(@DP6@)
VDP7  dp7_source 0 pwl(@DP7@)
VDP8  dp8_source 0 pwl(@DP8@)
VDP9  dp9_source 0 pwl(@DP9@)
VDN0  dn0_source 0 pwl(@DN0@)
VDN1  dn1_source 0 pwl(@DN1@)
VDN2  dn2_source 0 pwl(@DN2@)
VDN3  dn3_source 0 pwl(@DN3@)
VDN4  dn4_source 0 pwl(@DN4@)
VDN5  dn5_source 0 pwl(@DN5@)
VDN6  dn6_source 0 pwl(@DN6@)
VDN7  dn7_source 0 pwl(@DN7@)
VDN8  dn8_source 0 pwl(@DN8@)
VDN9  dn9_source 0 pwl(@DN9@)

* -----------------------------------------------------------------------------
* Output cells of the sequencer
* -----------------------------------------------------------------------------
XOSAM  sample   sample_source   vdd vss sg13g2_buf_4
XOCMP  cmp_clk  compare_source  vdd vss sg13g2_buf_4
XOHLD  hold_en  hold_source     vdd vss sg13g2_buf_1
XORAL  rail_en  enable_source   vdd vss sg13g2_buf_1
XBPD   pd       pd_source       vdd vss sg13g2_buf_2
XODP0  dp0      dp0_source      vdd vss sg13g2_buf_4
XODP1  dp1      dp1_source      vdd vss sg13g2_buf_2
XODP2  dp2      dp2_source      vdd vss sg13g2_buf_2
XODP3  dp3      dp3_source      vdd vss sg13g2_buf_1
XODP4  dp4      dp4_source      vdd vss sg13g2_buf_1
XODP5  dp5      dp5_source      vdd vss sg13g2_buf_1
XODP6  dp6      dp6_source      vdd vss sg13g2_buf_1
XODP7  dp7      dp7_source      vdd vss sg13g2_buf_1
XODP8  dp8      dp8_source      vdd vss sg13g2_buf_1
XODP9  dp9      dp9_source      vdd vss sg13g2_buf_1
XODN0  dn0      dn0_source      vdd vss sg13g2_buf_4
XODN1  dn1      dn1_source      vdd vss sg13g2_buf_2
XODN2  dn2      dn2_source      vdd vss sg13g2_buf_2
XODN3  dn3      dn3_source      vdd vss sg13g2_buf_1
XODN4  dn4      dn4_source      vdd vss sg13g2_buf_1
XODN5  dn5      dn5_source      vdd vss sg13g2_buf_1
XODN6  dn6      dn6_source      vdd vss sg13g2_buf_1
XODN7  dn7      dn7_source      vdd vss sg13g2_buf_1
XODN8  dn8      dn8_source      vdd vss sg13g2_buf_1
XODN9  dn9      dn9_source      vdd vss sg13g2_buf_1

* wire loads of the top level, estimated
CWSAM  sample   vss  15f
CWCMP  cmp_clk  vss  8f
CWHLD  hold_en  vss  4f
CWRAL  rail_en  vss  4f
CWQ    q        vss  3f
CWQB   qb       vss  3f

* -----------------------------------------------------------------------------
* Analog blocks
* -----------------------------------------------------------------------------
XSWP   vinp vinn topp sample vdd vss bootstrap_switch
XSWN   vinn vinp topn sample vdd vss bootstrap_switch
XDACP  topp dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 vrefr vdd vss cdac
XDACN  topn dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 vrefr vdd vss cdac
XCMP   topp topn cmp_clk q qb vdd vss comparator
XBQ    q_buffer   q   vdd vss sg13g2_buf_1
XBQB   qb_buffer  qb  vdd vss sg13g2_buf_1
XREF   vref_pin vrefh vrefr hold_en rail_en pd vdd vss reference_hold

.control
save v(vrefr) v(vrefh)
tran 20p @STOP@n 0 50p
let period = 20e-9/3
let delay  = 0.4e-9
let frame  = 15*period

* VREFR at the start of each evaluation
let conversion = 0
while conversion < @CONVERSIONS@
  let decision = 0
  while decision <= 10
    let instant = 10e-9 + conversion*frame + (4 + decision)*period + delay
    meas tran vrefr_now find v(vrefr) at=$&instant
    echo "vrefr_decision_v $&conversion $&decision $&vrefr_now"
    let decision = decision + 1
  end
  let conversion = conversion + 1
end
rusage all
.endc

.end
