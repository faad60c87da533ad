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

2.1 Design
----------

The comparator (circuits/comparator.sp) is a PMOS-input StrongARM with a NOR
SR latch. In reset (CMP_CLK low) the pair's drains and both latch nodes are
held at ground and the boost gate is precharged. In evaluation a weak tail
(1.5/0.5 um) feeds the input pair (10/0.4 um, four fingers) while the pair
integrates onto its drains. The latch PMOS (4/0.2 um) sit on the drains and
carry the pair's current to the latch nodes, which the latch NMOS
(2.5/0.5 um) then regenerate. When both drains are high, two series NMOS
stacks (1/0.13 um) pull the boost gate low and a 3/0.13 um tail device feeds
the regeneration. Two NMOS with their gates on the inputs pull the same gate low
at once when the inputs sit near 0.6 V, because there the weak tail would
leave the pair too little source-gate voltage at ss_cold. Two inverters on
each latch node isolate the NOR latch. Both latch nodes rise together to
about 0.45 V before they split. The first inverter switches just above that,
with its NMOS as long as the latch NMOS so that the margin tracks, and a weak
pull-up then finishes the winning node.

At 0.2 V common mode the pair stays in saturation only while its drains are
below about the common mode plus its threshold, so the latch nodes rise only
about 0.2 V before the pair leaves saturation. The latch's mismatch therefore
reaches the input divided by a small gain. The table below gives that gain,
found on the schematic by a 10 mV source in series with one gate of each pair
(comparator bench, nominal, shift of the printed offset, with the common-mode
sensors at 3 um; they were not rerun at 2 um). The short latch PMOS let the
latch nodes rise before the NMOS conduct, which divides the NMOS offset more
than the earlier 4/0.3 um PMOS did (4.7, 10.5 and 2.6).

.. list-table::
   :header-rows: 1

   * - Device pair
     - tt
     - ss_cold
     - ff_hot
   * - Input pair
     - 1.0
     - 1.0
     - 1.0
   * - Latch PMOS
     - 2.4
     - 2.7
     - 2.3
   * - Latch NMOS
     - 8.1
     - 19.4
     - 5.1

The input pair's n-well is on VDD, not on its common source as the
architecture plan has it. At 0.2 V the common source sits 0.35 to 0.5 V
below VDD, so the pair's threshold rises, its drains stay in saturation longer and
the latch PMOS gain rises from 1.6 to 2.6 (tt). At 0.6 V the boost holds the
common source within 20 mV of VDD at ss_cold, so the well costs nothing where
the plan needed it. The latch PMOS have their own n-well on the common
source.

The figures below come from `signoff sim signoff/sar_adc.toml comparator
--corner C --samples 0` (decision times, input capacitance, kickback,
energy) and `--samples 30 -j 4` (offset), on the schematic, and from
`signoff sim signoff/sar_adc.toml comparator_noise --corner C --samples 0`,
for the earlier, slower sizes. The decision times are those of the faster
comparator in the clean-clone CI run of 25 December 2026 (Q loaded by the
macro's buf_4). The faster comparator gave 8.12 mV of offset (mean plus
3 sigma) at tt in that run and 7.06 mV at ss_cold (`signoff sim`), a noise
estimate of 435, 383 and 498 uV rms, and 369, 289 and 491 fJ a flipping
decision at tt, ss_cold and ff_hot (common-mode sensors at 3 um, `signoff
sim`).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - Offset mean, 30 samples (mV)
     - 0.26
     - 0.22
     - 0.28
     - at most 1
   * - Offset sigma, 30 samples (mV)
     - 2.36
     - 2.09
     - 2.93
     - at most 3.3
   * - Offset, mean plus 3 sigma (mV)
     - 7.32
     - 6.49
     - 9.07
     - within 15 (row)
   * - decide_ns, 0.88 mV at 0.2 V (ns)
     - 1.39
     - 1.71
     - 1.21
     - at most 2.2
   * - decide_cm06_ns, 55 mV at 0.6 V (ns)
     - 1.02
     - 2.01
     - 0.69
     - at most 2.2
   * - Noise estimate, input stage (uV rms)
     - 438
     - 381
     - 500
     - at most 350
   * - Input capacitance in reset, 0.2 and 0.6 V (fF)
     - 16.5, 16.7
     - 16.2, 16.4
     - 15.8, 16.0
     - at most 20
   * - Input capacitance at the end of evaluation, estimate (fF)
     - 56, 45
     - 52, 42
     - 58, 54
     -
   * - Kickback at zero input (mV)
     - 1.48
     - 1.09
     - 1.77
     -
   * - Supply energy a decision, flipping (fJ)
     - 318
     - 251
     - 420
     - 30 uW for 11 decisions at 10 MS/s (273 fJ)

