<!-- =============================================================================
  README.md  10-bit 10 MS/s SAR ADC hard macro on IHP SG13G2
============================================================================= -->

# flowburst-sar: 10-bit 10 MS/s SAR ADC macro on IHP SG13G2

## 1 Design

The macro is a 10-bit, 10 MS/s differential SAR ADC for the link-monitor
channels of an optical-link transceiver. It converts in bursts and is powered
down between them, and its first conversion after wake-up is valid because a
reference hold circuit keeps the reference decoupling charged while the shared
reference buffer is off. The converter uses monotonic set-and-down switching
with top-plate sampling and redundancy: 11 decisions for 10 bits, the first on
the sampled input, then groups of 240, 128, 64, 40, 16, 8, 8, 4, 2 and 1 units
and a dummy, 512 cap_cmim units a side.

The following sketch shows the signal path.

```
 VINP --[bootstrap_switch]--+-- TOPP --+                        +--> DOUT[9:0], DONE
                            | cdac     +--[comparator]-- Q, QB -+
 VINN --[bootstrap_switch]--+-- TOPN --+                        |
                              ^ bottom plates, drivers on VREFR |
 VREF --[reference_hold]--- VREFH (250 pF) --- header --- VREFR |
            ^ PD directly, HOLD_EN, RAIL_EN                     |
 CLK, RST_N, PD -------------------------------------> [sar_sequencer]
```

The table below gives the measured figures. The CDAC side is the extracted
layout and every other analog block is its transistor schematic, with the
sequencer's RTL in d_cosim for the whole-circuit rows; the comparator is the
PMOS-input StrongARM. Each figure comes from one whole run of .ci/run on a
clean clone, except where a `signoff sim` run or `make mismatch` is named.

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| conversion_typ, code error | at most 1.5 LSB | 1.226 LSB | tt | extracted CDAC, schematic blocks |
| conversion_corners, code error | at most 3 LSB | 1.226, 1.925, 1.593 LSB | tt, ss_cold, ff_hot | extracted CDAC, schematic blocks |
| comparator_offset, mean and 3 sigma of 30 samples | within 15 mV | 8.12 mV (tt); 7.06 mV (ss_cold, `signoff sim`); 9.98 mV (ff_hot, `signoff sim` with the common-mode sensors at 3 um) | tt; ss_cold, ff_hot | schematic |
| decide (own row), 0.88 mV at 0.2 V common mode | at most 2.2 ns | 1.39, 1.71, 1.21 ns | tt, ss_cold, ff_hot | schematic |
| decide_cm06 (own row), 55 mV at 0.6 V common mode | at most 2.2 ns | 1.02, 2.01, 0.69 ns | tt, ss_cold, ff_hot | schematic |
| decide_mid (own row), 0.88 mV at 0.22 and 0.158 V common mode | at most 2.2 ns | 1.40, 1.72, 1.22 ns | tt, ss_cold, ff_hot | schematic |
| wakeup, first-code error | at most 3 LSB | 3, 3, 2 LSB | tt, ss_cold, ff_hot at 95 C | extracted CDAC, schematic blocks |
| top_plate_low (own row) | at least -0.25 V | 0.033, 0.052, 0.019 V | tt, ss_cold, ff_hot at 95 C | extracted CDAC, schematic blocks |
| top_plate_high (own row) | at most 1.14 V | 1.115, 1.108, 1.125 V | tt, ss_cold, ff_hot at 95 C | extracted CDAC, schematic blocks |
| reset_plate_low (own row) | at least -0.25 V | -0.054, -0.033, -0.070 V | tt, ss_cold, ff_hot at 95 C | extracted CDAC, schematic blocks |
| reset_plate_high (own row) | at most 1.14 V | 1.035, 1.034, 1.035 V | tt, ss_cold, ff_hot at 95 C | extracted CDAC, schematic blocks |
| cdac_settle (own row of the CDAC), routed delays | at most 0.25 LSB | 0.0017, 0.0026, 0.0026 LSB | tt, ss_cold, ff_hot | extracted CDAC, schematic blocks |
| droop over 50 us, PD with no conversion in progress (droop bench) | at most 0.9 mV | 0.117 mV (1.14 V); -0.200 mV, a rise (1.26 V) | ff_hot | extracted CDAC, schematic blocks |
| pd_current (stretch) | at most 2 uA | 0.106, 0.020, 0.568 uA | tt, ss_cold, ff_hot at 95 C | extracted CDAC, schematic blocks |
| analog_power (stretch) | at most 0.7 mW | 0.0766 mW (VDD 48.5 uA, VREF 20.4 uA) | tt | extracted CDAC, schematic blocks |
| sndr, near-Nyquist sine, -1 dBFS | at least 54 dB | 54.52, 54.61, 54.26 dB | tt, ss_cold, ff_hot | model with block parameters of the corner |
| sndr_stretch | at least 57 dB | 54.52, 54.61, 54.26 dB (missed) | tt, ss_cold, ff_hot | model |
| dnl_min (own row), narrowest code less 1 LSB | at least -0.9 LSB | -0.549, -0.549, -0.548 LSB | tt, ss_cold, ff_hot | model's ramp |
| dnl_max (own row), widest code less 1 LSB | at most 0.75 LSB | 0.483, 0.481, 0.549 LSB | tt, ss_cold, ff_hot | model's ramp |
| inl_max (own row), end-point INL | at most 2 LSB | 1.571, 1.597, 1.536 LSB | tt, ss_cold, ff_hot | model's ramp |
| model_match, six DC inputs | at most 1 LSB | 0, 0, 1 LSB | tt, ss_cold, ff_hot | model against extracted CDAC, schematic blocks |
| logic_bench, failed checks | 0 | 0 of 8 466 986 checks | tt | sequencer RTL and model, Icarus |
| logic_reset, unknown outputs | 0 | 0 | tt | sequencer RTL, Icarus |
| route_violations | 0 | 0 | flow's own corners | routed sequencer |
| slack_slow, 5 % derate | at least 0 ns | 0.143 ns | slow library, 1.08 V, 125 C | routed sequencer |
| comparator_window (own row), 5 % derate | at least 2.58 ns | 2.723 ns | slow library | routed sequencer |
| dac_settle_window (own row), 5 % derate | at least 2.5 ns | 2.837 ns | slow library | routed sequencer |
| slack_fast, 5 % derate | at least 0 ns | 0.096 ns | fast library, 1.32 V, -40 C | routed sequencer |
| logic_power (stretch), 150 MHz | at most 0.7 mW | 0.463 mW | typical library | routed sequencer |
| total_power_mw (goal), analog and logic | at most 0.7 mW | 0.540 mW | tt, typical library | extracted CDAC, schematic blocks, routed sequencer |

