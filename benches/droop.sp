droop: held reference through 50 us of power-down
* =============================================================================
* droop.sp  Held-reference droop and leakage in power-down
* =============================================================================

* power-down edge, mirrored in the control section
.param tpd = 1u

* -----------------------------------------------------------------------------
* Supplies and reference pin
* -----------------------------------------------------------------------------
VDD      vdd          0         {vdd}
VSS      vss          0         0

* reference buffer off 10 ns after pd rises
VREFBUF  vref_source  0         pwl(0 {vref} {tpd+10n} {vref} {tpd+11n} 0)
RREF     vref_source  vref_pin  200
CREF     vref_pin     vss       2p

* -----------------------------------------------------------------------------
* Logic inputs through kit buffers
* -----------------------------------------------------------------------------
* Both enables stay high: pd alone must open the switches.
VPD      pd_source      0  pwl(0 0 {tpd} 0 {tpd+100p} {vdd})
VENABLE  enable_source  0  pwl(0 {vdd} 1 {vdd})
VDRIVER  driver_source  0  pwl(0 {vdd} 1 {vdd})

XBPD     pd       pd_source      vdd vss sg13g2_buf_2
XBHOLD   hold_en  enable_source  vdd vss sg13g2_buf_2
XBRAIL   rail_en  enable_source  vdd vss sg13g2_buf_2

* driver inputs parked high
XBP0     dacp0  driver_source  vdd vss sg13g2_buf_2
XBP1     dacp1  driver_source  vdd vss sg13g2_buf_2
XBP2     dacp2  driver_source  vdd vss sg13g2_buf_2
XBP3     dacp3  driver_source  vdd vss sg13g2_buf_2
XBP4     dacp4  driver_source  vdd vss sg13g2_buf_2
XBP5     dacp5  driver_source  vdd vss sg13g2_buf_2
XBP6     dacp6  driver_source  vdd vss sg13g2_buf_2
XBP7     dacp7  driver_source  vdd vss sg13g2_buf_2
XBP8     dacp8  driver_source  vdd vss sg13g2_buf_2
XBP9     dacp9  driver_source  vdd vss sg13g2_buf_2
XBN0     dacn0  driver_source  vdd vss sg13g2_buf_2
XBN1     dacn1  driver_source  vdd vss sg13g2_buf_2
XBN2     dacn2  driver_source  vdd vss sg13g2_buf_2
XBN3     dacn3  driver_source  vdd vss sg13g2_buf_2
XBN4     dacn4  driver_source  vdd vss sg13g2_buf_2
XBN5     dacn5  driver_source  vdd vss sg13g2_buf_2
XBN6     dacn6  driver_source  vdd vss sg13g2_buf_2
XBN7     dacn7  driver_source  vdd vss sg13g2_buf_2
XBN8     dacn8  driver_source  vdd vss sg13g2_buf_2
XBN9     dacn9  driver_source  vdd vss sg13g2_buf_2

* -----------------------------------------------------------------------------
* Reference hold and both CDAC sides
* -----------------------------------------------------------------------------
XREF     vref_pin vrefh vrefr hold_en rail_en pd vdd vss reference_hold

XCDACP   topp dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8 dacp9 vrefr vdd vss cdac
XCDACN   topn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 dacn9 vrefr vdd vss cdac

* top plates: comparator input and off sampling switch, estimated
CTOPP    topp  vss  40f
CTOPN    topn  vss  40f
RTOPP    topp  vss  1G
RTOPN    topn  vss  1G

.control
* pd edge, just before it, entry settled, end of hold, current window
let time_pd     = 1u
let time_before = time_pd - 10n
let time_start  = time_pd + 0.2u
let time_end    = time_start + 50u
let time_window = time_end - 10u

save v(vdd) v(pd) v(vref_pin) v(vrefh) v(vrefr)
save @n.xref.xhold.nsg13_lv_pmos[ise] @c.xref.cwvrefh[i]
save @c.xref.xdecap1.c1[i] @c.xref.xdecap2.c1[i] @c.xref.xdecap3.c1[i] @c.xref.xdecap4.c1[i] @c.xref.xdecap5.c1[i] @c.xref.xdecap6.c1[i] @c.xref.xdecap7.c1[i] @c.xref.xdecap8.c1[i]
save @c.xref.xdecap9.c1[i] @c.xref.xdecap10.c1[i] @c.xref.xdecap11.c1[i] @c.xref.xdecap12.c1[i] @c.xref.xdecap13.c1[i] @c.xref.xdecap14.c1[i] @c.xref.xdecap15.c1[i] @c.xref.xdecap16.c1[i]
save @c.xref.xdecap17.c1[i] @c.xref.xdecap18.c1[i] @c.xref.xdecap19.c1[i] @c.xref.xdecap20.c1[i] @c.xref.xdecap21.c1[i] @c.xref.xdecap22.c1[i] @c.xref.xdecap23.c1[i] @c.xref.xdecap24.c1[i]
save @c.xref.xdecap25.c1[i] @c.xref.xdecap26.c1[i] @c.xref.xdecap27.c1[i] @c.xref.xdecap28.c1[i] @c.xref.xdecap29.c1[i] @c.xref.xdecap30.c1[i] @c.xref.xdecap31.c1[i] @c.xref.xdecap32.c1[i]
save @c.xref.xdecap33.c1[i] @c.xref.xdecap34.c1[i] @c.xref.xdecap35.c1[i] @c.xref.xdecap36.c1[i] @c.xref.xdecap37.c1[i] @c.xref.xdecap38.c1[i] @c.xref.xdecap39.c1[i] @c.xref.xdecap40.c1[i]
save @c.xref.xrailcap.c1[i] @c.xref.cwvrefr[i]

