.. =============================================================================
.. datasheet.rst  Datasheet of the 10-bit 10 MS/s SAR ADC macro
.. =============================================================================

===============================================
flowburst-sar: 10-bit 10 MS/s SAR ADC datasheet
===============================================

1 Description
=============

The macro is a 10-bit, 10 MS/s differential successive-approximation ADC in
IHP SG13G2 for the monitor channels of an optical link. It converts in bursts
and is powered down between them. A reference hold circuit keeps the
reference decoupling charged while the shared reference buffer is off, so the
first conversion after wake-up is valid.

The input is sampled on the top plates of a capacitive DAC of 512 cap_cmim
units a side through bootstrapped NMOS switches. Each of the 11 decisions
lowers one bottom-plate group of one side from the reference rail to ground
(monotonic set-and-down switching), so the top plates only fall and the
comparator is a PMOS-input StrongARM with a NOR SR latch. The groups of 240,
128, 64, 40, 16, 8, 8, 4, 2 and 1 units give 10 bits with redundancy. A
150 MHz clock gives 15 cycles a conversion. The sequencer is synthesisable
SystemVerilog.

2 Block diagram
===============

The signal path is sketched below.

::

   VINP --[bootstrap_switch]--+-- TOPP --+                        +--> DOUT[9:0], DONE
                              | cdac     +--[comparator]-- Q, QB -+
   VINN --[bootstrap_switch]--+-- TOPN --+                        |
                                ^ bottom plates, drivers on VREFR |
   VREF --[reference_hold]--- VREFH (250 pF) --- header --- VREFR |
              ^ PD directly, HOLD_EN, RAIL_EN                     |
   CLK, RST_N, PD -------------------------------------> [sar_sequencer]

The blocks are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Content
   * - Sampling switch
     - circuits/bootstrap_switch.sp
     - cross-coupled bootstrapped NMOS switch, one a side
   * - CDAC
     - circuits/cdac.sp, layout/cdac.tcl
     - 512 units a side in ten groups and a dummy, one inverter driver a
       group on VREFR; drawn and extracted
   * - Comparator
     - circuits/comparator.sp
     - PMOS-input StrongARM with a current-limited tail and a NOR SR latch
   * - Reference hold
     - circuits/reference_hold.sp
     - PMOS hold switch from VREF to VREFH (about 30 ohm), 250 pF
       decoupling, PMOS header to VREFR with 5 pF
   * - Sequencer
     - rtl/sar_sequencer.sv
     - conversion timing, decision register, weights, power-down and wake-up
       sequences
   * - Model
     - model/sar_adc_model.sv
     - real-number model of the analog part around the same sequencer

3 Ports and interface
=====================

The macro has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
   * - VREF
     - analog in
     - 0.9 V from the shared reference buffer, off in power-down
   * - VINP, VINN
     - analog in
     - 0.6 V common mode, 0.15 to 1.05 V each
   * - CLK
     - in
     - 150 MHz, 15 cycles a conversion; may stop in power-down
   * - RST_N
     - in
     - asynchronous reset of the sequencer, active low
   * - PD
     - in
     - power-down, active high, asynchronous
   * - DOUT[9:0]
     - out
     - offset-binary code, updated once a conversion
   * - DONE
     - out
     - one-cycle strobe when DOUT is new

The macro requires the following of the system around it.

.. list-table::
   :header-rows: 1

   * - Requirement
     - Value
   * - VREF valid after PD rises
     - at least 10 ns
   * - VREF within 1 mV of 0.9 V after PD falls
     - at most 20 ns
   * - CLK high and low halves
     - each at least 3.25 ns (49 to 51 % duty cycle at 150 MHz)
   * - CLK running after PD rises
     - at least 8 cycles, for the park sequence
   * - RST_N falling
     - only at power-up, before VREF and the inputs are applied, or when PD
       has been high for at least 8 CLK cycles with CLK running
   * - RST_N rising
     - at any time while PD is high; with PD low it starts a wake-up
   * - Input source
     - the benches drive each input through 100 ohm with 0.5 pF at the pin,
       and VREF through 200 ohm with 2 pF

4 Operation
===========

4.1 Conversion
--------------

