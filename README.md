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

Figures from CI's run of `.ci/run` on 430fed9 (`doc/runs.rst`), on the schematics unless stated.
The drawn Vernier's span comes from its extraction, through `signoff sim signoff/vernier_drawn.toml vernier`. The
model rows come from the real-number model, whose parameters come from the schematic's block runs at that corner.
The datasheet (`doc/datasheet.rst`) gives the same figures, and the runs are listed in `doc/runs.rst`.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| vernier_span | 4.85 ns to 5.15 ns | 5.003 (code 6) | 5.025 (code 10) | 5.086 (code 6) | schematic, bench `vernier`, CI's run |
| vernier_drawn_span | 4.85 ns to 5.15 ns | fails (open); 4.955 (code 5) from edges 2 and 15 | 4.706 (code 9, open) | 5.064 (code 8), from edges 2 and 15 alone | extraction, bench `vernier --span`, CI's run |
| vernier_step_positive | above 0 ps, 8 samples | 0 to 159.4 ps, all 8 trim | 36.8 to 158.1 ps in 6 samples, samples 1 and 6 at −20.0 and −36.1 ps (open) | 29.8 to 125.0 ps, all 8 trim | schematic, CI's run |
| midscale_typical | 2 LSB, 3 samples | 1 LSB; 1, 0 and 0 LSB in samples 1 to 3 | | | schematic, bench `converter`, CI's run |
| midscale | 3 LSB | 1 LSB | 1 LSB | 1 LSB | schematic, bench `converter`, CI's run |
| supply_current | 0.8 mA | 0.762 mA (logic 0.596) | | | schematic, and OpenSTA on the routed logic with its SPEF, CI's run |
| autozero_stability | 45 degrees | 58.1 | 50.8 | 62.4 | schematic, bench `comparator`, CI's run |
| comparator_noise (stretch) | 0.3 mV | 0.082 mV | 0.070 mV | 0.099 mV | schematic, estimate from .noise, CI's run |
| bias_settle | 2 µs | 1.36 µs | 1.64 µs | 1.10 µs | schematic, bench `bias`, CI's run |
| bias_startup | 1% | 9.2e-5 % | 7.5e-5 % | 0 % | schematic, bench `bias`, CI's run |
| gain_error | 0.3 %FS | 0.067 | 0.024 | 0.024 | model, bench `model`, CI's run |
| dnl | 0.8 LSB | 0.563 | 0.625 | 0.687 | model on the schematic Vernier, bench `model`, CI's run; with the drawn Vernier it fails at ss_cold and is at its limit at tt |
| inl | 1.5 LSB | 0.737 | 1.305 | 1.328 | model, bench `model`, CI's run |
| sndr (58 dB stretch) | 56 dB | 57.47 | 57.74 | 56.79 | model, CI's run, noise estimates from .noise |
| model_agreement | 2 LSB | 4 LSB (open) | 2 LSB | 2 LSB | model against schematic, bench `converter`, CI's run |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | RTL and netlist in Icarus, bench `logic`, CI's run |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | 0.177 ns, 0.066 ns, 0 | | | routed layout at the flow's slow and fast corners, bench `flow`, CI's run |