The noise estimate misses its budget, and the energy at tt is about 16 %
over. Drains loaded with 8 fF more each brought the noise to 360 uV at tt,
but the decisions at ss_cold to 2.56 and 2.62 ns, so the capacitance was not
added. In evaluation the input pair is on and the input draws about three
times the reset value; the CDAC settles in reset against the lower figure.
Decisions at 0.5 V common mode, which the bench does not print, took 2.46 ns
for 1 mV at ss_cold (to the set node, without the NOR latch, on a
single-decision deck that was not kept). In whole-circuit conversion runs
(extracted CDAC, before the bridge delays of the timing budget, `signoff sim`)
the worst code error was 0.43 LSB at tt and 1.33 LSB at
ss_cold, against 0.37 and 0.49 LSB with the two-stage comparator; the 1.33 LSB
is one of the four inputs near -0.85 V (code 17 where its neighbours 0.44 mV
away give 15). The likely cause, not yet confirmed by a probe of that
conversion: near -0.85 V the last decisions run at about 0.1 V common mode,
where 0.88 mV takes 2.35 ns at ss_cold (`signoff sim ... comparator --corner
ss_cold --at cmlow=0.1`), and the bench places inputs 1/8 LSB from a code
edge, so a last residue can be a fraction of 0.88 mV and stay unresolved at
the falling edge. The NOR latch then keeps the previous decision, an error of
at most 1 LSB by the plan (architecture, section 4), which the conversion
rows allow at ss_cold.

The clean-clone sign-off run with this comparator and the budgeted bridge
delays gave conversion code errors of 0.43, 0.43 and 1.977 LSB at tt, ss_cold
and ff_hot; the 1.977 LSB is the +0.6 V input (code 864), which the two-stage
comparator converted within 0.604 LSB. The wake-up row gave one first code
1 LSB above its settled value at ss_cold. Both are within their rows; the
first stands in signoff/pending until its cause is found. A conversion run at
ff_hot with the top plates, CMP_CLK and Q saved showed every decision of the
+0.6 V conversion following the sign of the top-plate difference, with 0.04 mV
left at the last one, so the error lies in the top-plate transfer, not in a
decision. The likely cause, not yet tested, is the comparator's input
capacitance: about 16 fF in reset while the plates sample, about 50 fF at the
end of each evaluation, and dependent on the common mode, which falls from
0.6 to 0.16 V through a conversion. Between the two common modes
that the bench prints, 0.88 mV took 2.43 ns at 0.4 V and 2.58 ns at 0.5 V at
ss_cold (`signoff sim ... comparator --at cmlow=0.4` and `0.5`), where the
common-mode sensors of the boost are only partly on; decisions 1 to 3 run
there, and they have redundancy.

A conversion run at ss_cold with top plates, VREFR, CMP_CLK and Q saved
(conversion bench, extracted CDAC, budgeted bridge delays; code error
0.43 LSB) showed the top plates between 0.132 and 1.038 V and every late
decision at about 0.16 V common mode crossing half supply within 2.48 ns of
CMP_CLK rising. Decision 0 of the zero-input conversions, at 0.6 V common
mode with 0.2 to 0.7 mV across the inputs, crossed only 3.1 to 3.29 ns after
CMP_CLK rose, next to the capturing edge. Its 31.5 LSB of redundancy absorbs
the decision either way, but the register that captures Q (review finding
V8) must then settle from a late input, which the logic's timing must cover.

2.2 Failures
------------

