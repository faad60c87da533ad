* =============================================================================
* comparator.sp  PMOS-input dynamic comparator with NOR SR latch
* =============================================================================

.subckt comparator inp inn clk q qb vdd vss

* -----------------------------------------------------------------------------
* Clock inverter
* -----------------------------------------------------------------------------
* clkb low evaluates the preamp, high clears it
XMCLKP      clkb      clk       vdd       vdd       sg13_lv_pmos w=1u    l=0.13u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ light load
XMCLKN      clkb      clk       vss       vss       sg13_lv_nmos w=1u    l=0.13u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ fast tail turn-on

* -----------------------------------------------------------------------------
* Preamp
* -----------------------------------------------------------------------------
* A narrow tail limits the current at 0.2 V common mode, so the pair runs at a
* low overdrive and gains about 5 before the latch; at 0.6 V it drops little.
XMTAIL      tail      clkb      vdd       vdd       sg13_lv_pmos w=0.4u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ current limit
* The input n-well sits on the tail node, so the pair has no body effect.
XMINP       prep      inp       tail      tail      sg13_lv_pmos w=5u    l=0.3u   ng=2 as=1.7p   ad=0.95p  ps=11.36u pd=5.76u   $ 1.5 um2 offset; long channel, low threshold
XMINN       pren      inn       tail      tail      sg13_lv_pmos w=5u    l=0.3u   ng=2 as=1.7p   ad=0.95p  ps=11.36u pd=5.76u   $ 1.5 um2 offset; long channel, low threshold
XMCLEARP    prep      clkb      vss       vss       sg13_lv_nmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ clear
XMCLEARN    pren      clkb      vss       vss       sg13_lv_nmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ clear

* -----------------------------------------------------------------------------
* Latch
* -----------------------------------------------------------------------------
* The preamp outputs start at ground, so the latch needs no clocked foot.
XMLATCHS    setfoot   pren      vss       vss       sg13_lv_nmos w=3u    l=0.5u   ng=2 as=1.02p  ad=0.57p  ps=7.36u  pd=3.76u   $ 1.5 um2, offset over preamp gain
XMLATCHR    resetfoot prep      vss       vss       sg13_lv_nmos w=3u    l=0.5u   ng=2 as=1.02p  ad=0.57p  ps=7.36u  pd=3.76u   $ 1.5 um2, offset over preamp gain
XMCROSSNS   setb      resetb    setfoot   vss       sg13_lv_nmos w=2u    l=0.3u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 0.6 um2, offset
XMCROSSNR   resetb    setb      resetfoot vss       sg13_lv_nmos w=2u    l=0.3u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 0.6 um2, offset
XMCROSSPS   setb      resetb    vdd       vdd       sg13_lv_pmos w=1u    l=0.13u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ regeneration
XMCROSSPR   resetb    setb      vdd       vdd       sg13_lv_pmos w=1u    l=0.13u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ regeneration
XMCHARGES   setb      clk       vdd       vdd       sg13_lv_pmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ precharge
XMCHARGER   resetb    clk       vdd       vdd       sg13_lv_pmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ precharge
XMCHARGEFS  setfoot   clk       vdd       vdd       sg13_lv_pmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ precharge, no memory
XMCHARGEFR  resetfoot clk       vdd       vdd       sg13_lv_pmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ precharge, no memory

* -----------------------------------------------------------------------------
* Inverters
* -----------------------------------------------------------------------------
* Both latch nodes dip to about 0.5 V together before they split; a low
* threshold keeps set and reset from rising together. The inverters also
* hide the state of the NOR latch, whose load gave 3 mV of memory.
XMSETP      set       setb      vdd       vdd       sg13_lv_pmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ low threshold
XMSETN      set       setb      vss       vss       sg13_lv_nmos w=1u    l=0.13u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ low threshold
XMRESETP    reset     resetb    vdd       vdd       sg13_lv_pmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ low threshold
XMRESETN    reset     resetb    vss       vss       sg13_lv_nmos w=1u    l=0.13u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ low threshold

* -----------------------------------------------------------------------------
* NOR SR latch
* -----------------------------------------------------------------------------
* Set and reset are low while the clock is low, and then the latch holds.
XMQP1       qstack    reset     vdd       vdd       sg13_lv_pmos w=1.2u  l=0.13u  ng=1 as=0.408p ad=0.408p ps=3.08u  pd=3.08u   $ series pull-up
XMQP2       q         qb        qstack    vdd       sg13_lv_pmos w=1.2u  l=0.13u  ng=1 as=0.408p ad=0.408p ps=3.08u  pd=3.08u   $ series pull-up
XMQN1       q         reset     vss       vss       sg13_lv_nmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ clears q
XMQN2       q         qb        vss       vss       sg13_lv_nmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ hold
XMQBP1      qbstack   set       vdd       vdd       sg13_lv_pmos w=1.2u  l=0.13u  ng=1 as=0.408p ad=0.408p ps=3.08u  pd=3.08u   $ series pull-up
XMQBP2      qb        q         qbstack   vdd       sg13_lv_pmos w=1.2u  l=0.13u  ng=1 as=0.408p ad=0.408p ps=3.08u  pd=3.08u   $ series pull-up
XMQBN1      qb        set       vss       vss       sg13_lv_nmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ sets q
XMQBN2      qb        q         vss       vss       sg13_lv_nmos w=0.5u  l=0.13u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ hold

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
CWINP       inp       vss       1f     $ wire estimate
CWINN       inn       vss       1f     $ wire estimate
CWPREP      prep      vss       0.5f   $ wire estimate
CWPREN      pren      vss       0.5f   $ wire estimate
CWSETB      setb      vss       1f     $ wire estimate
CWRESETB    resetb    vss       1f     $ wire estimate
CWSET       set       vss       1f     $ wire estimate
CWRESET     reset     vss       1f     $ wire estimate
CWCLKB      clkb      vss       1f     $ wire estimate
CWQ         q         vss       2f     $ wire estimate
CWQB        qb        vss       2f     $ wire estimate

.ends comparator