The whole-circuit rows and cdac_settle take the routed sequencer's delays
(section 4). The datasheet (doc/datasheet.rst)
holds the same figures with the power by part, the input range and the
plots. The design has no feedback amplifier and no self-biased block, so it
has no stability or start-up row. Start from power-down is covered by the wake-up row.

## 2 Ports

The macro has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VREF | analog in | 0.9 V from the shared reference buffer, off in power-down |
| VINP, VINN | analog in | 0.6 V common mode, 0.15 to 1.05 V each, 1.8 V peak-to-peak differential |
| CLK | in | 150 MHz, 15 cycles a conversion; may stop in power-down |
| RST_N | in | asynchronous reset of the sequencer, active low |
| PD | in | power-down, active high, asynchronous |
| DOUT[9:0] | out | offset-binary code, updated once a conversion |
| DONE | out | one-cycle strobe when DOUT is new |

The macro requires the following of the system around it.

| Requirement | Value |
|---|---|
| VREF valid after PD rises | at least 10 ns |
| VREF within 1 mV of 0.9 V after PD falls | at most 20 ns |
| CLK high and low halves | each at least 3.25 ns (duty cycle 49 to 51 % at 150 MHz); the high half holds the comparator's 2.5 ns and the logic's 0.75 ns of the timing budget, which leaves 0.08 ns of margin at 3.33 ns |
| CLK running after PD rises | at least 8 cycles (53 ns), for the park sequence |
| RST_N falling | only at power-up, before VREF and the inputs are applied, or when PD has been high for at least 8 CLK cycles with CLK running; reset puts every bottom plate on VSS at once, which the park sequence has then done already |
| RST_N rising | at any time while PD is high; with PD low it starts a wake-up, like PD falling |
| First DONE after PD falls | about 59.5 cycles (397 ns), from an Icarus simulation of the sequencer RTL |
| Codes after power-up | not specified yet: the operating point leaves VREFH at 0.40 to 0.79 V, and the first wake-up's 32 cycles of recharge leave the 250 pF rail several mV low into the first conversions (pending item cold_start_rail) |

## 3 Tools

The project needs `signoff`, its sign-off command (`signoff help`). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending. The benches also need ngspice with
d_cosim, Icarus Verilog and the ihp-sg13g2 kit under PDK_ROOT, the layout
needs Magic with the kit's magicrc, and the sequencer's flow needs
OpenROAD-flow-scripts under FLOW_HOME with its Yosys and OpenROAD; `make setup` installs Make, Python's venv,
NumPy, pytest, Matplotlib and the KLayout Python module.