The following failures were met on the comparator bench (schematic). Unless
stated, offsets are mean and sigma of 30 fixed samples at tt, and decision
times come from the nominal run at ss_cold. Only the last StrongARM of the
table was run in full at every corner; earlier ones were stopped at the
figure that failed, and some were read on single-decision decks that were
not kept.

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
     - A two-stage dynamic comparator, replaced later by the StrongARM of
       section 2.1.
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
   * - StrongARM with one weak tail (1/0.5 um), pair 10/0.3 um, latch 2/0.5 um,
       PMOS wells on VDD: the latch nodes stalled near 0.38 V and 1 mV took
       about 2.7 ns at tt.
     - The tail starved the regeneration, and the latch PMOS, with their
       wells on VDD and their sources near 0.8 V, were nearly off at the
       balance point.
     - Latch PMOS 4/0.3 um on the common source's well, and a strong second
       tail once both drains are high.
   * - With the boost gate pulled by one series stack, offset 2.0 mV mean and
       3.2 mV sigma (19 of 30 samples gave a value); 55 mV at 0.6 V took
       3.2 ns at ss_cold on a single-decision deck.
     - One stack loads its upper and lower drains unequally. At 0.6 V the
       weak tail drops 60 mV, which cuts the pair's subthreshold current
       about three times at ss_cold.
     - Two stacks in opposite order; common-mode sensors on the boost gate.
   * - With a strong tail alone (2/0.13 um), offset 6.4 mV mean and 5.0 mV
       sigma (15 of 30).
     - At 0.2 V the pair runs at about 0.5 V overdrive and gains about 1.
     - The weak tail stays for integration.
   * - With the boost timed by an inverter chain (0.32 ns at tt), 10 mV on a
       latch PMOS moved the offset by 9.1 mV.
     - The boost came before the drains left saturation.
     - The boost is timed by the drains themselves.
   * - With the drains left unreset (precharged through the latch PMOS),
       sigma 3.5 mV and a wrong decision edge in 19 of 30 samples.
     - The offset followed the length of the reset through the drains'
       precharge level, and the decision edges follow 200 ns of reset.
     - Drains reset to ground.
   * - With the common source reset to ground, 10 mV on a latch PMOS moved
       the offset by 10.3 mV at ff_hot and decide_ns was 2.45 ns.
     - Through their well on the common source the latch nodes rose before
       the pair conducted, and the tail first had to charge the node from
       ground.
     - The common source floats in reset.
   * - With the pair's well on its common source (latch 4/0.3 and 4/0.5 um,
       pair 10/0.3 um): sigma 3.1 mV (tt), 2.6 mV (ss_cold) and 4.2 mV
       (ff_hot); at ff_hot 4 of 30 samples lost a decision edge and their
       run; decide_ns 2.15 ns.
     - The latch offset reached the input divided by only 1.4 (PMOS) and
       1.8 (NMOS) at ff_hot, and that division changes with the length of
       the reset.
     - The pair's n-well on VDD: 2.4 and 2.6 at ff_hot, sigma 3.2 mV.
   * - Larger latch PMOS (8/0.4 um), the pair's well still on its common
       source: sigma 7.3 mV at ff_hot.
     - More capacitance on the drains and latch nodes; the gains ahead of the
       latch were not measured for this version.
     - Latch PMOS kept at 4/0.3 um.
   * - The pair at 10/0.4 um, which took sigma at ff_hot from 3.2 to 3.0 mV,
       raised decide_cm06_ns to 2.34 ns.
     - At 0.6 V the winning latch node, fed through a weak input device,
       crawled up to the first inverter's threshold of about 0.7 V.
     - First inverter's NMOS 1.2/0.5 um and a weak pull-up: 2.20 ns.
   * - The first evaluation after the operating point decided about 1.3 mV
       away from later ones, and the offset ramp lost its start.
     - At the operating point the common source sits at its leakage level
       (0.19 V against 0.48 V after a 3.3 ns reset).
     - The bench holds the ramp's start through two evaluations.
   * - The input capacitance counted from the charge over whole cycles
       scattered from 8 to 17 fF.
     - The kickback moves about 20 fC a cycle through the input, against
       0.1 fC for a 10 mV step.
     - A small-signal analysis in reset for the figure, and the difference of
       two runs for the estimate in evaluation; a 100 fF test capacitor read
       back as 100.0 fF by both.
   * - At the slow-hot crossing (ss, 1.14 V, 95 C) the comparator took 2.57
       to 2.70 ns for 0.88 mV, against the 2.2 ns that the period leaves it
       once the sequencer and the CDAC have their shares (design review, W9).
     - Long latch PMOS (0.3 um) fed the winning node slowly, and the weak
       tail and boost delayed the regeneration at 0.2 V.
     - Latch PMOS 0.2 um, latch NMOS 2.5 um wide, tail 1.5 um, boost 3 um,
       end-of-integration stacks 1 um, stronger second inverters and NOR
       pull-downs: 1.92 to 1.99 ns over 30 samples there, with the macro's
       buf_4 on Q as load.
   * - With those changes and the common-mode sensors at 3 um, the +0.6 V
       input converted to 864 at tt, 1.977 LSB off (conversion_typ missed;
       whole circuit, `signoff sim`); the sensors back at 2 um give 862
       (0.029 LSB), and so do the old comparator and 1 um sensors.
     - The sensors' gates sit on the top plates, and their capacitance moves
       with the plate voltage, which bends the top-plate transfer near the
       range ends (the pending item conversion_plus_06 at ff_hot).
     - Sensors kept at 2 um.
   * - With the latch NMOS at 0.3 um and a 2 um tail, 4 of 30 samples at
       ff_hot lost their 0.158 V decision edges.
     - The NMOS gain at ff_hot fell from 2.6 to 1.8; in one sample with a
       6.3 mV offset the threshold found with 3.3 ns resets moved by more
       than 0.88 mV under the edges' 200 ns resets.
     - NMOS kept at 0.5 um and the latch PMOS shortened instead (gain 5.1).
   * - A lower first-inverter threshold (0.44 to 0.49 V) with the 0.2 um
       latch PMOS set both sides at 0.02 mV input.
     - The latch nodes rise together to about 0.5 V before they split.
     - The first inverters kept; the losing side dips about 0.3 V and set
       stays below 0.02 V.
   * - Q and QB pulled up straight from the first inverters stopped ngspice
       with "timestep too small" once in 30 samples at the slow-hot crossing
       and once at ff, 1.14 V, 95 C.
     - Not analysed; both runs passed without those devices.
     - Not used (they saved 0.06 ns).