A conversion takes 15 clock cycles. SAMPLE is high from cycle 0 to the middle
of cycle 3, and its falling edge is the sampling instant. In cycle 4 + k the
comparator evaluates decision k in the high half, one register captures its
output at the falling edge, and the group named by the decision is lowered on
the side that it names. At the falling edge of cycle 14 the bottom plates
return to the reference rail. DOUT and DONE change at the start of the next
conversion's cycle 0. The decisions, their groups, their output weights and
the error that later decisions absorb are given below.

The hold switch is open from the falling edge of cycle 6 to that of cycle 14,
so the reference pin does not recharge the rail while decisions 3 to 10 are
made, of which only 4 and 5 have redundancy. Through those
decisions the rail moves only by the charge of the groups that fall there,
0.45 to 1.16 mV at tt by a capacitive-network analysis of the extracted CDAC
and the 250 pF rail (not a sign-off figure). The pin returns a conversion's
charge in the seven cycles the switch is closed, so part of it is left for the
next conversion, whose gain it lowers by about 1.1 LSB at full scale after a
code near mid-scale (same analysis).

.. list-table::
   :header-rows: 1

   * - Decision
     - Group lowered (units)
     - Weight (LSB)
     - Tolerance (LSB)
   * - 0
     - 240
     - 480
     - 31.5
   * - 1
     - 128
     - 256
     - 15.5
   * - 2
     - 64
     - 128
     - 15.5
   * - 3
     - 40
     - 80
     - 0
   * - 4
     - 16
     - 32
     - 7.5
   * - 5
     - 8
     - 16
     - 7.5
   * - 6
     - 8
     - 16
     - 0
   * - 7 to 9
     - 4, 2, 1
     - 8, 4, 2
     - 0
   * - 10
     - none
     - 1
     - 0

DOUT is the sum of the weights of the decisions that found TOPP above TOPN.
Code 512 is the middle of the range. The code's full scale is the DAC range
of section 5.3, about 1.72 mV differential a code.

4.2 Power-down and wake-up
--------------------------

PD opens the hold switch and the header at once, through gates that it
drives directly. The sequencer aborts a conversion in progress without DONE,
tracks for one cycle, lowers the bottom plates to VSS in four steps with
SAMPLE high, and then opens the sampling switches. VREFH floats on its
250 pF decoupling while the reference pin is off. After PD falls, the
synchroniser and three cycles of waiting for the pin close the header, and
the hold switch half a cycle later, the plates are restored in five steps with SAMPLE high, and
32 cycles of recharge follow before the first conversion. The first DONE
comes about 59.5 cycles (397 ns) after PD falls.

5 Results
=========