Two commands set up a fresh machine. The first runs the main job (build,
tests and sign-off), the second passes the tests alone.

```
bash .ci/run
make test
```

## 4 Benches

Each bench is a plain ngspice deck under benches/, run by `signoff` at the
corners of its rows (`make sim BENCH=NAME CORNER=tt` runs one). The table below
lists them with the ngspice analysis time of the clean-clone sign-off run, on
8 cores shared by all its runs.

| Bench | Content | Analysis time (s) |
|---|---|---|
| conversion | whole circuit, 16 conversions: a settling one, then -0.85 V, 0 V and +0.85 V as groups of four at 1/8 and 3/8 LSB either side, and -0.5, +0.07 and +0.6 V | 594, 646, 575 (tt, ss_cold, ff_hot) |
| comparator | comparator with 2.1 pF source capacitance and its logic load; offset from slow ramps at 0.2 V common mode, decision times at 0.2, 0.6, 0.22 and 0.158 V common mode (the last two about their own thresholds), input capacitance in reset and kickback at both | 1.2 of analysis, 14 of elapsed time a sample, since the analysis time counts only the last of its runs (tt, 30 samples and three nominal runs) |
| comparator_noise | the comparator's input stage frozen halfway through integration at 0.2 V; .noise weighted by the integration time, an estimate; no row | about 1 (tt, `signoff sim`); the sign-off skips it, since no row uses it |
| wakeup | whole circuit, three power-downs of 50 us with CLK stopped, each followed by at least eight conversions of -0.72, +0.72 and +0.85 V | 1283, 1327, 1291 (tt, ss_cold, ff_hot at 95 C) |
| droop | reference hold and both CDAC sides in power-down for 50 us, entered with no conversion in progress (every bottom plate on VSS, HOLD_EN and RAIL_EN high), VREF pin at 0 V; droop from 200 ns after PD rises, after the switch-off step (printed apart as entry_mv, about +1.8 mV); prints each device's current on VREFH | 4.1 and 2.8 (ff_hot at 1.14 and 1.26 V) |
| pd_current | whole circuit at -0.85 V: PD rises while the fourth conversion tracks and RST_N falls nine cycles later; supply and VREF current in the last microsecond of five, and the top plates from PD rising to the end | 186, 192, 155 (tt, ss_cold, ff_hot at 95 C) |
| power | whole circuit, VDD and VREF power over the last ten of twelve conversions at 10 MS/s | 462 (tt) |
| cdac_settle | both CDAC sides with the reference hold, the sampling switches and the comparator in reset as their load; three conversions (+0.85, -0.85 and +0.07 V) with the routed sequencer's delays; bottom-plate settling error when CMP_CLK rises at a replica comparator, VREFR at each decision, and the window from a DAC output to CMP_CLK at the sequencer's pins | 44, 40, 41 (tt, ss_cold, ff_hot; run by signoff/cdac.toml, which also reruns it at each corner for a planted fault) |
| model_sndr | command: block runs at the corner of the extracted CDAC (top-plate and bottom-plate capacitances), the sampling switches (gain), the comparator (offset, .noise estimate, decision time) and the reference hold (decoupling, hold switch); a check of the model's VREFR against a block run of both CDAC sides and the reference hold through seven conversions; then the real-number model with a 4096-conversion sine and a ramp | about 4 minutes a corner (`signoff sim`) |
| model_match | command: the block runs, the conversion bench's sixteen conversions on the whole circuit, and the model with noise off on the same sixteen inputs | 300 to 340 s of analysis a corner for the whole circuit (`signoff sim`) |
| logic_bench, logic_reset | command: the sequencer's self-checking bench with the model, and its reset test, in Icarus | about 30 and 2 s |
| flow | command: the stock OpenROAD flow on the sequencer (flow/run_flow.sh), slack at the slow and fast library corners, the comparator's and the CDAC's windows, the routed delays at the sequencer's pins, route and antenna checks, power from gate-level activity | about 4 minutes |
| sampling_switch | both sampling switches onto 2.1 pF loads; on-resistance, track error, largest device voltage | 7 to 12 (tt, ss_cold, ff_hot, from `signoff sim` runs); the sign-off skips it, since no row uses it |
| ramps | command, outside CI (`make ramps`, section 6.3): the block runs and the model's ramp at the corner, then whole-circuit staircases of 0.25 LSB a step through four code regions, against the model at the same inputs | about 1500 s of analysis a region of 70 steps (tt, two decks at once); the sign-off skips it, since no row uses it |