The comparator bench's decision time at 0.158 V common mode first read
2.799 ns in one mismatch sample at the slow-hot crossing. The input steps
were placed about the threshold of the 0.2 V ramp, and the threshold moves by
up to 0.67 mV between 0.2 and 0.158 V in a sample, so the step was smaller
than 0.88 mV. Each common mode now has its own threshold ramp (2.56 to
2.70 ns over the 30 samples).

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

The reference rail through a conversion met the failures below. They were
found with a capacitive-network analysis of both CDAC sides and the rail
(the extracted CDAC's capacitances, the top plates floating after the
sampling instant, the rail joined to the 200 ohm pin while HOLD_EN is high),
which reproduced VREFR of a transistor block run of eight conversions within
about 1 mV, and then confirmed on the whole circuit (`signoff sim`, extracted
CDAC, schematic blocks).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - VREFR moved 7 to 10 mV between decisions 3 and 10 (transistor block
       run at tt), and the analysis gave 102 missing codes over a full ramp.
     - The pin recharged the rail through the decisions with a time constant
       of about 35 ns after the large groups' draws at decisions 0 to 2, and
       decisions 3 and 6 to 10 have no redundancy.
     - The hold switch is open from the falling edge of cycle 6 to that of
       cycle 14, so the rail holds still through decisions 3 to 10 but for
       the draws of the groups that fall there.
   * - With that window and 100 pF the analysis still gave 4 missing codes,
       and a conversion at tt gave +0.6 V 1.85 LSB from its ideal code
       (conversion_typ missed; the whole circuit gave the same figure with
       200 pF and the earlier CDAC).
     - The isolated rail takes every draw: the small groups falling on a
       side with every large group still on VREFR, and the code-dependent
       draws of decisions 0 to 2, which the pin no longer returns before
       decision 3. Coupling between bottom plates (964 fF a side) doubled the
       draws, and 200 ohm returns a conversion's charge in seven cycles only
       in part, so the previous code also moved the rail.
     - Bottom-plate coupling cut to 487 fF a side, the decoupling raised to
       250 pF and the hold switch to about 30 ohm: 1.226 LSB at tt, and no
       missing code in the analysis at tt.
   * - The first code after wake-up moved from 2 to 3 LSB at ss_cold and from
       0 to 3 LSB at tt (wakeup bench; the row allows 3 LSB).
     - In steady state each conversion leaves part of its charge on the
       rail for the next, since the pin returns it only while the hold
       switch is closed; the first conversion after wake-up starts from a
       fully recharged rail, so its gain is lower by that residue.
     - None yet; the second code after wake-up is within 1 LSB of the
       settled one.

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
   * - With the routed sequencer's delays the CDAC gets about 2.9 ns
       from a DAC output leaving the sequencer to the next CMP_CLK, against
       3.33 ns before; the 16 group then kept 9 % of its swing at ss_cold
       (0.40 LSB of settling error, cdac_settle with its moves 0.4 ns later,
       extracted CDAC).
     - The 64, 40, 16 and 8 groups' NMOS, sized by the same time constant as
       the 240 group's, settle their plates against the kicks of the groups
       beside them through the 961 fF of bottom-plate coupling of the drawn
       array.
     - Twice the NMOS width (and the PMOS at the same ratio) in those four
       groups: 0.13 LSB in the same window. A wider 128 group made decision 2
       worse (0.35 against 0.29 LSB with 2.63 ns), since it kicks the 240
       group harder, so it stayed.
   * - At the slow-hot crossing the 128 group missed a 2.5 ns window: 0.61 LSB
       (extracted CDAC, delays set by hand).
     - Its NMOS slewed for about 1 ns into the units and 0.44 pF of
       bottom-plate coupling; widening one device type alone left the other
       side's plates behind (NMOS alone 0.336 LSB, PMOS alone 1.81 LSB).
     - NMOS and PMOS 1.5 times wider in the 240 to 8-unit groups: 0.054 LSB.
   * - With wire resistance extracted as well, the wider drivers still left
       0.29 LSB in 2.5 ns.
     - Three single-cut vias and 0.2 um risers put 35 ohm between each
       driver and its bus line.
     - Three cuts a via and 1.14 um risers: 14 ohm, 0.171 LSB. The sign-off
       extracts capacitance only and reads 0.054 LSB there.
   * - The drawn side coupled 964 fF between the bottom plates of different
       groups, 211 fF of it from the 40-unit group, whose own MIM is 164 fF;
       every group that falls during decisions 3 to 10 charges its coupling
       to the groups still on VREFR from the rail.
     - Extractions with one kind of capacitance at a time: Metal3 edges gave
       397 fF, from tracks of up to five groups 0.62 um apart; Metal5 edges
       312 fF, mostly plates 0.24 um apart in a column and 0.48 um in a row;
       Metal4 edges 131 fF, mostly bus lines 0.24 um apart; overlaps between
       layers 124 fF.
     - Tracks on Metal1 to Metal3, at least 1.44 um apart on each layer, rows
       at 3.52 um, bus lines at 0.93 um and the small groups' drivers in the
       middle of the row: 487 fF, 92 fF from the 40-unit group, with the cell
       12 % larger and 374 fF from the bottom plates to VSS against 182 fF.
   * - The wider row pitch moved units between groups.
     - The group map deals quadrant cells by their distance from the centre,
       which the row pitch changes; one column then held three small groups.
     - The map's order keeps the 3.04 um row pitch it was made on.
   * - V1.c and V1.c1 at each Via1 of the Metal1 tracks.
     - A 0.2 um Via1 box leaves 5 nm of Metal1 around the cut.
     - A 0.3 by 0.4 um Metal1 pad at each Via1.
   * - cdac_settle at the slow-hot crossing stopped at the operating point
       with the new array (timestep too small at vref_pin); the sign-off
       corners and the earlier array ran.
     - Newton's iterations did not converge within ngspice's default 100,
       and gmin and source stepping then failed; only the capacitors of
       the extracted netlist, and so the matrix order, had changed.
     - itl1=500 in the crossings' configuration: 0.0087 LSB, against 0.0195
       LSB for the earlier array.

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

