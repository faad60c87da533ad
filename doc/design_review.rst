.. =============================================================================
.. design_review.rst  Review findings of the plan and their fixes
.. =============================================================================

=====================================
SAR ADC macro: design review findings
=====================================

1 Findings
==========

The plan was read against the specification before design work. Concrete cases
were worked through it as calculations and with small behavioural models of
the decision sequence and the reference network; no transistor simulation was
part of that review. The table
below lists each failing case, its severity, the fix taken into the design and
the test or run that covers it. "Later" marks a test that waits for a part not
built yet; each such part is listed in the sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A hold switch of 20 ohm and a header of 10 ohm need 375 to 750 um of
       PMOS, which leaks 3 to 30 nA at ff, 95 C, 1.14 V (1.6 to 15 mV of droop).
       Bottom plates left on VREFR drain the rail, so the header sees 0.9 V.
     - blocker
     - Hold switch and header sized for off-current (36 um and 120 um, body of
       the header on VREFH); bottom plates parked at VSS in power-down.
     - droop bench at ff_hot, 1.14 and 1.26 V, with each device's current
   * - R2
     - Offset from one code at 0 V and gain from one code at each end leave an
       ideal quantiser at gain 1.04 with 1.25 LSB of error.
     - major
     - Offset and gain from mean codes of four conversions at 1/8 and 3/8 LSB
       either side of 0 V and both ends.
     - unit tests of the code-error measurement; conversion rows
   * - R3
     - A model without the range gain and the reference seen during decisions
       misses transistor codes at 0.85 V by about 6 LSB.
     - major
     - The model takes the top-plate parasitic and the loaded reference from
       block runs.
     - model_match row (met at tt and ss_cold, open at ff_hot) and the model's
       unit test at 0.85 V
   * - R4
     - Decision 0 at 0.6 V common mode leaves the PMOS pair little headroom at
       ss_cold; a NAND latch behind outputs that reset low holds nothing.
     - major
     - Input pair with its well on its common source and a longer channel; NOR
       SR latch; a conversion input at +0.07 V.
     - comparator bench (decide_cm06_ns at ss_cold); conversion rows
   * - R5
     - With 4 % top-plate parasitic the range is 0.861 V, and +0.85 V can clip
       with the 15 mV offset that the offset row allows.
     - minor
     - Top-plate parasitic at most 3 %; offset sigma at most 3.3 mV and mean at
       most 1 mV.
     - conversion rows; a model run with 15 mV of offset at the ends is not
       made yet
   * - R6
     - Closing the hold switch at cycle 0 of the first conversion shares the
       discharged rail into the decoupling; codes at 0.72 V miss by 5 LSB.
     - major
     - Close once the pin is back (synchroniser and 3 cycles), restore the
       bottom plates, recharge for WAKE_CYCLES (32) before the first conversion.
     - wakeup bench with -0.72, +0.72 and +0.85 V at every corner
   * - R7
     - SAMPLE parked high through power-down lets the boost capacitor leak; the
       first sample after 50 us is wrong by hundreds of mV.
     - major
     - SAMPLE low in power-down, so the boost capacitors charge.
     - wakeup bench prints TOPP at the first sampling instant
   * - R8
     - With CLK stopped through power-down the synchroniser never sees PD, and
       the hold switch closes before the pin is back.
     - major
     - PD and RST_N preset the synchroniser and the wake-up counter
       asynchronously, with HOLD_EN and RAIL_EN low.
     - wakeup bench (clock stopped); logic bench (CLK stopped, RST_N across
       the PD fall, HOLD_EN cycle by cycle) and reset test
   * - R9
     - The plan assumed a 20 ns delay between PD and the reference turning
       off; with VREF falling at PD, VREFH loses 20 to 40 mV.
     - minor
     - VREF valid at least 10 ns after PD rises is the macro's interface
       requirement; the hold switch opens from PD directly.
     - droop and wakeup benches turn VREF off 10 ns after PD; the wakeup
       bench's parameter vref_off_delay=0 gives the excluded case (a run
       outside CI)
   * - R10
     - A 50 us wake-up run with a running 150 MHz clock costs about 7 minutes
       of CPU a corner.
     - major
     - The clock stops through power-down; circuit faults aim at short benches.
     - analysis time in every bench log and in the README
   * - R11
     - Over 30 fixed samples a true offset sigma of 4 mV fails the 15 mV row
       6.5 % of the time.
     - major
     - Offset sigma at most 3.3 mV and mean at most 1 mV.
     - comparator_offset row, 30 samples
   * - R12
     - The reference charge is 0.85 to 1.4 pC a conversion (11.4 uA), not
       9 uA.
     - minor
     - Budgets restated with 11.4 uA and the 150 ohm hold switch.
     - power bench prints the VREF current apart
   * - S1
     - Power-down entry moves every bottom plate from VREFR to VSS with the
       sampling switches off, so a top plate falls by up to 0.87 V, below
       ground, and the cross-coupled dummy sees about 1.65 V.
     - major
     - The sequencer parks with SAMPLE high: one cycle of tracking, then the
       groups step down (240, 128, 64 with 40, the rest), then SAMPLE falls.
       Wake-up restores the plates with SAMPLE high, at most 128 units net a
       cycle (128; 64 with 40; the rest; 240 up with 128 down; 128). CLK
       must run for 8 cycles after PD rises.
     - own rows top_plate_low and top_plate_high on the wakeup bench, at every
       corner and 95 C
   * - S2
     - No timing budget joins the routed sequencer to the comparator and
       CDAC, so a late CMP_CLK or Q captures the previous decision unseen.
     - major
     - A half-cycle budget (section 2) sets the bridge delays of the
       whole-circuit benches; the same figures become flow constraints.
     - conversion and wakeup benches; the flow's constraints and the slack
       rows (open)

