pd_current: whole SAR ADC, supply and reference current in power-down
* =============================================================================
* pd_current.sp  Whole-circuit power-down current bench
* =============================================================================

.include ../circuits/sar_adc.sp

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
VDDA  vdd    0 {vdd}
VDDTB vdd_tb 0 {vdd}
VREFS vref_src 0 pwl(0 {vref} 660n {vref} 661n 0)
RREF  vref_src vref 200
CREF  vref 0 2p

* -----------------------------------------------------------------------------
* Clock, reset and power-down through kit buffers
* -----------------------------------------------------------------------------
* PD rises while the fourth conversion tracks, and RST_N falls nine cycles
* later, the earliest that the macro's reset requirement allows; it stays low
* to the end. The clock stops 19 cycles after PD.
VCLK  clk_src 0 pulse(0 {vdd} 0 100p 100p 3.2333n 6.6667n 113)
XBCLK clk clk_src vdd_tb 0 sg13g2_buf_4
VRST  rst_src 0 pwl(0 0 20n 0 20.2n {vdd} 685n {vdd} 685.2n 0)
XBRST rst_n rst_src vdd_tb 0 sg13g2_buf_1
VPD   pd_src 0 pwl(0 0 625n 0 625.2n {vdd})
XBPD  pd pd_src vdd_tb 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* Differential input
* -----------------------------------------------------------------------------
* -0.85 V: the park steps pull TOPP, which sits lowest, toward ground.
VSRCP srcp 0 0.175
VSRCN srcn 0 1.025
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

* The current is averaged over the last microsecond of five, once every
* node has settled; a failed operating point would leave latches undecided.
.control
save i(vdda) i(vrefs) i(vsrcp) i(vsrcn) v(xadc.topp) v(xadc.topn)
tran 1n 5u 0 5n
rusage all
* Top plates from PD rising, through park and reset, to the end
meas tran topp_min min v(xadc.topp) from=625n to=5u
meas tran topn_min min v(xadc.topn) from=625n to=5u
meas tran topp_max max v(xadc.topp) from=625n to=5u
meas tran topn_max max v(xadc.topn) from=625n to=5u
let top_plate_min_v = topp_min
if (topn_min lt topp_min)
  let top_plate_min_v = topn_min
end
let top_plate_max_v = topp_max
if (topn_max gt topp_max)
  let top_plate_max_v = topn_max
end
echo "top_plate_min_v = $&top_plate_min_v"
echo "top_plate_max_v = $&top_plate_max_v"
meas tran idd_avg   avg i(vdda)  from=4u to=5u
meas tran iref_avg  avg i(vrefs) from=4u to=5u
let vdd_na  = -idd_avg * 1e9
let vref_na = -iref_avg * 1e9
let analog  = (abs(idd_avg) + abs(iref_avg)) * 1e6
echo "vdd_na = $&vdd_na"
echo "vref_na = $&vref_na"
echo "analog_ua = $&analog"
.endc
.end