The repairs of review findings V8, V11 and V12 were checked in an Icarus
simulation that ran the earlier and the repaired sequencer side by side on
the same clock, reset, PD and random decisions (a scratch testbench, not part
of the project): 44 conversions, a 200 ns power-down and a 3 ns PD pulse.
The outputs were equal except in the two cases below, where the earlier
sequencer showed the failures of the review.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - PD rising as DONE rose cut DONE short.
     - DONE was cleared asynchronously by PD.
     - DONE follows a flag taken at the falling edge that captures decision
       10, and PD does not clear it.
   * - A 3 ns PD pulse in the middle of a conversion closed HOLD_EN and
       RAIL_EN again one cycle later.
     - The enables were set while the mode was still RUN.
     - Both are held low while the synchroniser holds PD.

The sequencer's logic bench (logic_bench, Icarus with the real-number model)
then found the failure below in the repaired sequencer; the case that found it
stays in the bench.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - A 3 ns PD pulse inside a wake-up cycle closed HOLD_EN and RAIL_EN one
       cycle before the plan's sequence in the next wake-up (case pd_pulse,
       6 failed checks).
     - The wake-up counter's clock gate had latched its enable before the
       pulse, so its next edge counted a cycle during park and the next
       wake-up started at 1.
     - The counter is cleared by the synchroniser's output, so it stays
       cleared for two edges after PD falls.

