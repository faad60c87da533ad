ramp_conversion: whole SAR ADC on a slow staircase through chosen codes
* =============================================================================
* ramp_conversion.sp  Whole-circuit staircase, filled in by the ramps
* =============================================================================

.include @HEADER@
.include @NETLIST@
.include @TOP@

* -----------------------------------------------------------------------------
* Supply and reference
* -----------------------------------------------------------------------------
VDDA  vdd    0 {vdd}
VDDTB vdd_tb 0 {vdd}
VREFS vref_src 0 {vref}
RREF  vref_src vref 200
CREF  vref 0 2p

* -----------------------------------------------------------------------------
* Clock, reset and power-down through kit buffers
* -----------------------------------------------------------------------------
VCLK  clk_src 0 pulse(0 {vdd} 0 100p 100p 3.2333n 6.6667n)
XBCLK clk clk_src vdd_tb 0 sg13g2_buf_4
VRST  rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
XBRST rst_n rst_src vdd_tb 0 sg13g2_buf_1
VPD   pd_src 0 0
XBPD  pd pd_src vdd_tb 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* Differential staircase
* -----------------------------------------------------------------------------
* Conversion 0 settles the circuit on the first step and is not measured.
* Each later step rises over 1 ns from 10 ns after a sampling instant, while
* the sampling switches are open.
VSRCP srcp 0 pwl(
@POSITIVE@
+ )
VSRCN srcn 0 pwl(
@NEGATIVE@
+ )

* source impedance
RINP  srcp vinp 100
CINP  vinp 0 0.5p
RINN  srcn vinn 100
CINN  vinn 0 0.5p

* -----------------------------------------------------------------------------
* Macro and its output loads
* -----------------------------------------------------------------------------
XADC vinp vinn vref clk rst_n pd
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done
+ vdd 0 sar_adc

* logic input loads, estimated
CL0   dout0  0 3f
CL1   dout1  0 3f
CL2   dout2  0 3f
CL3   dout3  0 3f
CL4   dout4  0 3f
CL5   dout5  0 3f
CL6   dout6  0 3f
CL7   dout7  0 3f
CL8   dout8  0 3f
CL9   dout9  0 3f
CLD   done   0 3f

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* reltol 1e-3, as the conversion bench
.option reltol=1e-3

.control
save v(srcp) v(srcn) v(xadc.sample) v(done)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
* An explicit maximum step avoids a lost d_cosim output event, which stops
* the run with 'timestep too small'.
tran 0.2n @STOP@ 0 1n
rusage all
let vin = v(srcp) - v(srcn)
let sample = v(xadc.sample)
let done = v(done)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
let dout6 = v(dout6)
let dout7 = v(dout7)
let dout8 = v(dout8)
let dout9 = v(dout9)
set wr_singlescale
set wr_vecnames
wrdata @RECORD@ vin sample done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
.endc
.end