2 Timing budget between the sequencer and the analog blocks
===========================================================

The high half of CLK (3.33 ns) holds the comparator's evaluation, and the low
half holds the CDAC's settling. The budget below divided each half, and the
whole-circuit benches first took its figures as their bridge delays. It
counted from the CLK pin, which the clock tree alone overran (W1, section
4); the benches now take the routed sequencer's delays, and the flow bench
prints the comparator's and the CDAC's windows.

.. list-table::
   :header-rows: 1

   * - Path
     - Budget (ns)
   * - CLK pin to CMP_CLK at the comparator (logic, gate and buffer)
     - 0.40
   * - Comparator decision at ss_cold
     - 2.50
   * - Q to the capturing register, with setup
     - 0.35
   * - Margin in the high half
     - 0.08
   * - CLK falling edge to DACP and DACN at the drivers
     - 0.40
   * - CDAC settling in the low half
     - 2.93

The routed sequencer now splits the period as in the table below, at the slow
library corner with 5 % derate and each CLK half at 3.25 ns (flow bench on
this tree, routed). Each window is an own row that holds its block's budget.

.. list-table::
   :header-rows: 1

   * - Path
     - Time (ns)
   * - Comparator window, CMP_CLK leaving the sequencer to the latest Q
       still captured
     - 2.69
   * - of it, the comparator's decide rows
     - 2.20
   * - of it, the macro's CMP_CLK and Q buffers
     - 0.38
   * - CDAC window, latest DAC output to the next CMP_CLK
     - 2.85
   * - of it, CDAC settling (cdac_settle at the slow-hot crossing)
     - 2.50
   * - Logic: duty-cycle loss, setup, clock-to-Q, DAC gate and derate
     - 1.13

3 Findings of the first whole circuit
=====================================

