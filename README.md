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
 VREF --[reference_hold]--- VREFH (100 pF) --- header --- VREFR |
            ^ PD directly, HOLD_EN, RAIL_EN                     |
 CLK, RST_N, PD -------------------------------------> [sar_sequencer]
```

RESULTS_TABLE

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
| CLK running after PD rises | at least 8 cycles (53 ns), for the park sequence |
| First DONE after PD falls | about 58 cycles (390 ns) |

## 3 Tools

The project needs `signoff`, its sign-off command (`signoff help`). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending. The benches also need ngspice with
d_cosim, Icarus Verilog and the ihp-sg13g2 kit under PDK_ROOT; `make setup`
installs Make, Python's venv, NumPy and pytest.

Two commands set up a fresh machine. The first runs the main job (build,
tests and sign-off), the second passes the tests alone.

```
bash .ci/run
make test
```

## 4 Benches

BENCH_TABLE
