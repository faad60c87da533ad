block sampling gain of both switches onto both CDAC sides
* =============================================================================
* block_sampling.sp  Sampled top-plate difference against the input
* =============================================================================

.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* One conversion frame of 15 cycles for each input level, SAMPLE high for the
* first 3.5 cycles. SAMPLE leaves its source 0.40 ns after its CLK edge, the
* budget from the clock pin to the blocks. Each level steps 10 ns after a
* sampling instant, as on the conversion bench.
.param period   = {20n/3}
.param delay    = 0.4n
.param edge     = 50p
.param settling = 10n
.param frame    = {15*period}
.param rise     = {settling + delay}
.param fall     = {settling + 3.5*period + delay}

* -----------------------------------------------------------------------------
* Supplies and rail
* -----------------------------------------------------------------------------
* The rail is held, so that the top plates show the switches alone.
VDD      vdd          0         {vdd}
VSS      vss          0         0
VRAIL    vrefr        0         {vref}

* -----------------------------------------------------------------------------
* Differential input through the pin impedance
* -----------------------------------------------------------------------------
VINP     source_p     0         pwl(@INPUT_P@)
VINN     source_n     0         pwl(@INPUT_N@)
RINP     source_p     vinp      100
CINP     vinp         vss       0.5p
RINN     source_n     vinn      100
CINN     vinn         vss       0.5p

* -----------------------------------------------------------------------------
* Sequencer outputs
* -----------------------------------------------------------------------------
* Every bottom plate on the rail, the comparator in reset.
VSAMPLE  sample_source  0  pulse(0 {vdd} {rise} {edge} {edge} {fall - rise - edge} {frame})
VLOW     low_source     0  0
XOSAM    sample   sample_source  vdd vss sg13g2_buf_4
XOCMP    cmp_clk  low_source     vdd vss sg13g2_buf_4
XOD      d        low_source     vdd vss sg13g2_buf_4

* wire loads of the top level, estimated
CWSAM    sample   vss  15f
CWCMP    cmp_clk  vss  8f
CWQ      q        vss  3f
CWQB     qb       vss  3f

* -----------------------------------------------------------------------------
* Analog blocks
* -----------------------------------------------------------------------------
XSWP   vinp vinn topp sample vdd vss bootstrap_switch
XSWN   vinn vinp topn sample vdd vss bootstrap_switch
XDACP  topp d d d d d d d d d d vrefr vdd vss cdac
XDACN  topn d d d d d d d d d d vrefr vdd vss cdac
XCMP   topp topn cmp_clk q qb vdd vss comparator
XBQ    q_buffer   q   vdd vss sg13g2_buf_1
XBQB   qb_buffer  qb  vdd vss sg13g2_buf_1

.control
save v(topp) v(topn) v(source_p) v(source_n)
tran 20p @STOP@n 0 50p
let period = 20e-9/3
let delay  = 0.4e-9
let frame  = 15*period

* input at the sampling instant, top plates half a cycle later, where
* decision 0 would begin
let level = 0
while level < @LEVELS@
  let instant = 10e-9 + level*frame + 3.5*period + delay
  meas tran input_p find v(source_p) at=$&instant
  meas tran input_n find v(source_n) at=$&instant
  let instant = instant + period/2
  meas tran top_p find v(topp) at=$&instant
  meas tran top_n find v(topn) at=$&instant
  let input = input_p - input_n
  let top = top_p - top_n
  echo "sampled_v $&level $&input $&top"
  let level = level + 1
end
rusage all
.endc

.end