The table below gives every row of the sign-off at each corner. tt is
1.2 V and 27 C, ss_cold is 1.14 V and -20 C with the passives at their
worst-case corner, and ff_hot is 1.26 V and 95 C with the passives at their
best-case corner; rows taken at 95 C run every corner at that temperature.
Unless a row names another run, every figure comes from one whole sign-off
run (the clean-clone .ci/run of 25 December 2026). "Extracted CDAC" means that the CDAC is the extracted layout
and every other analog block its transistor schematic, with the sequencer's
RTL in ngspice's d_cosim, with the routed sequencer's delays at its pins.
The table's figures come from that run, with the rail isolated from the
pin through decisions 3 to 10, 250 pF on VREFH, the CDAC with 487 fF of
bottom-plate coupling a side and the model with the rail as a capacitance
network. Section 5.2 (power by part) comes from the same run; the detail of
sections 5.1, 5.3 and 5.4 (step and droop, wake-up codes, spectrum and
linearity) and the plots come from a clean-clone run of 24 December 2026,
before those changes, unless a figure there names a later run, and were not
redone.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 24

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
   * - conversion_typ, code error, six DC inputs
     - at most 1.5 LSB
     - 1.226
     -
     -
     - extracted CDAC
   * - conversion_corners, code error
     - at most 3 LSB
     - 1.226
     - 1.925
     - 1.593
     - extracted CDAC
   * - comparator_offset, mean and 3 sigma of 30 samples
     - within 15 mV
     - 8.12
     -
     -
     - schematic
   * - wakeup, first code after 50 us of power-down, 95 C
     - at most 3 LSB
     - 3
     - 3
     - 2
     - extracted CDAC
   * - droop over 50 us, 95 C, VDD 1.14 and 1.26 V, PD with no conversion
       in progress (droop bench)
     - at most 0.9 mV
     -
     -
     - 0.117, -0.200
     - extracted CDAC
   * - pd_current (stretch), 95 C
     - at most 2 uA
     - 0.106
     - 0.020
     - 0.568
     - extracted CDAC
   * - analog_power (stretch)
     - at most 0.7 mW
     - 0.0766
     -
     -
     - extracted CDAC
   * - sndr, near-Nyquist sine
     - at least 54 dB
     - 54.52
     - 54.61
     - 54.26
     - model
   * - sndr_stretch
     - at least 57 dB
     - 54.52
     - 54.61
     - 54.26
     - model, missed
   * - dnl_min (own row), narrowest code less 1 LSB
     - at least -0.9 LSB
     - -0.549
     - -0.549
     - -0.548
     - model's ramp
   * - dnl_max (own row), widest code less 1 LSB
     - at most 0.75 LSB
     - 0.483
     - 0.481
     - 0.549
     - model's ramp
   * - inl_max (own row), end-point INL
     - at most 2 LSB
     - 1.571
     - 1.597
     - 1.536
     - model's ramp
   * - model_match, six DC inputs
     - at most 1 LSB
     - 0
     - 0
     - 1
     - model against extracted CDAC
   * - logic_bench, failed checks
     - 0
     - 0
     -
     -
     - RTL and model
   * - logic_reset, unknown outputs
     - 0
     - 0
     -
     -
     - RTL
   * - route_violations
     - 0
     - 0
     -
     -
     - routed sequencer
   * - slack_slow, 5 % derate
     - at least 0 ns
     - 0.143
     -
     -
     - routed sequencer
   * - slack_fast, 5 % derate
     - at least 0 ns
     - 0.096
     -
     -
     - routed sequencer
   * - logic_power (stretch), 150 MHz
     - at most 0.7 mW
     - 0.463
     -
     -
     - routed sequencer
   * - total_power_mw (goal), analog and logic
     - at most 0.7 mW
     - 0.540
     -
     -
     - extracted CDAC, routed sequencer
   * - top_plate_low (own row), 95 C
     - at least -0.25 V
     - 0.033
     - 0.052
     - 0.019
     - extracted CDAC
   * - top_plate_high (own row), 95 C
     - at most 1.14 V
     - 1.115
     - 1.108
     - 1.125
     - extracted CDAC
   * - reset_plate_low (own row), 95 C
     - at least -0.25 V
     - -0.054
     - -0.033
     - -0.070
     - extracted CDAC
   * - reset_plate_high (own row), 95 C
     - at most 1.14 V
     - 1.035
     - 1.034
     - 1.035
     - extracted CDAC
   * - decide (own row), 0.88 mV at 0.2 V common mode
     - at most 2.2 ns
     - 1.39
     - 1.71
     - 1.21
     - schematic
   * - decide_cm06 (own row), 55 mV at 0.6 V common mode
     - at most 2.2 ns
     - 1.02
     - 2.01
     - 0.69
     - schematic
   * - cdac_settle (own row of the CDAC)
     - at most 0.25 LSB
     - 0.0017
     - 0.0026
     - 0.0026
     - extracted CDAC, routed delays

The own rows decide_mid (1.40, 1.72 and 1.22 ns, at most 2.2 ns),
comparator_window (2.72 ns, at least 2.58 ns) and dac_settle_window
(2.84 ns, at least 2.5 ns) are in section 6. The whole-circuit rows
and cdac_settle take the routed sequencer's delays at its pins.

5.1 Reference hold step and droop
---------------------------------

When PD opens the hold switch, its charge injection lifts VREFH by a hold
step, and the droop then follows over 50 us of power-down. The droop bench
enters power-down with no conversion in progress: every bottom plate is on
VSS, HOLD_EN and RAIL_EN are high, and the VREF source turns to 0 V behind
its 200 ohm 10 ns after PD rises. The droop row measures from 200 ns after
PD rises; the step and the droop are given side by side below (droop bench,
ff_hot at 95 C, extracted CDAC, the clean-clone .ci/run of 24 December
2026). The wake-up row covers both, since the first code after power-down
sees the sum. PD may also rise during a conversion, while the hold switch is
open and the decisions have drawn VREFR down; the droop then starts from
that rail, and the droop bench does not cover it.