The whole-circuit benches and cdac_settle take the routed sequencer's delays
from its pins (CLK to CMP_CLK, SAMPLE and the DAC outputs, and the latest Q
still captured) from circuits/sequencer_timing.sp, which
measure/sequencer_timing.py writes from the flow bench's route_*_ns figures.
A deck gets only its supply from signoff, so the supply selects the library
corner: slow below 1.17 V (ss_cold), fast above 1.23 V (ff_hot), else typical.
The committed table comes from one run of the flow bench on this tree
(`bash flow/run_flow.sh`, then `python3 -m measure.sequencer_timing` on its
route_*_ns lines); the table below gives its figures in ns.

| Delay at the sequencer's pins | slow | typical | fast |
|---|---|---|---|
| CLK rise to CMP_CLK rise | 0.691 | 0.417 | 0.290 |
| CLK fall to CMP_CLK fall | 0.604 | 0.363 | 0.253 |
| CLK rise to SAMPLE rise | 2.230 | 1.344 | 0.950 |
| CLK fall to SAMPLE fall | 0.883 | 0.532 | 0.372 |
| CLK fall to the latest DAC output | 1.062 | 0.639 | 0.447 |
| Latest Q at comp_q still captured, from CLK fall | 0.164 | 0.122 | 0.086 |

The whole-circuit benches run at reltol 1e-3 and set their maximum time step,
for the reasons in the design notes. They exceed the plan's 300 s of CPU a run.
The ngspice elapsed times of every run of an earlier clean-clone sign-off
added up to 9639 s (2.68 CPU-hours) in 63 runs of both configurations,
faults included; that sum was not taken again. The last clean-clone run of
.ci/run on this tree took 1973 s in all on 8 cores, which two ngspice
runs of `make ramps` shared for its whole length (25 December 2026).

## 5 Layout

The CDAC side (cell cdac, 512 units and ten drivers) is drawn by the Magic
script layout/cdac.tcl from the kit's cap_cmim and MOSFET generators;
`make layout` writes build/layout/cdac.gds, and nothing generated is
committed. Both sides of the macro are instances of this cell. Its own
sign-off configuration, signoff/cdac.toml, runs the kit's KLayout DRC deck,
LVS against circuits/cdac.sp and the extraction (capacitance only), and the
cdac_settle row on the extracted netlist at every corner. Every bench of
signoff/sar_adc.toml simulates the extracted CDAC in place of its schematic.
The picture is doc/plots/cdac_layout.png, made by `make plots`.

The units sit in an array of 32 by 16 on a pitch of 3.28 by 3.52 um. Every
group is built from quads mirrored about both axes of the array, so its
centroid is the array's centre; the 2-unit group, the 1-unit group and the
dummy unit on VREFR share the centre quad. A ring of 100 dummy units with
both plates on VSS surrounds the array, and edge cells are shared among the
groups in proportion to their size. The top plate runs on TopMetal1 stripes,
one per column. Each bottom plate drops through Via4 to a Metal4 stub and
runs down its column on a track to a Metal4 bus line; the plates shield the
stubs and tracks from the top plate, and the drivers stand in a row along
the lower edge with continuous substrate and well ties.

The layout keeps the bottom plates of different groups apart, since every
group that falls charges its coupling to the groups still on VREFR from the
rail. Each layer keeps its tracks at least 1.44 um apart: the 240 and 64-unit
groups run on Metal3, the 128-unit group alone on Metal2, and the smaller
groups on Metal1, at most two a column. Plates stand 0.72 um apart in a
column and 0.48 um in a row, and the bus lines 0.55 um apart. The drivers of
the small groups, whose units sit near the array's centre, stand in the
middle of the row, so that their bus lines stay short.

The extracted figures below come from build/extracted/cdac.spice of
`signoff extract signoff/cdac.toml cdac` (extracted layout, nominal
capacitance).

| Figure | Value |
|---|---|
| Cell size | 114.04 x 100.41 um (11451 um2) |
| Top plate to VSS | 29.4 fF (1.4 % of a side) |
| Top plate to VDD and the driver inputs | 0 fF |
| Top plate to each bottom plate beyond the MIM devices | 0.318 to 0.326 fF a unit, about 7.8 % of every group's weight |
| Bottom plate to bottom plate | 487 fF in all, 135 fF between the 240 and 128 groups |
| Bottom plates to VSS | 374 fF in all |

The next table gives each group's coupling to the bottom plates of all other
groups of its side, from the same extraction.

| Group (units) | 240 | 128 | 64 | 40 | 16 | 8 | 8 | 4 | 2 | 1 |
|---|---|---|---|---|---|---|---|---|---|---|
| Coupling to other groups (fF) | 323.7 | 228.0 | 192.3 | 92.5 | 47.0 | 30.6 | 32.0 | 16.0 | 6.4 | 6.3 |

