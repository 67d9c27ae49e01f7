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

Figures at tt (1.8 V, 25 C) unless stated. Each names the run that made it and whether it comes from the schematic,
the extraction or the model.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| Every row | | not measured yet | |

Rows not met yet and parts not built yet are listed in `signoff/pending`.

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