The clock gating of the decision registers met the failures below, found by
the logic bench, by the gate-level run of the routed netlist in the flow
bench and by the flow itself.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The first gated sequencer did not place: detailed placement after
       the clock tree failed (DPL-0036) in the 115 um core.
     - Park registers on each side, pairs cleared at cycle 14 and a 10-bit
       code snapshot took 10 060 um2 of cells against 7 194 um2.
     - One park and restore register for both sides and the code written as
       one sum: 8 789 um2, 69.9 % of the core.
   * - The code correction (half a weight for a group left on VREFR on both
       sides or switched on both) cost about 1 500 um2.
     - It was written as 20 chained conditional additions.
     - A full-weight sum and a half-weight sum.
   * - Synthesis recoded the mode register one-hot, two more registers
       clocked every cycle.
     - Yosys's FSM extraction.
     - fsm_encoding "none" on the mode register.
   * - The routed netlist converted 40 codes wrongly in the gate-level run.
     - Synthesis shared enable terms between gated clocks, so a decision's
       clock passed three gates (about 2.5 ns to the DAC).
     - Each enable is kept as a net of its own, one gate a clock.
   * - A PD at cycle 14 returned the plates to VREFR with the rail switch
       open (logic bench).
     - The decision pairs were cleared at cycle 14 whatever PD did.
     - The register that clears the pairs holds while the synchronised PD
       is high.
   * - A zero-delay check of pulse widths missed a planted order of two
       register changes that gives a runt on a DAC output.
     - Zero-delay simulation shows no same-edge runt.
     - The bench tries every order of the register changes at each edge
       into each output's gate.
   * - The code register failed setup by 0.07 ns at the slow library.
     - The half-cycle path from the pairs went through the chained sum.
     - One sum expression: +0.09 ns.

A decision that lands right after PD rises (PD after CMP_CLK rose) still
moves its group at the falling edge, with SAMPLE already low. It is the same
move as a normal conversion step, and the bench checks exactly that step.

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
   * - pd_current was voided by "time reversal in Icarus Shim VPI" once
       the d_cosim delay was 10 ps.
     - d_cosim cuts a step to a third of its delay past an output, and 3 ps
       fell inside ngspice's least step.
     - d_cosim delay 100 ps, the rest of each routed delay on XSPICE
       d_buffer elements; the fast library's delays stay above 0.2 ns.
   * - With the routed sequencer's delays at ss_cold (then estimated from the
       review's figures), decision 7 of the -0.5 V conversion (+5.4 mV at
       0.162 V common mode) reached the capture register 0.06 ns late: code
       215, 4.3 LSB off, and the 0 V codes reversed.
     - The comparator got 2.15 ns from CMP_CLK at its pin to the latest Q
       still captured, against 2.1 to 2.3 ns for 5 to 13 mV at that common
       mode.
     - The sequencer's comp_q path and DAC outputs were shortened (section
       5); the comparator's window is an own row of the flow bench.
   * - After the first power-down the whole circuit never woke: no SAMPLE
       and no DONE in all three bursts of the wakeup bench, and the top
       plates fell to -0.33 V in the pd_current bench (sign-off run on this
       tree).
     - The gated park counter has no synchronous clear and takes its reset
       only from RST_N's falling edge. In d_cosim RST_N is low from time
       zero, and Icarus gives such an input no negedge, so the counter stayed
       unknown and the mode stayed in park.
     - The d_cosim wrapper sees RST_N high for the first picosecond, as the
       silicon's level-sensitive reset acts: reset_plate_low -0.021 V again
       at ff_hot (`signoff sim`).
   * - The ss_cold conversion was void again with "time reversal in Icarus
       Shim VPI", 11 ps behind, once a conversion, after the capture
       registers moved beside comp_q (`signoff sim`).
     - Q may now reach comp_q 0.18 ns after CLK falls and still be captured,
       so the clock bridge grew from 0.05 to 0.23 ns; ngspice then backed up
       past an input event that the cosim had already run. A 70 ps delay
       failed the same way.
     - d_cosim delay 130 ps at the slow library (conversion 0.43 LSB at
       ss_cold); 100 ps stays at the typical and fast ones, whose CMP_CLK
       fall (0.27 ns at fast) leaves no room for 130 ps.

