block reference hold: hold-switch resistance and rail decoupling
* =============================================================================
* block_hold.sp  Hold-switch resistance and rail capacitance from AC
* =============================================================================

.include @HEADER@
.include @NETLIST@

* Both switches on, the pin held at VREF. A 100 kHz source on VREFH sees the
* hold switch to the pin as its conductance and the decoupling on VREFH and,
* through the header, on VREFR as its susceptance; the header's own loss is
* below 1e-9 S there.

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
VPD      pd_source      0  0
XBHOLD   hold_en  enable_source  vdd vss sg13g2_buf_1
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
.endc

.end