The script rules/layout_rules.py measures two of the kit's rules on the
drawn cell by itself, apart from the kit's deck that the sign-off runs:
every part of an N+ area outside NWell within 20 um of a contacted substrate
tie (LU.b), and the space beside wide lines on Metal1 to Metal5 and
TopMetal2. `make rules` runs it on the CDAC in CI, and it fails on any
violation or on an input that it cannot read. It prints one line per rule,
layer and condition with the count and the worst case, and exits as below.

| Status | Meaning |
|---|---|
| 0 | no violation |
| 1 | at least one violation |
| 2 | cannot measure: missing or unreadable file, no such cell, or no Metal1 or other required layer |

## 6 Crossings, mismatch and ramps

### 6.1 Crossings of the ranges

`make crossings` runs each block's shortest bench once, outside CI, at the
crossings of the specification's ranges that the three sign-off corners leave
out, with the configurations corners/crossings.toml and
corners/cdac_crossings.toml. The table below gives the main figure of each
bench from that run (schematic blocks, extracted CDAC for cdac_settle).

| Bench | Figure | ss, 1.26 V, -20 C | ff, 1.14 V, 95 C | ss, bcs passives, 1.14 V, -20 C | ff, wcs passives, 1.26 V, 95 C |
|---|---|---|---|---|---|
| comparator | decide_ns, at most 2.5 | 1.80 | 1.86 | 2.25 | 1.62 |
| comparator | decide_cm06_ns, at most 2.5 | 1.28 | 1.08 | 2.20 | 0.84 |
| comparator | cin_cm02_ff, cin_cm06_ff | 16.1, 16.2 | 16.0, 16.3 | 16.2, 16.4 | 15.8, 16.0 |
| comparator | kickback_mv | 1.57 | 1.22 | 1.09 | 1.77 |
| cdac_settle | settle_lsb, at most 0.25 | 0.0030 | 0.0031 | 0.0022 | 0.0026 |
| droop | droop_mv, at most 0.9 | 0.006 | 0.117 | 0.007 | -0.161 (a rise) |
| droop | entry_mv | 0.73 | 1.10 | 0.86 | 0.93 |
| sampling_switch | ron_max_ohm | 122 | 160 | 162 | 136 |
| sampling_switch | device_v_max_other (V) | 1.32 | 1.18 | 1.21 | 1.30 |

The comparator and sampling_switch rows come from runs before the slow-hot
crossing (ss, wcs passives, 1.14 V, 95 C) was added; the cdac_settle and
droop rows come from runs on this tree (`signoff sim` with the crossings'
configurations, extracted CDAC with 487 fF of bottom-plate coupling, 250 pF
on VREFH), in which the slow-hot crossing gave 0.0066 LSB and -0.072 mV
(a rise). The comparator, the sampling switch and the sequencer's
comparator window did not change, so their crossings were not rerun. At the
slow-hot crossing the comparator takes 2.57 ns (decide_ns), 2.60 ns
(decide_mid_ns) and 1.77 ns (decide_cm06_ns), and 2.52 to 2.63, 2.56 to 2.70
and 1.76 to 1.81 ns over 30 fixed-seed mismatch samples, against its 2.5 ns
rows. cdac_settle there gave 0.483 LSB in a 2.98 ns window with the drivers
of the 64 to 8-unit groups at their earlier width, then 0.187 LSB in 2.98 ns
and 0.497 LSB in 2.58 ns with the wider drivers; the routed sequencer gives
it 2.43 ns (`signoff sim`, schematic comparator, extracted CDAC, delays set
by hand for the window). At the other crossings the supply selects the
delays, so ss at 1.26 V takes the fast library's.

The comparator and the CDAC have since been made faster. At the slow-hot
crossing the faster comparator takes 1.90 to 1.97 ns (decide_ns), 1.91 to
1.97 ns (decide_mid_ns) and 1.56 to 1.60 ns (decide_cm06_ns) over 30
fixed-seed mismatch samples, with the macro's buf_4 on Q as load, against
its 2.2 ns rows (`signoff sim corners/crossings.toml comparator --corner
ss_hot --samples 30`, schematic). With the CDAC drivers 1.5 times wider,
cdac_settle there gives 0.054 LSB in a 2.5 ns window and 0.109 LSB in
2.2 ns (delays set by hand, extracted CDAC, capacitance only); with the wire
resistance extracted as well it gives 0.171 LSB in 2.5 ns. With the
bottom-plate coupling cut from 964 to 487 fF a side, cdac_settle there gives
0.0087 LSB in the routed 2.98 ns window, against 0.0195 LSB before
(`signoff sim corners/cdac_crossings.toml cdac_settle --corner ss_hot`,
extracted CDAC). The other crossings' block benches were not rerun with the
faster blocks.