tran 50n 51.3u
wrdata droop.txt v(vrefh) v(vrefr)

* currents leaving vrefh, or vrefr for the CDAC drivers; positive discharges
* The header reverses source and drain as vrefr crosses vrefh, and the model
* then reports its terminal currents swapped, so its share is the balance of
* vrefh: what the hold switch and the capacitors do not carry. The CDAC's
* share is in turn the balance of vrefr, so no probe names a device inside a
* drawn block, whose extracted devices are renumbered.
let hold_out   = -@n.xref.xhold.nsg13_lv_pmos[ise]
let charging   = @c.xref.xdecap1.c1[i] + @c.xref.xdecap2.c1[i] + @c.xref.xdecap3.c1[i] + @c.xref.xdecap4.c1[i] + @c.xref.xdecap5.c1[i] + @c.xref.xdecap6.c1[i] + @c.xref.xdecap7.c1[i] + @c.xref.xdecap8.c1[i]
let charging   = charging + @c.xref.xdecap9.c1[i] + @c.xref.xdecap10.c1[i] + @c.xref.xdecap11.c1[i] + @c.xref.xdecap12.c1[i] + @c.xref.xdecap13.c1[i] + @c.xref.xdecap14.c1[i] + @c.xref.xdecap15.c1[i] + @c.xref.xdecap16.c1[i]
let charging   = charging + @c.xref.xdecap17.c1[i] + @c.xref.xdecap18.c1[i] + @c.xref.xdecap19.c1[i] + @c.xref.xdecap20.c1[i] + @c.xref.xdecap21.c1[i] + @c.xref.xdecap22.c1[i] + @c.xref.xdecap23.c1[i] + @c.xref.xdecap24.c1[i]
let charging   = charging + @c.xref.xdecap25.c1[i] + @c.xref.xdecap26.c1[i] + @c.xref.xdecap27.c1[i] + @c.xref.xdecap28.c1[i] + @c.xref.xdecap29.c1[i] + @c.xref.xdecap30.c1[i] + @c.xref.xdecap31.c1[i] + @c.xref.xdecap32.c1[i]
let charging   = charging + @c.xref.xdecap33.c1[i] + @c.xref.xdecap34.c1[i] + @c.xref.xdecap35.c1[i] + @c.xref.xdecap36.c1[i] + @c.xref.xdecap37.c1[i] + @c.xref.xdecap38.c1[i] + @c.xref.xdecap39.c1[i] + @c.xref.xdecap40.c1[i]
let charging   = charging + @c.xref.cwvrefh[i]
let decap_out  = -charging
let header_out = -hold_out - charging
let rail_charging = @c.xref.xrailcap.c1[i] + @c.xref.cwvrefr[i]
let cdac_out   = header_out - rail_charging
let rail_offset = v(vrefr) - v(vrefh)
let half_vdd    = v(vdd)[0]/2

* a failed measure keeps its sentinel
let sentinel        = -1e30
let pd_time         = sentinel
let vrefh_before    = sentinel
let vrefh_start     = sentinel
let vrefh_end       = sentinel
let hold_current    = sentinel
let header_current  = sentinel
let decap_current   = sentinel
let cdac_current    = sentinel
let rail_offset_end = sentinel

meas tran pd_time         when v(pd)=$&half_vdd rise=1
meas tran vrefh_before    find v(vrefh)    at=$&time_before
meas tran vrefh_start     find v(vrefh)    at=$&time_start
meas tran vrefh_end       find v(vrefh)    at=$&time_end
meas tran hold_current    avg  hold_out    from=$&time_window to=$&time_end
meas tran header_current  avg  header_out  from=$&time_window to=$&time_end
meas tran decap_current   avg  decap_out   from=$&time_window to=$&time_end
meas tran cdac_current    avg  cdac_out    from=$&time_window to=$&time_end
meas tran rail_offset_end find rail_offset at=$&time_end

if pd_time > sentinel and vrefh_start > sentinel and vrefh_end > sentinel
  let droop_mv = (vrefh_start - vrefh_end)*1e3
  echo "droop_mv = $&droop_mv"
end
if vrefh_before > sentinel and vrefh_start > sentinel
  let entry_mv = (vrefh_start - vrefh_before)*1e3
  echo "entry_mv = $&entry_mv"
end
if hold_current > sentinel
  let i_hold_na = hold_current*1e9
  echo "i_hold_na = $&i_hold_na"
end
if header_current > sentinel
  let i_header_na = header_current*1e9
  echo "i_header_na = $&i_header_na"
end
if decap_current > sentinel
  let i_decap_na = decap_current*1e9
  echo "i_decap_na = $&i_decap_na"
end
if cdac_current > sentinel
  let i_cdac_na = cdac_current*1e9
  echo "i_cdac_na = $&i_cdac_na"
end
if rail_offset_end > sentinel
  let rail_mv = rail_offset_end*1e3
  echo "rail_mv = $&rail_mv"
end
rusage
.endc

.end