.. list-table::
   :header-rows: 1

   * - VDD
     - Hold step at entry (mV)
     - Droop over 50 us (mV)
   * - 1.14 V
     - +1.75
     - 0.032
   * - 1.26 V
     - +1.83
     - -0.182 (a rise)

.. image:: plots/droop.png

The codes that follow each of three power-downs of 50 us at 95 C are plotted
below against the mean of their last three (wakeup bench, the clean-clone .ci/run of 24 December 2026).

.. image:: plots/wakeup_codes.png

5.2 Power
---------

The power at 10 MS/s, typical corner and 27 C, is given by part below, from
the clean-clone .ci/run of 25 December 2026. The analog parts come from the
power bench (whole circuit, extracted CDAC, over the last ten of twelve
conversions), and the sequencer's from the flow's power report on the
routed netlist at the typical library corner with the activity of 40
conversions.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (uW)
     - Source
   * - Analog from VDD at 1.2 V (48.5 uA), comparator and switches included
     - 58.2
     - power bench
   * - Reference from VREF at 0.9 V (20.4 uA)
     - 18.4
     - power bench
   * - Sequencer, routed, 150 MHz
     - 463
     - flow bench
   * - Total, analog and logic (total_power_mw)
     - 540
     - at most 700 uW

The total of 0.540 mW is within the specification's 0.7 mW.

5.3 Input range
---------------

The top-plate parasitic attenuates the DAC's range by the range gain
C_T / (C_T + C_p), and the reference at the sampling instant sets its scale,
so the differential full scale is VREFR x C_T / (C_T + C_p). The table below
gives the figures of the model's block runs at each corner (model_sndr
bench, extracted CDAC with the comparator in reset and both switches off,
`signoff sim`).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - C_T, all groups and the dummy (fF)
     - 2239.1
     - 2435.3
     - 2043.0
   * - C_p, top-plate parasitic (fF)
     - 48.8
     - 48.6
     - 48.1
   * - Range gain
     - 0.9787
     - 0.9804
     - 0.9770
   * - VREFR at the sampling instant (mV)
     - 897.3
     - 896.7
     - 897.7
   * - Differential full scale (V)
     - +-0.878
     - +-0.879
     - +-0.877

The six test inputs reach 0.85 V, which leaves about 27 mV of range beyond
them for the comparator's offset (7.3 mV for the mean and 3 sigma at tt).

5.4 Dynamic performance
-----------------------

The real-number model (model/sar_adc_model.sv) runs the same sequencer RTL
around a capacitance network of both CDAC sides and the reference rail. Each
top plate keeps its charge from the sampling instant, and each bottom plate
sits on the rail or on ground. The rail and the plates on it form one node,
whose charge changes only through the hold switch; HOLD_EN from the
sequencer joins it to the reference pin, 200 ohm and 2 pF as on the
benches. A falling plate takes its charge to ground, so the rail pays for
its coupling to the plates still raised. The switches add the sampling gain
and offset, and the comparator its offset, noise and decision time, with
kT/C at sampling. Every parameter comes from block runs at the corner made
by the model's own benches, listed in the table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - Top-plate coupling of each group and the dummy, top-plate parasitic
     - AC, extracted CDAC side with the comparator in reset and both switches off
   * - Bottom plates to ground and to the rail, coupling between bottom plates
     - AC on one extracted side with no group, each group and each pair on the
       rail; a transient that lowers the groups one after another and raises
       them together
   * - Rail decoupling, hold-switch resistance, charge of the switch's edges
     - AC and transient of the reference hold
   * - Sampling gain and offset
     - Both switches onto both extracted sides at seven DC inputs
   * - Comparator offset, noise estimate, decision time
     - Comparator on 2.1 pF, ramp, .noise with the input stage frozen, and
       0.88 mV either side of the threshold at 0.2 V common mode