Every block works at every crossing of the table and meets the limits of
its rows. The
sampling-switch bench also prints device_v_max across TOPP and VSS: 1.35,
1.65, 1.53 and 1.56 V at the crossings, and 1.51, 1.51 and 1.57 V at tt,
ss_cold and ff_hot. It comes from the bench's own step, which moves a whole
side's bottom plate by 0.9 V at once with SAMPLE high; the sequencer never
does this (design review, S1). The whole-circuit wakeup bench at ff, 1.14 V
and 95 C (`signoff sim ... wakeup --corner ff_hot --at vdd=1.14`) gave a first
code error of 0 LSB and top plates from 0.081 to 1.110 V, within the
top_plate_low and top_plate_high rows; that run had the earlier two-stage
comparator and the budgeted bridge delays. The block benches in the table ran
with the StrongARM comparator.

The wake-up bench's parameter vref_off_delay sets the delay from PD rising to
the reference pin turning off. The interface requires at least 10 ns, which
the sign-off runs; the excluded case of the reference falling with PD
(`signoff sim signoff/sar_adc.toml wakeup --corner ff_hot --at temp=95 --at
vref_off_delay=0`, extracted CDAC, schematic blocks) gave a first-code error
of 0 LSB in each of the three bursts, VREFH of 0.8917 to 0.8925 V at wake-up
and top plates from 0.065 to 1.100 V.

### 6.2 Mismatch

`make mismatch` runs fixed-seed mismatch samples outside CI: the conversion
bench over 8 samples at tt (whole circuit, extracted CDAC with the kit's
cap_cmim mismatch, schematic blocks) and the comparator bench over 30 samples
at ss_cold and ff_hot (schematic). The table below gives every conversion
sample from that run.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| code_error_lsb | 1.077 | 0.761 | 1.048 | 1.906 | 0.619 | 0.741 | 1.093 | 1.419 |
| offset_lsb | 2.000 | 2.750 | -2.250 | 0.250 | -0.250 | -1.500 | -0.750 | 0.750 |
| gain_error_pct | 2.444 | 2.470 | 2.444 | 2.625 | 2.677 | 2.496 | 2.574 | 2.625 |

Sample 4 misses the typical limit of 1.5 LSB, with an error of +1.906 LSB at
+0.6 V and -0.817 LSB at -0.5 V; every sample is within the 3 LSB of the
corners. The nominal run gives 0.43 LSB, and the capacitor mismatch of the
kit (1 % for 1 um2) moves a group by about 0.1 unit, so the spread most
likely comes from the comparator's mismatch; the cause is not analysed yet,
and the item stands in signoff/pending.

The comparator's offset_mv per sample, in the order of the seeds 1 to 30, is
listed below (mV).

| Corner | Samples | Mean and 3 sigma |
|---|---|---|
| ss_cold | 1.16, 1.13, -1.66, 4.25, -1.54, -1.22, 0.89, -0.90, -1.49, 2.17, 2.02, -1.35, 0.65, -1.19, 2.18, -0.50, 0.33, 4.07, -4.35, 0.43, -2.41, 2.97, 0.09, -1.37, -1.62, -1.38, 2.20, 1.68, 3.31, -2.03 | 6.49 (mean 0.22) |
| ff_hot | 2.49, 3.47, -2.61, 5.44, -2.09, -0.80, 1.87, -1.86, -3.18, 3.67, 2.20, -2.24, -1.23, -2.81, 2.85, 0.18, -0.16, 5.31, -5.36, 0.40, 0.86, 4.37, 0.97, -0.67, -2.53, -1.39, 0.49, 0.09, 5.12, -4.54 | 9.07 (mean 0.28) |

### 6.3 Transistor ramps

`make ramps` runs the ramps bench outside CI, at tt and then at ss_cold,
with two ngspice decks at once. At the corner it takes the block parameters
and the model's ramp as model_sndr makes them, and converts four regions of
codes on the whole circuit: codes 806 to 822 and 936 to 950, and the two
codes of largest DNL magnitude in the model's ramp outside those, with eight
codes either side. Two whole-circuit conversions at the model's inputs for a
region's end codes set its input span, 1.5 codes beyond either end, since the
circuit's gain differs from the model's by several codes there. Each region
is then converted on a staircase of 0.25 LSB (0.44 mV) a step, one step a
conversion after a settling conversion. A step rises over 1 ns from 10 ns
after a sampling instant, while the sampling switches are open, and the
measurement fails if an input sampled is not its step or the input moves
while tracking. The model converts the same sampled inputs with noise off. A
code's width is its count of steps over four, so widths resolve 0.25 LSB;
the first and last codes of a staircase are cut and left out.

