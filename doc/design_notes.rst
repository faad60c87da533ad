.. =============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. =============================================================================

============================
SAR ADC macro: design notes
============================

1 Sampling switch
=================

The following failures were met on the sampling-switch bench (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The operating point came up latched on with SAMPLE low, fighting the
       input at 117 uA.
     - The floating gate latch has two stable states.
     - A diode from sample_b to gate_b sets the hold state statically.
   * - With a weak boost-bottom tracking device the switch stayed on in hold
       at low input.
     - The falling-edge kick lifted the whole floating domain and the latch did
       not flip.
     - Tracking device 1u/0.13u.
   * - 1.44 to 1.72 V across the floating inverter and keeper gates.
     - gate_b lagged a fast boost-bottom node.
     - Load capacitor on boost-bottom, a weak discharge device, keepers 0.5u.
   * - A half-size sample inverter lost the kick at ff_hot (1.76 V gate to
       gate_b).
     - Too slow an edge on the kick capacitor.
     - Sample inverter 2u/4u.
   * - Boost-bottom rose 0.13 to 0.17 V above the input at hold.
     - The gate charge dumped into a floating node.
     - The discharge device turns on at the edge and absorbs it.
   * - Up to 1.57 V across the switch while all bottom plates moved at once
       with SAMPLE high.
     - One strong driver moved 512 units in one edge; the top plate ran
       0.45 V past the input.
     - The sequencer moves the groups in four steps, one a clock cycle, at
       power-down entry and at wake-up.

2 Comparator
============

The following failures were met on the comparator bench (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The decision alternated every cycle within about 1.7 mV.
     - The NOR latch loaded the two first-stage outputs unequally, by its
       state.
     - Inverters between the regenerative stage and the NOR latch; the
       hysteresis is under 0.2 mV.
   * - Offset sigma about 10 mV with a PMOS-input StrongARM at 0.2 V common
       mode.
     - The input pair enters triode before regeneration at 0.2 V, so the
       cross-coupled PMOS mismatch reaches the input at a gain of about 1.
     - A two-stage dynamic comparator: a PMOS preamplifier whose outputs start
       at ground, into an NMOS-input latch. This departs from the
       specification's StrongARM and is listed as open.
   * - Set and reset rose together to about 1 V at 0.1 mV input.
     - Both regenerative nodes dip to about 0.5 V before splitting.
     - Low-threshold inverters; the common rise is at most 0.25 V.
   * - The comparator bench took 160 s with one fine ramp.
     - A 10 ps print step capped the internal step.
     - Three ramps of 4, 0.8 and 0.2 mV steps and a stretched clock period;
       about 8 s a sample.
   * - Offset sigma 3.9 mV with 1.1 um2 input devices.
     - Channel-length mismatch of the 0.3 um input devices adds about 1.2 mV.
     - 1.5 um2 input devices and a 0.4 um tail, sigma 3.24 mV over 30 samples.

3 Reference hold
================

The following failures were met on the droop bench (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - About 1 nA into VREFH and VREFR at ff_hot.
     - Junction leakage of a header whose body was on VDD.
     - Header body on VREFH.
   * - VREFR lifted 11.6 mV above VREFH at power-down entry and leaked back
       during the hold.
     - The header turned off fast while the rail still moved.
     - Weak, long pull-ups open the header over about 40 ns.
   * - The droop bench took 167 s of analysis.
     - A 1 ns print step also capped the internal step through 50 us.
     - A 50 ns step; about 6 s a run.
   * - Device currents read from the PSP model were swapped.
     - A device conducting with source and drain reversed reports its
       terminal currents swapped.
     - The hold switch has VREFH as its source, and the header's share is
       taken as the balance of the VREFH node.

4 Sequencer
===========

The following failure was found in the first draft of the sequencer by working
a PD pulse shorter than the park sequence through it by hand; the draft was
not simulated with it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - After a PD pulse shorter than the park sequence, the wake-up lowered
       every bottom plate with SAMPLE low.
     - Parking was cut short when the synchroniser cleared, and the wake-up
       began from part-lowered plates.
     - A mode register (RUN, PARK, SLEEP, WAKE) in which PARK always runs to
       its end, and PD during WAKE returns to PARK.

5 Whole circuit
===============

The following failures were met on the whole-circuit benches (schematic with
the sequencer in d_cosim).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - Two rising clock edges in the sequencer for every edge of CLK.
     - An adc_bridge with in_low below in_high passes through the unknown
       state, and Verilog counts 0 to X and X to 1 as two posedges.
     - One threshold, in_low equal to in_high at VDD/2.
   * - 'Timestep too small' at a DONE edge, 520 ns into the run.
     - An output event of d_cosim was lost with the default maximum step.
     - Every whole-circuit tran sets its maximum step explicitly.
   * - The operating point failed once the final sampling switch was in.
     - The top plates and the floating boost domain have no DC path while
       SAMPLE is low.
     - rshunt of 1 Tohm on every node, about 1 pA on VREFH against the
       0.8 nA leakage budget.
   * - The whole-circuit runs took 1300 s of CPU or more each.
     - About 360 PSP transistors, most of them in kit standard cells, and
       about 30 time points at every clock edge.
     - The whole-circuit decks run at reltol 1e-3; the conversion bench at tt
       gave the same fifteen codes as at 1e-4 in 540 s instead of about 1300 s. The
       bench's output loads are capacitors of 3 fF, not buffers. Each run
       still exceeds the plan's 300 s.
   * - The wake-up bench read a top plate at -0.28 V at ss_cold.
     - At power-up the operating point leaves the floating top plates near
       the input, and the reset then parks every bottom plate with the
       sampling switches off.
     - The top-plate extremes are taken from the first sampling instant on;
       RST_N is asserted only at power-up or in power-down.
