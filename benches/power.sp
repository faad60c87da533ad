power: whole SAR ADC, supply and reference power at 10 MS/s
* =============================================================================
* power.sp  Whole-circuit power bench over ten conversions
* =============================================================================

.include ../circuits/sar_adc.sp

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
* The macro has its own supply source; the bench's drivers and loads have
* theirs, so only the macro's current is measured.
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
* Differential input
* -----------------------------------------------------------------------------
* A slow sine near full scale keeps the codes and the reference charge moving.
VSRCP srcp 0 sin(0.6 0.42 1.37Meg)
VSRCN srcn 0 sin(0.6 -0.42 1.37Meg)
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
* The whole circuit runs at reltol 1e-3. On the conversion bench at tt it gave
* the same fifteen codes as 1e-4 in 2.4 times less CPU.
.option reltol=1e-3

* The measurement takes the last ten whole conversions, DONE to DONE.
.control
save i(vdda) i(vrefs) v(done)
tran 1n 1520n 0 1n
rusage all
let idd = i(vdda)
let iref = i(vrefs)
let done = v(done)
set wr_singlescale
set wr_vecnames
wrdata power.txt idd iref done
.endc
.end