The table below gives the run on this tree (`make ramps`, 25 December 2026,
whole circuit with the extracted CDAC, schematic blocks and routed delays;
model with the block parameters of the corner and the rail as a capacitance
network). The hold switch is open from the falling edge of cycle 6 to that
of cycle 14, VREFH has 250 pF and the CDAC 487 fF of bottom-plate coupling a
side. The largest difference from the model falls at the first one or two
steps of every staircase, which follow the region's calibration conversions
several codes away on the circuit but not in the model's sequence, so the
rail's memory of those conversions is not in the model's codes there; the
last column leaves those two steps out.

| Corner | Codes | Chosen by | Missing codes | Widest, narrowest code | Largest difference from the model | Without the first two steps |
|---|---|---|---|---|---|---|
| tt | 806 to 822 | fixed | none | 1.50, 0.50 LSB | 1 code | 1 code |
| tt | 936 to 950 | fixed | none | 1.50, 0.25 LSB (944) | 2 codes | 1 code |
| tt | 71 to 87 | model's ramp | none | 1.50, 0.50 LSB | 2 codes | 1 code |
| tt | 263 to 279 | model's ramp | none | 1.00, 0.50 LSB | 1 code | 1 code |
| ss_cold | 806 to 822 | fixed | none | 1.25, 0.75 LSB | 3 codes | 1 code |
| ss_cold | 936 to 950 | fixed | none | 1.25, 0.50 LSB | 4 codes | 1 code |
| ss_cold | 71 to 87 | model's ramp | none | 1.50, 0.25 LSB | 4 codes | 1 code |
| ss_cold | 263 to 279 | model's ramp | none | 1.00, 0.50 LSB | 2 codes | 1 code |

The model's own staircase missed code 933 at tt and code 802 at ss_cold at
these inputs, where the circuit missed none; model_sndr's finer ramp (16
steps a code) misses none. Each corner took about an hour on two cores.

The earlier run below came before the 250 pF rail, the coupling cut and the
model's rail network.

The next table gives that first run (`make ramps`, whole circuit with the
extracted CDAC, schematic blocks and routed delays; model with the block
parameters of the corner). It ran on the reference hold with 100 pF on VREFH
and the 150 ohm hold switch, open from the falling edge of cycle 6 to that
of cycle 14, and on the model with a fixed VREFR at each decision.

| Corner | Codes | Chosen by | Missing codes | Widest code | Largest difference from the model |
|---|---|---|---|---|---|
| tt | 806 to 822 | fixed | 816 | 815, 2.50 LSB | 7 codes |
| tt | 936 to 950 | fixed | 944, 945 | 943, 2.75 LSB | 7 codes |
| tt | 71 to 87 | model, DNL +3.42 LSB at code 79 | 78, 79 | 80, 2.50 LSB | 8 codes |
| tt | 199 to 215 | model, DNL +2.33 LSB at code 207 | 207 | 208, 2.25 LSB | 7 codes |
| ss_cold | 806 to 822 | fixed | 816 | 815, 1.75 LSB | 6 codes |
| ss_cold | 936 to 950 | fixed | 944 | 943, 2.00 LSB | 6 codes |
| ss_cold | 71 to 87 | model, DNL +2.65 LSB at code 79 | 79 | 80, 2.00 LSB | 6 codes |
| ss_cold | 199 to 215 | model, DNL +1.82 LSB at code 207 | none; 207 is 0.25 LSB wide | 208, 1.75 LSB | 6 codes |

Every other code of these regions is 0.5 to 1.25 LSB wide at tt and 0.75 to
1.0 LSB at ss_cold, but for code 934 at 0.25 LSB. Each region of about 70
steps took about 1500 s of ngspice analysis, and each corner about an hour
on two cores.

The missing codes lie at the same group boundaries as in the model and in an
earlier whole-circuit ramp at tt with the hold switch closed through the
decisions (0.45 mV steps: codes 813 to 815 and 941 to 943 missing, 816 and
944 3.6 LSB wide), but on the other side of each boundary. With the hold
switch open, VREFR falls through decisions 3 to 10 as the drivers draw
charge, where it used to recover from the pin. A decision without redundancy
then meets a top-plate difference that keeps moving the other way, so the
wide code lies below the boundary and the missing codes above it. The model
still has the rail of the closed hold switch, while the whole circuit's
end-point gain is 3.9 % high at tt with the open hold switch (conversion
bench, `signoff sim`, same circuits, against about 2.5 % with the switch
closed); the largest-difference column measures that gap of 6 to 8 codes,
not the linearity.