The transistor ramps (make ramps) and the probes of the +0.6 V conversion
met the failures below (whole circuit, extracted CDAC, schematic blocks).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The first ramp converted nothing.
     - ngspice lowercases the d_cosim path, so a sequencer under a path with
       capitals did not load; ngspice only warned and ran on.
     - The bench copies the sequencer into its run folder under a relative
       name and fails on that warning and on a record short of conversions.
   * - Staircase spans taken from the model alone missed the regions.
     - The circuit's codes lay 5 to 7 codes from the model's at the model's
       inputs (a model with a fixed rail).
     - Two calibration conversions on the circuit set each region's span.
   * - With the hold switch closed through the decisions, +0.6 V converted to
       864 at ff_hot (1.977 LSB).
     - Decision 6, without redundancy, saw +0.65 mV, and VREFR then
       recovered from 891.6 to 896.0 mV by decision 10, which moved the
       difference by about -2.9 mV.
     - The rail isolated through decisions 3 to 10 (section 3).
   * - With the rail isolated on 100 pF, +0.6 V gave 2.774 LSB at tt and the
       ramps still missed codes, on the other side of each group boundary.
     - The isolated rail falls through decisions 3 to 10 by a code-dependent
       amount that carries into the next conversion (873 to 885 mV at
       decision 10 at tt).
     - Coupling cut and 250 pF (sections 3 and 4): 1.226 LSB at tt.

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

8 Real-number model
===================

The model (model/sar_adc_model.sv) takes its parameters from block runs at
each corner (model/block_parameters.py). The findings below come from the
command benches model_match and model_sndr (`signoff sim`, extracted CDAC,
schematic blocks).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - At ff_hot the model converts +0.6 V to 862 and the whole circuit to
       864; +0.07 V and +0.85 V differ by 1 LSB. tt and ss_cold agree
       exactly.
     - The model had neither the sampling gain nor a reference that follows
       the charge the CDAC draws.
     - Both terms from block runs at the corner (below): 0, 0 and 1 LSB at
       tt, ss_cold and ff_hot.
   * - The model's ramp shows a DNL of up to 3.4 LSB and 51 missing codes near
       the ends of the range.
     - VREFR is about 8.6 mV low at decisions 1 to 3 and recovers by decision
       10. Near the ends the two sides' unswitched capacitance differs by up
       to 432 units, so the dip shifts the differential top plate at
       decisions that have no redundancy (3, and 6 to 10).
     - The rail is isolated from the pin through decisions 3 to 10 (section
       3): no missing code on the model's ramp at any corner.
   * - A quarter of the input pair's gate area, planned as the circuit
       fault, raised the noise estimate only to 810 uV, a marginal SNDR miss.
     - Noise falls with the square root of the area.
     - The fault writes the input pair's width as 1 um instead of 10 um.
   * - With the CDAC's 964 fF of bottom-plate coupling and 100 pF on the
       rail, the model with the rail as a capacitance network gave 50.6 dB
       and 7 missing codes at tt (54.8 dB with the coupling set to zero).
     - Each falling group draws on the rail through its coupling to the
       plates still on it, by an amount that depends on the code.
     - Coupling cut to 487 fF and 250 pF (sections 3 and 4): 54.3 to 54.6 dB,
       no missing code.
   * - The model compared codes from a rested rail while the circuit's first
       compared conversion follows its +0.3 V settling conversion: 3 LSB.
     - The rail keeps part of each conversion's charge into the next.
     - The model also converts the settling input and drops its code.
   * - The model's VREFR was about 0.5 mV off at decision 3.
     - The 144 um hold switch puts 78 to 96 fC on the rail at each edge.
     - The charge is measured in a block run of the reference hold and
       applied by the model at HOLD_EN's edges.
   * - At ss_cold model_match read 4 LSB: the whole circuit converted
       -0.85 V to 10, 12, 13 and 13.
     - The operating point, with both reference switches open, leaves VREFH
       at 0.40 V (ss_cold), and 32 wake-up cycles do not fill 250 pF through
       230 ohm.
     - model_match's deck starts VREFH and VREFR at VREF, as the model
       does; a start from an empty rail stays open (pending cold_start_rail).
   * - A block deck starting with SAMPLE low kicked the rail by about 10 mV
       at the first tracking; starting with SAMPLE high left the boost
       capacitor empty (0.74 of 1.025 V passed at ss_cold).
     - The top plates sat at 0 V at the operating point.
     - SAMPLE starts low and .ic puts the top plates at the first input.
   * - The whole circuit ran without its sequencer in a run folder under a
       mixed-case path and gave no conversion.
     - ngspice lowercases the strings of a netlist, so d_cosim's path to the
       sequencer changed case.
     - The sequencer's binary is copied beside the deck under a lower-case
       relative name.
   * - Icarus could not read the parameter c_coupling0_1.
     - Its %d reads an underscore as part of a number.
     - The names read c_coupling01.