The whole circuit on the schematic, with the sequencer in d_cosim, was read
and simulated at ss_cold after it first converted at every corner, with the
top plates, VREFR, VREFH, CMP_CLK and Q saved. Two statements of the plan's
review do not hold on the transistors: DAC settling within the half cycle (V2)
and a reference ripple of about 0.35 mV rms (V3). The table below lists each
finding, its fix and its test; "later" marks a test that waits for a part
listed in the sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The comparator is a double-tail dynamic comparator, not the specified
       PMOS-input StrongARM with an SR latch.
     - major
     - A StrongARM with a current-limited tail, a tail boost timed by the
       drains or by the input common mode, and larger input and latch
       devices. The input pair's well is on VDD rather than on its common
       source (R4), since the boost holds the common source near VDD at
       0.6 V (design notes, section 2).
     - comparator_offset row on the StrongARM; decide_ns and decide_cm06_ns
       printed by the comparator bench at every corner
   * - V2
     - With the driver PMOS equal to the NMOS, on the 0.9 V rail with its body
       on VDD, the 128 group's bottom plate is kicked from 0.9 V to 0.21 V
       when the 240 group falls at ss_cold, and the differential top plate is
       16.8 mV (9.5 LSB) off at decision 1.
     - major
     - Driver PMOS sized for the NMOS's time constant.
     - cdac_settle row of the CDAC configuration, on the drawn CDAC, at every
       corner
   * - V3
     - VREFH falls 6 mV in a conversion and VREFR dips to 887 mV at the 240
       group's switch, at ss_cold.
     - minor
     - The model takes VREFR at each decision from a block run.
     - cdac_settle prints VREFR at each decision; the model takes it per
       decision (model_match and sndr rows)
   * - V4
     - The droop figure leaves out the +1.8 mV hold step at power-down entry.
     - minor
     - Entry step and droop are printed side by side (entry_mv, droop_mv); the
       wake-up row covers both.
     - droop bench; datasheet, section 5.1
   * - V5
     - Project documents said that cases were worked "by hand".
     - minor
     - Documents say what was read or simulated.
     - reading of doc/ and README
   * - V6
     - Decks included the standard cells by one machine's absolute path.
     - minor
     - The include is dropped; the sign-off supplies the kit's cells.
     - every bench run by the sign-off
   * - V7
     - No whole-circuit mismatch run: the conversion row has seen only
       nominal capacitors.
     - minor
     - A make target runs 8 fixed seeds at tt, with the result recorded.
     - make mismatch, recorded in the README (section 6.2): 8 samples at tt,
       one of them at 1.906 LSB, above the typical limit, listed as open
   * - V8
     - The decision is captured by several registers; after synthesis a late
       Q can switch both DAC sides, neither, or leave the code out of step
       with the DAC.
     - major
     - One register (decision_bits) samples Q at each decision's falling
       edge; both DAC sides and the code derive from it. The N side can show
       a runt as wide as the skew of two registers launched by the same edge.
     - logic bench (code equal to the DAC state plus decision 10 at every
       DONE); the flow times the Q path to decision_bits
   * - V9
     - The benches give the comparator about 0.3 ns more than its budget; no
       CLK duty cycle is required; decision times gate nothing.
     - major
     - Q reaches the sequencer through a 0.40 ns bridge (the budget's
       0.35 ns and the 0.05 ns that the CLK pin's bridge adds to the
       capturing register's clock); the README requires CLK halves of at
       least 3.25 ns; decide_ns and decide_cm06_ns are own rows at every
       corner, at most 2.5 ns.
     - own rows decide and decide_cm06; conversion rows at every corner with
       the budgeted delays
   * - V10
     - RST_N with PD while tracking parks every bottom plate at once with
       SAMPLE low; TOPP heads for -0.7 V at -0.85 V input.
     - major
     - Interface requirement: RST_N falls only at power-up, or when PD has
       been high for at least 8 CLK cycles with CLK running; park has then
       put every plate on VSS, the reset value, so reset steps nothing. An
       asynchronous reset must give known outputs with CLK stopped, so it
       cannot follow the park sequence itself.
     - pd_current bench: PD rises while tracking -0.85 V and RST_N falls nine
       cycles later; own rows reset_plate_low and reset_plate_high at every
       corner at 95 C
   * - V11
     - A PD pulse shorter than a cycle lets HOLD_EN rise for one cycle while
       the VREF pin may be off.
     - minor
     - HOLD_EN and RAIL_EN are held low while the synchroniser holds PD.
     - logic bench, 3 ns PD pulses in cycles 1, 6, 14 and in wake-up
   * - V12
     - PD rising next to the edge that ends cycle 14 gives runt DONE and
       output-clock pulses; clock-gate latches have no reset.
     - minor
     - A flag taken at the falling edge that captures decision 10 drives DONE
       and the output register's clock gate, and PD does not clear it: PD
       before that edge aborts the conversion, PD after it lets DONE run its
       whole cycle. The comparator clock gate's enable is made of registers
       alone. RST_N resets every clock-gate latch.
     - reset test with CLK held high; logic bench with PD stepped by 20 ps
       across the edge that ends cycle 14

4 Findings of the whole specification built
===========================================

The landing that built every row of the specification was read (netlists,
sequencer, model, flow constraints, benches), the routed sequencer was
queried with OpenSTA at its library corners, and whole-circuit decks were run
at tt and ss_cold on the extracted CDAC. The table below lists each finding,
its fix and its test. Findings W3, W4, W6 and W8 concern the reference rail
and the model, which were repaired after the sequencer's timing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The constraints counted every budget from CLK at the sequencer's pin,
       so the clock tree alone broke the 0.40 ns output budget, while the
       real comparator window (2.17 ns at the slow library) was reported as
       met. A conversion at ss_cold with that window gave -0.5 V 4.3 LSB off.
     - serious
     - CMP_CLK is a generated clock (-combinational) on the cmp_clk port.
       comp_q is timed from its rising edge with the macro's CMP_CLK buffer,
       the comparator's decision time and Q's buffer as input delay; SAMPLE
       and the DAC outputs are timed against the next CMP_CLK rise less the
       CDAC's settling time. The flow bench prints both windows and the
       routed delays, and the whole-circuit benches and cdac_settle take
       those delays (circuits/sequencer_timing.sp). The capture registers
       sit beneath comp_q on gates of their own, and the comparator and the
       CDAC are faster, so both windows hold their blocks' budgets.
     - slack_slow, slack_fast; own rows comparator_window and
       dac_settle_window on the flow bench; conversion rows at every corner
       with the routed delays
   * - W2
     - The routed sequencer drew 1.066 mW, most of it in 41 falling-edge
       registers clocked every cycle.
     - serious
     - Each decision's pair of registers takes Q at its decision alone and
       is cleared through its reset by one register; the falling-edge clock
       gates are plain gates of the inverted clock with enables from
       rising-edge registers, so only three latches remain; park and restore
       share one register clocked only in park and wake-up.
     - logic_power and the total_power_mw goal; logic bench counts each
       gated clock's ticks
   * - W3
     - VREFR recovers by 8.6 mV during a conversion, which moves the top
       plates at decisions without redundancy: missing codes on the model's
       and on a transistor ramp.
     - serious
     - The hold switch is open from the falling edge of cycle 6 to that of
       cycle 14, so the pin no longer recharges the rail through decisions 3
       to 10; the bottom-plate coupling is cut from 964 to 487 fF a side and
       the decoupling raised to 250 pF, so the draws of the groups that fall
       there move the rail by at most about 1.2 mV. The rail's memory of the
       previous conversion and the wake-up margin that this costs stand in
       the pending list (rail_memory).
     - own rows dnl_min, dnl_max and inl_max on model_sndr's ramp at every
       corner; transistor ramps through the regions that had missing codes
       (make ramps, README section 6.3)
   * - W4
     - model_match is 2 LSB at ff_hot; the model lacks the sampling gain and
       the code-dependent reference charge.
     - major
     - The model takes the sampling gain from a block run of both sampling
       switches, the rail as a capacitance network of both CDAC sides (with
       the bottom-plate coupling) recharged through the hold switch and the
       pin while HOLD_EN is high, and the comparator's decision time, each
       from block runs at the corner.
     - model_match at every corner; model_sndr prints the model's VREFR
       against a transistor block run of seven conversions
   * - W5
     - Each DAC output was the OR of two registers launched by one edge, so
       either side could show a runt.
     - minor
     - Each DAC output is one gate after its decision register, which it
       combines with the park and restore register; the two never move in
       opposite directions at one edge. The code is taken from the DAC
       state, so a late Q keeps code and DAC in step (V8).
     - logic bench: every order of the register changes at each edge into
       each output's gate, and no pulse shorter than a cycle
   * - W6
     - The pending item conversion_plus_06 blamed the comparator's input
       capacitance, which a probe did not support.
     - minor
     - The +0.6 V error follows the rail's code-dependent charge, which a
       capacitive-network analysis reproduces; the sampling gain (0.9986 at
       tt) is in the model.
     - conversion rows at every corner; pending item conversion_plus_06
   * - W7
     - The pending item bridge_delays misstated what the CDAC loses.
     - minor
     - Restated once the benches took the routed delays.
     - pending list
   * - W8
     - The comparator's noise estimate costs about 2.5 dB of SNDR.
     - minor
     - Not repaired: with the rail modelled as it moves, the model gives 54.3
       to 54.6 dB, and 55.3 dB at tt without the comparator's noise, so a
       quieter comparator alone does not reach 57 dB.
     - sndr_stretch (pending item comparator_noise)
   * - W9
     - At ss, 1.14 V and 95 C the comparator takes 2.57 ns for 0.88 mV, over
       its 2.5 ns row.
     - major
     - The slow-hot crossing is in make crossings; an own row decide_mid
       holds the comparator at the common modes of the decisions without
       redundancy. A shorter latch PMOS and a stronger tail and boost bring
       it to 1.92 to 1.99 ns there over 30 samples, and its rows are
       tightened to 2.2 ns, the share the routed sequencer leaves it.
     - make crossings; decide, decide_mid, decide_cm06 (2.2 ns);
       comparator_window
   * - W10
     - The datasheet gave an old run's sequencer power and a missed power
       row; its droop named no power-down condition.
     - minor
     - Power from the sign-off run; droop rows name PD with no conversion in
       progress.
     - total_power_mw; droop bench
