match_conversion: whole SAR ADC, the six DC inputs for the model comparison
* =============================================================================
* match_conversion.sp  Whole-circuit conversions compared with the model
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
* Differential input
* -----------------------------------------------------------------------------
* Conversion 0 settles the circuit and is not measured. Then come -0.85 V and
* 0 V as groups of four at -3/8, -1/8, +1/8 and +3/8 LSB, -0.5 V, +0.07 V,
* +0.6 V and a group of four at +0.85 V. Each step falls 10 ns after a
* sampling instant.
VSRCP srcp 0 pwl(
+ 0.000n 0.750000  346.667n 0.750000  347.667n 0.174670  446.667n 0.174670
+ 447.667n 0.174890  546.667n 0.174890  547.667n 0.175110  646.667n 0.175110
+ 647.667n 0.175330  746.667n 0.175330  747.667n 0.350000  846.667n 0.350000
+ 847.667n 0.599670  946.667n 0.599670  947.667n 0.599890  1046.667n 0.599890
+ 1047.667n 0.600110  1146.667n 0.600110  1147.667n 0.600330  1246.667n 0.600330
+ 1247.667n 0.635000  1346.667n 0.635000  1347.667n 0.900000  1446.667n 0.900000
+ 1447.667n 1.024670  1546.667n 1.024670  1547.667n 1.024890  1646.667n 1.024890
+ 1647.667n 1.025110  1746.667n 1.025110  1747.667n 1.025330
+ )
VSRCN srcn 0 pwl(
+ 0.000n 0.450000  346.667n 0.450000  347.667n 1.025330  446.667n 1.025330
+ 447.667n 1.025110  546.667n 1.025110  547.667n 1.024890  646.667n 1.024890
+ 647.667n 1.024670  746.667n 1.024670  747.667n 0.850000  846.667n 0.850000
+ 847.667n 0.600330  946.667n 0.600330  947.667n 0.600110  1046.667n 0.600110
+ 1047.667n 0.599890  1146.667n 0.599890  1147.667n 0.599670  1246.667n 0.599670
+ 1247.667n 0.565000  1346.667n 0.565000  1347.667n 0.300000  1446.667n 0.300000
+ 1447.667n 0.175330  1546.667n 0.175330  1547.667n 0.175110  1646.667n 0.175110
+ 1647.667n 0.174890  1746.667n 0.174890  1747.667n 0.174670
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
* Reference decoupling charged
* -----------------------------------------------------------------------------
* The circuit starts with VREFH and VREFR at VREF, as the model does. From an
* operating point with both reference switches open they start at 0.40 to
* 0.79 V, and the 32 cycles of wake-up leave the rail low by several mV into
* the first conversions at ss_cold.
.ic v(xadc.vrefh)={vref} v(xadc.vrefr)={vref}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The whole circuit runs at reltol 1e-3. On the conversion bench at tt it gave
* the same fifteen codes as 1e-4 in 2.4 times less CPU.
.option reltol=1e-3

.control
save v(srcp) v(srcn) v(xadc.sample) v(done)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
* An explicit maximum step avoids a lost d_cosim output event, which stops
* the run with 'timestep too small'.
tran 0.2n 1925n 0 1n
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
wrdata match_conversion.txt vin sample done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
.endc
.end