The drawn span is read from F edges 2 and 15 as 16/13 of their distance. Those edges hold 13 codes, and on the
drawn line the code widths alternate between the two stage kinds far more than on the schematic, so that reading is
not sixteen mean steps: the row fails at tt as well as at ss_cold, and the ff_hot figure rests on edges 2 and 15
alone. The benches have not bracketed the drawn line's inner edges at its trimmed code, and no bench converts
through the drawn Vernier, so neither this verdict nor the one on DNL below is a figure of the project's runs. The
same alternation leaves some output codes holding one narrow raw code, a small part of an LSB wide, so with the
drawn Vernier DNL fails at ss_cold and is at its limit at tt; the DNL figures above use the schematic Vernier's
edges.

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| vernier_stop_code_margin | at least 1 | 6 | 5 | 6 | schematic, bench `vernier`, CI's run |
| vernier_joint_error | at most 156 ps | 77.1 ps | 220.9 ps (open) | 137.7 ps | schematic, bench `vernier`, CI's run |
| vernier_edge_margin | at least 0 ps | 73.8 ps | 32.1 ps | 52.7 ps | schematic, bench `vernier`, CI's run |
| vernier_code_step | at most 4% | 5.5% (open) | 6.3% (open) | 8.5% (open) | schematic, bench `vernier`, CI's run |
| vernier_code_order | 1 | 1 | 1 | 1 | schematic, bench `vernier`, CI's run |
| vernier_hold | 1 | 1 | 1 | 1 | schematic, bench `vernier`, CI's run |
| autozero_residual | at most 0.5 LSB | 0.067 | 0.248 | 0.058 | schematic, bench `comparator`, CI's run |
| comparator_gain | at least 30 dB | 37.8 | 38.8 | 35.7 (31.8 at 1.62 V, 85 C) | schematic, bench `comparator`, CI's run |
| comparator_noise_budget | at most 0.15 mV | 0.082 | 0.070 | 0.099 | schematic, estimate from .noise, CI's run |
| sampler_ron_trk, sampler_ron_conv | at most 10 kΩ | 1.44, 2.15 | 5.87, 7.69 | 0.97, 1.42 | schematic, bench `sampler`, CI's run |
| ramp_code_margin | at least 1 | 12 | 14 | 8 | schematic, bench `ramp`, CI's run |
| ramp_slope | 1.78 to 1.97 V/µs | 1.887 | 1.866 | 1.857 | schematic, bench `ramp`, CI's run |
| ramp_rout | at least 50 MΩ | 211.4 | 65.2 | 66.0 | schematic, bench `ramp`, CI's run |
| ramp_step | at most 5% | 4.53 | 4.53 | 4.51 | schematic, bench `ramp`, CI's run |
| ramp_bow | −0.2 to 0.2 LSB | +0.184 | +0.159 | +0.188 | schematic, bench `ramp`, CI's run |
| ramp_loop_stability | at least 45 degrees | 67.3 | 69.0 | 69.6 | schematic, bench `ramp_loop`, CI's run |
| ramp_settle | at most 3 µs | 0.757 | 0.851 | 0.638 | schematic, bench `bias`, CI's run |
| top_plate_low | at least 0 V | 0.079 V | −0.049 V (open) | 0.200 V | schematic, bench `converter`, CI's run |
| top_plate_high | at least 0 V below vdd | 0.354 V | 0.268 V | 0.403 V | schematic, bench `converter`, CI's run |
| comparator_arm_margin | at least 5 ns | 7.56 | 5.0026, 2.6 ps to spare | 8.92 | schematic, bench `converter`, CI's run |
| vcm_shift | at most 0.488 mV | 0.271 | 0.238 | 0.322 | schematic, bench `converter`, CI's run |
| above_span | 1023 | 1023 | 1023 | 1023 | schematic, bench `converter`, CI's run |

Rows not met and parts not built are listed in `signoff/pending`. Trim codes, the step at every code, the crossings,
the drift of one trim and the CPU time of each bench are in `doc/runs.rst`.

## Use

Two commands set up and check a fresh clone:

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and converts one DC input (`VIN=0.7` by default) at tt, printing the code |
| `make test` | netlists, draws the Vernier, runs `signoff run` on each configuration, prints the open items and runs the tests |

The tools are the ones this machine's image provides: ngspice 45, xschem, Icarus Verilog, Verilator, Yosys,
OpenROAD with its stock flow under `$FLOW_HOME`, OpenSTA, Magic, netgen and KLayout, with the SKY130 PDK under
`$PDK_ROOT`. Python 3.11 with NumPy and pytest runs the benches and tests, and matplotlib draws the datasheet's
curves (`make deps` installs the three when they are missing). `make plots` redraws the curves from a model run.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It runs the benches at the
corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is listed in `signoff/pending`.