The bench met two failures on its way. Its first run converted nothing:
ngspice lowercases the d_cosim path, so a sequencer under a path with
capitals did not load, and ngspice only warned and ran on without it. The
bench now copies the sequencer into its run folder, and fails on that warning
and on a record with fewer conversions than steps. Spans taken from the model
alone would have missed each region: at the model's inputs for the regions'
end codes the circuit gave codes 5 to 7 away at tt, which is why the two
calibration conversions set the spans.

### 6.4 The +0.6 V conversion

Copies of the conversion bench that also save the top plates, VREFR, CMP_CLK
and Q (`signoff sim`, extracted CDAC, schematic blocks, routed delays; kept
out of the project), on the reference hold with 100 pF on VREFH and the 150
ohm hold switch, show where the conversion row's error at +0.6 V comes from.
In each run every decision follows the sign of the top-plate difference at its
CMP_CLK edge, but for two at tt within 0.15 mV of zero, and the sampled
difference is the input times 0.99847 at ff_hot and 0.99859 at tt, the same
within 0.00002 at every input, a gain that the end-point correction removes.
The comparator and the sampling gain are thus not the cause.

The table below compares the error at +0.6 V with the error that VREFR at
decision 10 alone gives, taking each code as the input over that rail and
correcting it for offset and end-point gain as the conversion row does. The
last residue is the top-plate difference at decision 10.

| Hold switch through decisions 3 to 10 | Corner | Code | Error | From VREFR at decision 10 alone | Last residue |
|---|---|---|---|---|---|
| closed (sequencer before the hold switch opened) | ff_hot | 864 | +1.977 LSB | +0.377 LSB | -3.95 mV |
| open | ff_hot | 869 | +2.432 LSB | +2.795 LSB | +1.71 mV |
| open | tt | 869 | +2.774 LSB | +2.872 LSB | +1.42 mV |
| open | tt, mismatch sample 4 | 871 | +2.185 LSB | +2.167 LSB | -4.82 mV |

With the hold switch closed the error is a decision without redundancy. At
decision 6 the top-plate difference is +0.65 mV; VREFR then recovers from
891.6 to 896.0 mV by decision 10, and since the P side has about two thirds of
a side's capacitance more lowered than the N side, this moves the difference
by about -2.9 mV. The last residue is -3.95 mV (2.2 LSB), and the code is 2
LSB high.

With the hold switch open every residue stays within about 1 LSB, but the
rail, cut from the pin through decisions 3 to 10, falls with the charge that
each code draws and keeps part of the previous conversion's fall: VREFR at
decision 10 is 873 to 885 mV at tt, lowest near 0 V and highest near the
ends. The code follows the input over that rail, so +0.6 V after +0.07 V
(876.2 mV) lies about 2.9 LSB above the line through the end groups (883.4 to
884.0 mV) and -0.5 V (877.6 mV) 1.9 LSB below it. The open hold switch
therefore does not mend the +0.6 V error: the conversion bench at tt gives
2.774 LSB, over the 1.5 LSB of conversion_typ, with a gain error of
3.892 %, and 2.432 LSB at ff_hot.

The mismatch run of the same bench (`signoff sim ... conversion --corner tt
--samples 4`, same circuits) gives 1.874 to 2.427 LSB over samples 1 to 4.
Sample 4 adds a comparator offset of about -6 mV at the 0.16 V common mode of
the last decisions (at +0.6 V decisions 9 and 10 give 1 at -3.1 and -4.8 mV),
which shifts every code alike and which the offset correction removes; its
+0.6 V error is again the rail's. Sample 4 was not rerun with the hold switch
closed.

On this tree (250 pF on VREFH, a hold switch of about 30 ohm and the CDAC
with 487 fF of bottom-plate coupling) the clean-clone CI run gives +0.6 V
errors of 1.226, 1.140 and 1.593 LSB at tt, ss_cold and ff_hot, still the
largest of the bench but for the first -0.85 V conversion at ss_cold. The
mismatch run was not repeated on this tree.

## 7 Documents

- doc/datasheet.rst: the macro's datasheet, with its plots in doc/plots made
  by doc/plot_figures.py (`make figures`, from the records of a sign-off run)
  and layout/plot_layout.py (`make plots`).
- doc/design_review.rst: the failing cases of the plan's review and their fixes.
- doc/design_notes.rst: the design failures met, with cause and fix.
- signoff/pending: every row and part not met or not built yet, with its reason.