A block run of both extracted CDAC sides, the switches, the comparator and
the reference hold, with the sequencer's HOLD_EN and the model's decisions
for +0.85, -0.85, +0.60, -0.50, +0.07, +0.72 and -0.30 V in a row, checks the
rail. The figures below are from the model (`signoff sim` of model_sndr at
each corner). The sine has 4096 conversions at bin 2039 (4.978 MHz) and -1
dBFS with noise on (seed 1); DNL and INL come from a ramp of 16 conversions
a code with noise off.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR (dB)
     - 54.52
     - 54.61
     - 54.26
   * - ENOB (bits)
     - 8.765
     - 8.780
     - 8.721
   * - SFDR (dB)
     - 57.0
     - 56.8
     - 57.1
   * - Narrowest code less 1 LSB (LSB)
     - -0.549
     - -0.549
     - -0.548
   * - Widest code less 1 LSB (LSB)
     - 0.483
     - 0.481
     - 0.549
   * - Largest INL (LSB)
     - 1.571
     - 1.597
     - 1.536
   * - Sampling gain
     - 0.99860
     - 0.99876
     - 0.99849
   * - Bottom-plate coupling of a side (fF)
     - 487.4
     - 487.4
     - 487.3
   * - Rail decoupling (pF)
     - 256.2
     - 281.6
     - 230.8
   * - Hold switch (ohm)
     - 24.6
     - 29.5
     - 20.0
   * - Decision time, 0.88 mV at 0.2 V common mode (ns)
     - 1.385
     - 1.703
     - 1.211
   * - Comparator noise, estimate (uV rms)
     - 437
     - 385
     - 508
   * - VREFR move from decision 3 to 10, rail check's block run (mV)
     - 1.17
     - 1.13
     - 1.19
   * - Model's VREFR less the block run's, decisions 3 to 10 (mV)
     - 0.32
     - 0.46
     - 0.22

The comparator noise estimate is above the plan's 350 uV. With the hold
switch open from decision 3 to decision 10, VREFR still moves by up to 1.19
mV in that span, since each falling group draws on the rail through its
coupling to the plates still raised; the model's ramp has no missing code.
The largest difference between the model's VREFR and the block run's is
that of the first conversion at ss_cold, which the model makes after its
wake-up and the block run from its operating point. The spectrum and the
ramp's DNL and INL at tt below come from the clean-clone run of 24 December
2026, with the earlier model that took VREFR at each decision from one +0.85
V conversion, and were not redrawn.

.. image:: plots/spectrum.png

.. image:: plots/linearity.png

6 Sequencer
===========

The sequencer (rtl/sar_sequencer.sv) counts 15 cycles a conversion and runs
the park, sleep and wake-up sequences of section 4.2. Each decision is taken
by a pair of registers, one for each side, whose D pins take Q and its
inverse with no other logic and whose clock is gated to that decision's
falling edge alone. The pairs are cleared through their reset pins by one
register, each DAC output is one gate after its pair, and the code is taken
from the DAC state, counting half a group's weight where a group is on the
same rail on both sides, so a late Q cannot set the code apart from the DAC.
The falling-edge clock gates are plain gates of the inverted clock with
enables from rising-edge registers; the comparator clock gate and the park
and wake-up gates are latches reset by RST_N, so every output is known in
reset with CLK held high or low. The table below gives its figures; the
routed ones come from a `signoff sim` run of the flow bench on the sources
of the clean-clone .ci/run of 25 December 2026, and its slack, windows and
power equal that run's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - From
   * - Failed checks of the self-checking bench (8 466 986 checks)
     - 0
     - 0
     - RTL and model, Icarus, `make logic_bench`
   * - Outputs unknown after reset (PD high and low, CLK high, low and running)
     - 0
     - 0
     - RTL, Icarus, the clean-clone .ci/run of 24 December 2026
   * - Cells, cell area
     - 514 cells, 8297 um2 in a 12 576 um2 core
     -
     - routed, flow bench, `signoff sim` of 25 December 2026
   * - Detailed-route and antenna violations
     - 0
     - 0
     - routed, flow bench, `signoff sim` of 25 December 2026
   * - Worst slack, slow library corner (1.08 V, 125 C), 5 % derate
     - +0.143 ns (setup); hold +0.233 ns
     - at least 0
     - routed, flow bench, `signoff sim` of 25 December 2026
   * - Worst slack, fast library corner (1.32 V, -40 C), 5 % derate
     - +0.576 ns (setup); hold +0.096 ns
     - at least 0
     - routed, flow bench, `signoff sim` of 25 December 2026
   * - Comparator window, slow library corner
     - 2.72 ns
     - at least 2.58 ns (own row)
     - routed, flow bench, `signoff sim` of 25 December 2026
   * - CDAC settling window, slow library corner
     - 2.84 ns
     - at least 2.5 ns (own row)
     - routed, flow bench, `signoff sim` of 25 December 2026
   * - Power at 150 MHz, typical library, activity of 40 conversions
     - 0.463 mW (sequential 0.193, clock network 0.205, combinational
       0.065 mW)
     - 0.7 mW (stretch row); 0.7 mW with the analog power (goal)
     - routed, flow bench, `signoff sim` of 25 December 2026

