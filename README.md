# ammdiodethermal

ammdiodethermal is a SKY130 hard macro that reads die temperature from -40 to 125 C and returns
a 10-bit code with a range bit. Two sensing cores precharge a MIM capacitor and let it discharge
through a diode-connected pnp_05v5. Core A stops at t1 = 1 us and core B at t2 = 8 us, so the
two held voltages differ by n kT/q ln 8 and no bandgap is needed. A charge-sharing SAR divides
V_A with a binary capacitor DAC until it matches V_B, which gives X = dV/V_A. The host maps the
code to X/(1-X), computes mu = a X/(a X + 1) and T = A mu + B, with A and B from a two-point trim
at 0 and 100 C. A PMOS header and rail clamps take the macro to zero current in power-down.

```
 VDD ──[header]──┬── vdda_g ──────────┬──────────────┬─────────────┐
   pd ──►  clamps └── vddd_g ──┐      │              │             │
                               │  [sense_core A] [sense_core B] [comparator]
 clk ──► [power_ctl] ─gclk,rst─► [sar_ctrl]  cap_a ─┬── inp        │ cap_b ── inn
   (on VDD)    ◄─code,done──┤  controls            │               ▲
 code, range, valid ◄─isolated │              [share tgate]          │
                               │               dac_top [cdac: 10 b + two-valued C_off]
                               └◄───────────── q ─────────────────────┘
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), with the co-simulated RTL
for the conversion benches and the synthesised kit cells for the `cycle` bench. The
columns tt, ss_cold and ff_hot of the rows that `signoff run` judges come from the CI run of
`signoff run signoff/ammdiodethermal.toml`. The figures marked with a star come from
`signoff sim signoff/ammdiodethermal.toml BENCH --corner CORNER` runs made during design at
corners where no row asks for the bench.

| row | limit | tt | ss_cold | ff_hot | bench | state |
|---|---|---|---|---|---|---|
| conversion at typical | 2 LSB from the line | 1.80 LSB | | | `sweep` | met |
| conversion at every corner | 2 LSB | 1.80 LSB | 1.97 LSB | 3.68 LSB | `sweep` | open |
| inaccuracy after trim (5 mismatch samples at tt) | 2.0 C | 0.61 C | 1.19 C | 0.26 C | `sweep` | met |
| inaccuracy with 5 mismatch samples at the corner | 2.0 C | 0.61 C | 2.70 C * | 0.50 C * | `sweep` | open |
| LSB at -40 C | under 0.3 C | 0.278 C | 0.285 C | 0.270 C | `sweep` | met |
| supply sensitivity at 27 C | 0.5 C | 0.18 C | 0.19 C * | 0.00 C * | `supply` | met |
| wake-up to first valid code | under 60 us | 52.75 us | 52.75 us | 52.75 us | `cycle` | met, with the sequence exact |
| energy per conversion | 1.2 nJ | 0.78 nJ | 0.59 nJ * | 1.37 nJ * | `cycle` | met |
| power-down current | 1 uA | 0.36 nA * | 0.24 nA * | 16 nA | `cycle` | met |
| power-down current at 27 C (stretch) | 50 nA | 0.36 nA | | | `cycle` | met |
| gate-view code against the co-simulated code | 2 LSB | 1 LSB | 1 LSB | 0 LSB | `cycle` | met |
| temperature-referred noise (estimate from .noise) | 0.2 C rms | 0.171 C | 0.194 C | 0.126 C | `noise` | met |
| droop of the held cap_b | 95 uV | 71 uV * | 59 uV * | 127 uV | `hold` | open |
| code and range stable after valid | 0 changes | 0 | 0 | 0 | `sweep` | met |
| model against transistors, logic bench, flow | | | | | | not built |

The `cycle` figures come from `signoff sim` runs at each corner, not yet from a CI run. The bench
releases pd at 1 us, raises it again 0.25 us after the first valid code and averages the supply
current over three clock periods from 2 us later. It counts a figure only when the gate view
follows the edge table exactly, and it did at all three corners with reltol=1e-4, gear and a
10 ns maximum step.

Only `SIGNOFF PASS` from the project's sign-off tool is a sign-off, and the macro is not signed off
yet. Every row that is not met, and every part that is not built, stands in `signoff/pending`
with its reason. The table above is copied from the runs it names. A co-simulated conversion of
about 62 us takes 53 s of CPU time at tt (`sweep`, figure `cpu_s`), and one gate-view `cycle` run
takes 10.4 to 12.4 CPU-minutes and 1.6 GB (`cycle`, figure `cpu_s`). A whole CI run took 25 minutes on 8 cores (1468 s, the last run on a clean clone).

## Build and test

The project needs the tools of the SKY130 design machine on PATH: ngspice 45 with XSPICE and
vlnggen, Verilator, Yosys, Icarus Verilog, and the kit under `$PDK_ROOT`. It also needs
`signoff`, the sign-off command installed on that machine, whose last line is the verdict. Only
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the co-simulated logic and runs the seven-point conversion at tt, printing every code, its range bit and the trimmed temperature error |
| `make test` | builds both logic views and runs the project's tests (`pytest`) |
| `make sim BENCH=noise CORNER=ss_cold` | one bench at one corner |
| `make signoff` | the whole sign-off, as CI runs it |

`.ci/run` installs what it uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| clk | in | 1 MHz conversion clock, both edges used |
| pd | in | 1 powers the macro down, with the clock gated and the outputs held low |
| code[9:0] | out | result of the last conversion |
| range | out | 1 when the result is in the high window of C_off |
| valid | out | rises with the first result after pd falls and stays high |

The combined code is code + 620 range, and the host reads X/(1-X) = (code + 620 range + 376) 1.1204e-4.
These constants come from the typical schematic sweep.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file, and the co-simulation wrapper of the logic |
| `rtl/` | SystemVerilog of the SAR controller and the always-on power control |
| `benches/` | ngspice testbenches and their Python post scripts |
| `model/` | the host arithmetic, and later the error and noise model |
| `scripts/` | the Yosys script and the netlist converters of the logic views |
| `signoff/` | the sign-off configuration, the locked limits and `signoff/pending` |
| `doc/` | design review table and design notes |
| `tests/` | the project's own tests |
