block reference hold: hold-switch resistance and rail decoupling
* =============================================================================
* block_hold.sp  Hold-switch resistance, rail capacitance and switching charge
* =============================================================================

.include @HEADER@
.include @NETLIST@

* Both switches on, the pin held at VREF. A 100 kHz source on VREFH sees the
* hold switch to the pin as its conductance and the decoupling on VREFH and,
* through the header, on VREFR as its susceptance; the header's own loss is
* below 1e-9 S there. A transient then opens the hold switch at 5 ns and
* closes it at 25 ns, as the sequencer does at cycles 6 and 14, and the charge
* into the VREFH source at each edge is what the switch's gate puts on the
* rail.

* -----------------------------------------------------------------------------
* Supplies and measurement sources
* -----------------------------------------------------------------------------
VDD      vdd       0    {vdd}
VSS      vss       0    0
VPIN     vref_pin  0    {vref}
VHELD    vrefh     0    dc {vref} ac 1

* -----------------------------------------------------------------------------
* Enables through kit buffers
* -----------------------------------------------------------------------------
VENABLE  enable_source  0  {vdd}
VHOLD    hold_source    0  pwl(0 {vdd} 5n {vdd} 5.05n 0 25n 0 25.05n {vdd})
VPD      pd_source      0  0
XBHOLD   hold_en  hold_source    vdd vss sg13g2_buf_1
XBRAIL   rail_en  enable_source  vdd vss sg13g2_buf_1
XBPD     pd       pd_source      vdd vss sg13g2_buf_2

XREF     vref_pin vrefh vrefr hold_en rail_en pd vdd vss reference_hold

.control
ac lin 1 100k 100k
let twopif = 2*pi*1e5
let hold_ohm = 1/real(-i(vheld))
let rail_pf = imag(-i(vheld))/twopif*1e12
echo "hold_ohm = $&hold_ohm"
echo "rail_pf = $&rail_pf"

tran 10p 40n 0 20p
meas tran opening integ i(vheld) from=4.5n to=15n
meas tran closing integ i(vheld) from=24.5n to=35n
let hold_open_fc = opening*1e15
let hold_close_fc = closing*1e15
echo "hold_open_fc = $&hold_open_fc"
echo "hold_close_fc = $&hold_close_fc"
.endc

.end