The flow's constraints state what the analog blocks need. CMP_CLK is a
generated clock on its port. Q is timed from CMP_CLK rising with the macro's
CMP_CLK buffer, the comparator's 2.2 ns and Q's buffer (a buf_4) as its
input delay (2.58 ns at the slow library), and captured at the falling edge
of a high half shortened to 3.25 ns. SAMPLE and the DAC outputs are timed
against the next CMP_CLK rise less the CDAC's 2.5 ns of settling, which
cdac_settle shows at the slow-hot crossing with the drivers 1.5 times wider.
The registers that take Q and drive the DAC outputs have falling-edge gates
of their own with no clock tree and sit fixed beneath the comp_q pin, so
that the logic takes about 1.1 ns of the period at the slow library. The
whole-circuit benches and cdac_settle take the routed delays at the
sequencer's pins (slow library for ss_cold, typical for tt, fast for
ff_hot), so every conversion, wake-up and
power-down figure above is judged with the logic as it is routed.

The self-checking bench runs the sequencer with the real-number model in
Icarus through codes across the range, a forced wrong early decision that
later decisions repair, PD in every cycle of a conversion and every state of
park, sleep and wake-up, PD edges at 40 and 400 ps either side of both edges
of every conversion and wake-up cycle, CLK stopped through power-down, RST_N
across the PD fall, 3 ns PD pulses and every state of the decision pairs. It
counts each gated clock's ticks against the planned sequence, checks that no
DAC output pulses for less than a cycle under any order of the register
changes at an edge, checks HOLD_EN and RAIL_EN cycle by cycle and, at every
DONE, that the code equals the weights of the DAC state that the conversion
left.

7 Layout
========

The CDAC side is drawn by a Magic script from the kit's cap_cmim and MOSFET
generators and is the one drawn block. Its cell measures 114.04 x 100.41 um
and holds 512 units on a pitch of 3.28 by 3.52 um in an array of 32 by 16,
every group common-centroid about the array's centre, inside a ring of
100 grounded dummy units, with the ten drivers along the lower edge. The
kit's KLayout DRC deck finds no error and LVS matches (signoff/cdac.toml,
`signoff run --only drc,lvs`). The extraction gives 29.4 fF from a top plate
to VSS and 487 fF of coupling between the bottom plates of different groups
of a side; tracks of different groups on one layer stand at least 1.44 um
apart, on Metal1 to Metal3, and plates 0.72 um apart in a column.

.. image:: plots/cdac_layout.png

8 Open items
============

The sign-off's pending list (signoff/pending) holds every figure not met,
with its reason. The main items are listed below.

- Reference ripple: VREFR moves by up to 1.19 mV from decision 3 to
  decision 10, and the model's SNDR of 54.26 to 54.61 dB stands 0.3 to 0.6
  dB above the 54 dB row; with the rail held at VREF the model gives 58.4 dB
  at tt (section 5.4).
- Start from an empty VREFH: the 32 wake-up cycles leave the rail several
  mV low into the first conversions after power-up at ss_cold; no row
  covers it.
- Rail memory: a conversion's charge is not all returned before the next
  conversion's decisions, so the previous code shifts the gain by up to
  about 1.1 LSB at full scale (analysis, section 4.1), and the first code
  after wake-up, which starts from a recharged rail, meets its row at the
  limit (3, 3 and 2 LSB at tt, ss_cold and ff_hot).
- Budgets of the plan that the blocks miss, each within its row: comparator
  noise, input capacitance in evaluation and decision time at mid common
  mode, reference current, whole-circuit CPU time and sampling-switch edge
  voltages.