9 Sequencer flow
================

The stock flow (flow/run_flow.sh, ihp-sg13g2) routes the sequencer with no
detailed-route or antenna violation. With the timing budget of the design
review as constraints, its first settings leave setup slack of -0.774 ns at
the slow library corner and -0.098 ns at the fast one with 5 % derate, and
the routed power at 150 MHz is 0.975 mW against the plan's 0.3 mW (flow
bench, `signoff sim`). Both are open in the pending list.

The flow met the failures below while it was brought up and while the
sequencer was timed against the comparator's clock.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The repair after the clock tree stopped with ODB-0445.
     - The tree was built with non-default routing rules.
     - The tree is built with -apply_ndr none.
   * - Detailed placement failed with DPL-0036, first at a 100 um core and
       again with the first gated sequencer in the 115 um core.
     - The cells filled 72 to 83 % of the core, and the repair buffers found
       no room.
     - A 115 um core, and a sequencer of 8 789 um2 (section 5).
   * - The clock tree's root drove 16 leaf buffers, twice Liberty's fanout
       limit of 8.
     - Buffers 100 um apart.
     - CTS_BUF_DISTANCE of 75 um and clusters of at most 8.
   * - The clock tree builder stopped with CTS-0114.
     - Generated clocks on both the clock gate's output pin and the cmp_clk
       port, which are one net.
     - One -combinational generated clock, on the port.
   * - The 0.40 ns output budget counted from the CLK pin could never be
       met, while the comparator's real window (2.17 ns) was reported as met
       (design review, W1).
     - Budgets counted from the clock pin through the tree, with a
       set_max_delay on a clock path.
     - CMP_CLK is a generated clock on its port; Q and the CDAC outputs are
       timed from and to it, and the flow bench prints both windows.
   * - Both windows stay short at the slow library: the comparator gets
       2.52 ns and the CDAC 2.30 ns against 2.83 and 2.9 ns (flow bench on
       this tree).
     - At 1.08 V and 125 C the clock tree, the clock gates, clock-to-Q and
       setup take about 1.8 ns of the period: the tree puts two buf_4 on
       every small gated clock net (0.39 ns), and the repair buffers on
       comp_q sit 40 um from the pin (about 0.4 ns).
     - Capture registers on their own falling-edge gates with no clock tree,
       fixed beneath comp_q; a buf_4 for Q in the macro; decision 9 apart
       from the code clock; the comparator and CDAC made faster (sections 2
       and 4), so that 2.69 and 2.85 ns hold their 2.2 and 2.5 ns budgets
       (rows below).
   * - A buf_4 for Q alone added 0.07 ns to the two windows.
     - The capture registers were spread over about 50 by 35 um, so the
       comp_q net passed its capacitance limit and the flow put a buf_16 and
       rebuffers on it again.
     - The 21 capture registers fixed in columns facing comp_q, with no
       repair buffer on that net (flow/capture_place.tcl).
   * - Decision 9 was clocked through the code register's clock tree and an
       inverter.
     - Synthesis merged its gate with the code clock.
     - The gates are one module that synthesis keeps whole; naming it in
       SYNTH_KEEP_MODULES fails ("No such module") since the front end
       renames it per instance, so a keep_hierarchy attribute in the RTL.
   * - Once the pairs lost their trees, the park and restore register set
       the CDAC window (2.52 ns).
     - One gate for its ten registers gave a 0.66 ns clock edge.
     - Five gates of two registers each (0.19 ns edge).
   * - One inverter of Q for all ten N-side registers broke Liberty's fanout
       limit of 8; two placed freely took comp_q to 42 fF.
     - Fanout of ten, then the placer's choice of site.
     - Two inv_1, fixed in the gap of the comp_q trunk.
   * - The routed power rose to 0.518 mW.
     - Dummy loads of the clock tree (three buf_8 and an inv_4).
     - -dont_use_dummy_load: 0.464 mW.
   * - The installed set_cts_config -skip_nets looked unusable.
     - Its Tcl body, as installed, reads "foreach net [oreach ..."; it was
       read, not run.
     - cts::set_skip_clock_nets is called directly (flow/capture_clocks.tcl).

