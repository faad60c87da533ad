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

4 CDAC
======

The following failures were met on the cdac_settle bench and in drawing the
CDAC side (Magic, the kit's KLayout deck and the sign-off's LVS).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - Held bottom plates were dragged from 0.9 V to 0.22 V when the 240
       group fell, 10.8 LSB of error at decision 1 at ss_cold (schematic).
     - The driver PMOS was as wide as the NMOS, but with 0.9 V of gate drive
       and its body 0.24 V above its source it has about 5.5 times the
       NMOS's on-resistance.
     - PMOS at about 5.5 times the NMOS width.
   * - The 240 group's driver input had a 154 ps edge at ss_cold.
     - A buf_2 drove 26 um of gate.
     - buf_4 on DP0 and DN0, buf_2 on DP2 and DN2.
   * - The first conversion of the bench started with VREFH 10 mV high.
     - The operating point leaves the top plates far from the input.
     - An unmeasured conversion first.
   * - The first settling figure, the top plates' movement over each
       evaluation, read 0.69 LSB on the extracted CDAC at ss_cold.
     - The figure held the reference's own recovery through the hold switch
       (time constant about 35 ns) after each group's charge, not only the
       DAC's settling.
     - The row reads the bottom plates' distance from their targets at the
       start of each evaluation; the movement is still printed
       (evaluation_move_lsb), and the reference at each decision goes to the
       model.
   * - With the PMOS resized and the CDAC drawn, the top plate reached
       1.166 V at ff_hot in the wake-up bench (own row, at most 1.14 V).
     - The wake-up restore raised the 240 group in one step with the sampling
       switches on; the stronger PMOS moved the plate faster than the switch
       and the 100 ohm source could hold the top plate at the input.
     - PMOS at 2.5 times the NMOS cut the kick to 1.11 V but left 4.6 LSB of
       settling error on the extracted CDAC at ss_cold, so the PMOS stayed.
       The sequencer restores at most 128 units net a cycle, raising the 240
       group while it lowers the 128 group: 1.104 V at ff_hot in a block run
       of the restore (the cdac_settle bench's blocks with the restore steps,
       extracted CDAC; that deck was not kept).
   * - M1.b, M2.b and V1.b on 0.3 um fingers.
     - The generator puts the gate contact close to the source and drain
       contacts of narrow fingers.
     - Gate contact 0.36 um from the gate.
   * - M1.d on fingers under 0.5 um.
     - The generator's contact pads are below the Metal1 area rule.
     - The script enlarges them.
   * - M3.b on single-finger drivers.
     - The input's Metal3 came within 0.16 um of the output's.
     - The output runs 0.3 um further out.
   * - M2.b with PMOS four times wider.
     - A gate link between the two gate bars left notches beside the
       generator's Via1 pads.
     - Both bars run on to a link beside the devices.
   * - Drivers of 2.8 um (two fingers) and 1.8 um (one finger) PMOS were
       drawn shorted to VREFR (LVS: 9 against 11 capacitor groups).
     - Magic's generator names each device cell from a 30-bit hash of its
       parameters, and these two sizes share a name, so the second was drawn
       over the first in one cell that both drivers used.
     - Each device cell is renamed after its size when it is made, and a size
       already made is reused.
   * - A table width written without a decimal point (7) was drawn as four
       1 um fingers.
     - Tcl divided it as a whole number.
     - The width is converted to a decimal first.
   * - The kit's TopVia1 procedure refused the via boxes.
     - It expects internal units.
     - The script paints the kit's via types directly.
   * - Top plate to VSS was 30.1 fF in the first draw.
     - The dummy ring's Metal5 and TopMetal1 stood 2 um from the array.
     - Ring rows 5 um off the array and a Metal4 shield under each plate
       gap: 24.5 fF.
   * - The extra top-plate coupling per unit varied by +1.2 % (top row) and
       -0.5 % (outer columns) of a unit, and the two largest groups ran about
       3 % low.
     - Edge cells and Metal3 tracks were seen through plate gaps.
     - Edge cells shared among the groups in proportion to their size, and
       the shield: spread within 0.17 % of a unit.

5 Sequencer
===========

The following failure was found in the first draft of the sequencer by tracing
a PD pulse shorter than the park sequence through its RTL as text; the draft
was not simulated with it.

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

6 Whole circuit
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

7 Own layout-rule script
========================

The following failures were met while writing the script that measures LU.b
and the wide-line spacing rules (its tests, KLayout Python module).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - A 0.21 um gap beside a wide line was not found.
     - The separation check between the wide part and its own layer sees no
       gap where the two inputs overlap.
     - A space check on the layer, with the pairs matched against the edges
       beside the wide part.
   * - Spaces were reported through other metal.
     - The edge-to-edge separation check has no shielding.
     - The shielded space check.
   * - A kit memory macro took 46 s.
     - Space checks on every layer and shape.
     - Layers with no wide line are skipped and only shapes near wide lines
       are checked: 14.5 s.
   * - The bisection stopped with an error at a 0.005 um database unit.
     - A 0.001 um step is off that grid.
     - The step is rounded to the grid.
