# Alkvern

Alkvern is a 10-bit, 1 MS/s single-slope ADC hard macro on SKY130 for a general-purpose microcontroller. The input
is sampled on a MIM capacitor, a trimmed ramp sweeps against it, and an auto-zeroed comparator marks the crossing. A
200 MHz Gray counter counts whole clock periods, and a Vernier line of delay latches times the comparator edge to the
next clock edge in steps of 312.5 ps. The span is 0.2 V to 1.2 V from a 1.62 V to 1.98 V supply, over -40 C to 85 C.

```
 vin ─▶ sampler (Cs, bottom plate) ─▶ comparator ─▶ start ┐
            ▲ ramp                      ▲ vcm, az          ▼
 bias ─▶ ramp (5-bit trim)        bias ─┘       vernier (edge detect, 18 stages, 4-bit stop trim, own bias)
  │                                         clk ─▶ stop ─┘     │ stop, t[17:0]
  └─ vcm, currents                                             ▼
 clk, rst_n, en, trim writes ─▶ alkvern_ctrl (sequencer, Gray counter, decode, correction) ─▶ data[9:0], valid
```

## Results

Figures at tt (1.8 V, 25 C) on the schematics, from `signoff sim signoff/alkvern.toml BENCH --corner tt --samples 0`
unless stated. No block is drawn yet, so no figure comes from an extraction, and the real-number model is not written,
so no figure comes from the model.

| Row | Limit | Figure at tt | Source and run |
|---|---|---|---|
| midscale_typical | 2 LSB at tt, 3 mismatch samples | 0 LSB in each of 3 samples | schematic, bench `converter` in the CI run of `signoff run` |
| midscale | 3 LSB at every corner | 0 LSB at tt and ss_cold, ff_hot not trimmed | schematic, bench `converter` in the CI run of `signoff run` |
| supply_current | at most 0.8 mA | 0.420 mA (analog 0.135, logic 0.284) | schematic for the analog part, OpenSTA on the synthesised logic with the run's activity, CI run of `signoff run` |
| model_agreement | 2 LSB | not measured | the model is not written |
| vernier_span | 4.85 ns to 5.15 ns | 5.049 ns at code 12 (4.947 ns at ss_cold, code 2; ff_hot ends on code 15) | schematic, bench `vernier` |
| vernier_step_positive | above 0 ps | 132 ps without mismatch (252 ps at ss_cold) | schematic, bench `vernier`, `--samples 0` |
| gain_error, dnl, inl, sndr | 0.3%, 0.8 LSB, 1.5 LSB, 56 dB | not measured | the model is not written |
| autozero_stability | at least 45 degrees | 93.6 degrees | schematic, bench `comparator` |
| comparator_noise (stretch) | below 0.3 mV | 0.093 mV rms, estimate from .noise | schematic, bench `comparator` |
| bias_settle | at most 2 µs | 0.69 µs | schematic, bench `bias` |
| bias_startup | at most 1% | 9.2e-5 % | schematic, bench `bias` |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | RTL and synthesised netlist in Icarus, bench `logic` |
| flow_setup, flow_hold, flow_violations | no negative slack, no violation | not measured | the flow script is not written |

The project's own rows at tt:

| Row | Limit | Figure at tt | Source and run |
|---|---|---|---|
| autozero_residual | at most 0.5 LSB | 0.173 LSB | schematic, bench `comparator` |
| sampler_ron_trk, sampler_ron_conv | at most 10 kΩ | 1.44 kΩ, 1.44 kΩ | schematic, bench `sampler` |
| ramp_code_margin | at least 1 | 11 (code 11) | schematic, bench `ramp` |
| ramp_slope | 1.78 to 1.97 V/µs | 1.871 V/µs | schematic, bench `ramp` |
| ramp_rout | at least 50 MΩ | 199 MΩ (ss_cold 64, ff_hot 58) | schematic, bench `ramp` |
| ramp_step | at most 5% | 4.54% | schematic, bench `ramp` |
| ramp_bow | -0.2 to 0.2 LSB | -0.15 LSB (ss_cold -0.29, ff_hot +1.21, open) | schematic, bench `ramp` |
| ramp_settle | at most 3 µs | 0.89 µs | schematic, bench `bias` |
| vernier_stop_code_margin | at least 1 | 3 (ss_cold 2) | schematic, bench `vernier` |
| vernier_joint_error | at most 156 ps | 82 ps (ss_cold 44 ps) | schematic, bench `vernier` |
| vernier_hold | 1 | 1 | schematic, bench `vernier` |

Rows not met yet and parts not built yet are listed in `signoff/pending`. The trim codes, the figures at the other
corners and the CPU time of each bench are in `doc/runs.rst`.

## Use

Two commands set up and check a fresh clone:

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and converts one DC input (`VIN=0.7` by default) at tt, printing the code |
| `make test` | netlists, runs `signoff run` on each configuration, prints the open items and runs the tests |

The tools are the ones this machine's image provides: ngspice 45, xschem, Icarus Verilog, Yosys, OpenSTA, Magic and
netgen, with the SKY130 PDK under `$PDK_ROOT`. Python 3.11 with NumPy and pytest runs the benches and tests
(`make` installs pytest when it is missing).

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It runs the benches at the
corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is listed in `signoff/pending`.
