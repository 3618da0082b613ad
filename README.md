# ammdiodethermal

ammdiodethermal is a SKY130 hard macro that reads die temperature from -40 to 125 C and returns
a 10-bit code with a range bit. Two sensing cores precharge a MIM capacitor and let it discharge
through a diode-connected pnp_05v5. Core A stops at t1 = 1 us and core B at t2 = 8 us, so the
two held voltages differ by n kT/q ln 8 and no bandgap is needed. A charge-sharing SAR divides
V_A with a binary capacitor DAC until it matches V_B, which gives X = dV/V_A. The host maps the
code to X/(1-X), computes mu = a X/(a X + 1) and T = A mu + B, with A and B from a two-point trim
at 0 and 100 C. A PMOS header and rail clamps take the macro to zero current in power-down.

```
 VDD ──[header]──┬── vdda_g ──────────┬──────────────────────────┬─────────────┐
   pd ──►  clamps └── vddd_g ──┐      │                          │             │
                               │  [sense_pair: core A, core B]   [comparator]
 clk ──► [power_ctl] ─gclk,rst─► [sar_ctrl]  cap_a ─┬── inp        │ cap_b ── inn
   (on VDD)    ◄─code,done──┤  controls            │               ▲
 code, range, valid ◄─isolated │              [share tgate]          │
                               │               dac_top [cdac: 10 b + two-valued C_off]
                               └◄───────────── q ─────────────────────┘
```

## Results

The datasheet (`doc/datasheet.rst`) gives the pins, the timing, the host formula, the trim and the curves.
The two sensing cores are drawn (`layout/`) and every bench simulates their extracted netlist,
with the parallel MIM units merged per pair of nets. The comparator, DAC, share switch and header
are simulated from their schematics, with junction areas and wire estimates. The conversion
benches co-simulate the RTL, and the `cycle` bench runs the synthesised kit cells. Every block
carries its junctions and wiring, extracted or estimated, except the SAR logic, whose kit cells
are simulated from their netlists without parasitics or wiring. Every figure
below comes from the CI run on a clean clone of commit 2a6b241 (`signoff run
signoff/ammdiodethermal.toml`), whose circuits, benches, model and configurations this commit
carries unchanged (only documents, plots and the text of `signoff/pending` changed after it),
unless a star marks it as a `signoff sim` run during design. The `model` rows come from the
model, checked against seven conversions on transistors in the same bench.
Rows with samples give the worst of five fixed-seed mismatch samples at each corner.

| row | limit | tt | ss_cold | ff_hot | bench | state |
|---|---|---|---|---|---|---|
| conversion at typical | 2 LSB from the line | 1.02 LSB | | | `sweep` | met |
| conversion at every corner | 2 LSB | 1.02 LSB | 0.68 LSB | 1.51 LSB | `sweep` | met |
| inaccuracy after trim, 5 mismatch samples a corner | 2.0 C | 0.43 C | 0.64 C | 0.45 C | `sweep` | met |
| LSB at -40 C | under 0.3 C | 0.286 C | 0.294 C | 0.279 C | `sweep` | met |
| supply sensitivity at 27 C | 0.5 C | 0.18 C | | | `supply` | met |
| wake-up to first valid code | under 60 us | 52.75 us | 52.75 us | 52.75 us | `cycle` | met, sequence exact |
| energy per conversion | 1.2 nJ | 0.72 nJ | 0.56 nJ | 1.17 nJ | `cycle` | met (row at tt) |
| power-down current | 1 uA | 0.37 nA | 0.25 nA | 16 nA | `cycle` | met (row at ff_hot) |
| power-down current at 27 C (stretch) | 50 nA | 0.37 nA | | | `cycle` | met |
| gate-view code against the co-simulated code | 2 LSB | 1 LSB | 0 LSB | 2 LSB | `cycle` | met |
| temperature-referred noise (estimate from .noise). The noise is estimated at each corner's own temperature. It grows toward -40 C, and at -40 C with typical and with fast transistors the estimate exceeds 0.2 C rms. | 0.2 C rms | 0.165 C | 0.188 C | 0.120 C | `noise` | met |
| droop of the held cap_b, preamp off, e19 to bit 0's h5 | 95 uV | | | 2.9 uV | `hold` | met |
| code and range stable after valid | 0 changes | 0 | 0 | 0 | `sweep` | met |
| share residual at the latch, 5 mismatch samples | 20 uV | 0.23 uV | 0.33 uV | 0.87 uV | `share` | met |
| low window start in one 15 LSB band | 317.5 to 332.5 LSB | 332.5 | 318.4 | 352.4 | `share` | open |
| floating-plate leak over the share phase | 11 uV | | | 3.1 uV | `share` | met |
| comparator resolution | 20 uV | 5.0 uV | 4.9 uV | 5.3 uV | `comparator` | met |
| input pair V_SD above 4 kT/q at 0.35 V | 0 mV | 482 mV | 763 mV | 134 mV | `comparator` | met |
| first-stage gain at 0.35 V | at least 3.5 | 5.30 | 3.94 | 6.08 | `comparator` | met |
| enable step difference at the decision | 0.5 LSB | 0.31 LSB | 0.09 LSB | 0.22 LSB | `comparator` | met |
| preamp energy per conversion | 0.20 nJ | 0.17 nJ | | | `comparator` | met |
| model against transistors after the same trim | 0.3 C | 0.226 C | | | `model` | met |
| model, worst trimmed error over a 1 C sweep (stretch) | 1.0 C | 0.276 C | | | `model` | met |
| model, codes left at each end of the window after a 3 mV offset | at least 30 | 131.5 | | | `model` | met |
| logic bench against its sequence model | 0 failures | 0 | | | `logic` | met |
| unknown outputs after reset (Icarus) | 0 | 0 | | | `logic` | met |
| setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 48.96 ns | | | `flow` | met |
| hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.163 ns | | | `flow` | met |
| violations after detailed routing | 0 | 0 | | | `flow` | met |

The drawn pair passes its own configuration (`signoff run signoff/sense_pair.toml`, SIGNOFF PASS):
zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match in netgen, and a
difference of 0.0 to 0.1 uV between the two cores after the same 1 us decay (row at most 20 uV).
Its extraction puts 1.17 pF of wiring on each core and 0.1 fF between them, and the DAC's
schematic carries the same wiring for each unit, so C_DAC/C_A keeps its ratio.

![layout of the sensing pair](doc/sense_pair_layout.png)

The block benches also ran once at five crossings of the ranges outside CI (`make crossings`),
and every block row held there; the figures are in the design notes.

Only `SIGNOFF PASS` from the project's sign-off tool is a sign-off, and the macro is not signed
off yet. Every row that is not met, and every part that is not built, stands in `signoff/pending`
with its reason.

### Time

| item | CPU | source |
|---|---|---|
| one co-simulated conversion, 61 us | 17.8 to 30.3 s alone, 27.2 to 31.9 s at most with eight runs at once, over the plan's 30 s (listed in `signoff/pending`); CPU seconds move by up to 30% from run to run | `cycle` (cosim_cpu_s) and `sweep` (cpu_s) in CI |
| one gate-view cycle: wake, conversion, power-down | 11.5 to 13.5 min | `cycle` (cpu_s) in CI |
| `sweep` at one corner with its five samples (42 conversions) | about 20 min | `signoff sim` runs* |
| `make layout`: GDS and Magic extraction of the pair | 3 s | design runs* |
| `model` at tt: IV sweeps, capacitance and sharing runs, `.noise`, seven conversions | 3.5 to 3.9 min | `signoff sim` runs* |
| `logic`: Verilator build and bench, Icarus reset test | 11.6 s | CI |
| `flow`: the SAR logic through OpenROAD, 278 cells on a 70 um die | 3.0 min | CI |
| DRC, LVS and extraction of the pair | 6 s, 2 s and 2 s wall | CI's `signoff run signoff/sense_pair.toml` |
| whole CI (`.ci/run`) on 8 cores | 106 CPU-minutes and 1430 s wall for 2a6b241, then 185.7 and 168.5 CPU-minutes (2348 and 2134 s wall) for 480dc02 and de0ec06 with the same circuits and benches, over the 150 of the budget (listed in `signoff/pending`) | clean-clone runs |

## Build and test

The project needs the tools of the SKY130 design machine on PATH: ngspice 45 with XSPICE and
vlnggen, Verilator, Yosys, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with its flow scripts
under `$FLOW_HOME`, the kit under `$PDK_ROOT`,
and gdstk from PyPI for the layout script. It also needs
`signoff`, the sign-off command installed on that machine, whose last line is the verdict. Only
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the co-simulated logic and the layout, runs the seven-point conversion at tt with the conversions side by side (`JOBS`, at most 7), and prints a table of temperature, code, range, trimmed reading and error (24 s wall on 8 cores) |
| `make test` | builds both logic views and the layout of the sensing pair, and runs the project's tests (`pytest`) |
| `make layout` | draws the sensing pair (`build/layout/sense_pair.gds`) and writes its merged extraction |
| `make layout-png` | redraws `doc/sense_pair_layout.png` from the GDS |
| `make plots` | redraws the datasheet curves in `doc/` from the last whole sign-off run |
| `make model` | the model bench at tt: fits the diode, the DAC and the noise, and compares the model with seven conversions |
| `make host-constants` | runs the model bench at tt and rewrites the host constants in `model/host.py` and `benches/share.sp` from its fit |
| `make logic-bench` | the logic's Verilator bench and Icarus reset test |
| `make flow` | the SAR logic through the OpenROAD flow on sky130hd, with its slack and routing figures |
| `make crossings` | the block benches once at the five crossings of the ranges, outside CI |
| `make sim BENCH=noise CORNER=ss_cold` | one bench at one corner |
| `make signoff` | the whole sign-off, as CI runs it |

`.ci/run` installs what it uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| clk | in | 1 MHz conversion clock, both edges used |
| pd | in | 1 powers the macro down, with the clock gated and the outputs held low. pd must be high while VDD ramps and until VDD is within 1.62 to 1.98 V, because the macro has no power-on reset. With pd low at power-up the logic is not reset, and the first code flagged valid can be wrong. |
| code[9:0] | out | result of the last conversion |
| range | out | 1 when the result is in the high window of C_off |
| valid | out | rises with the first result after pd falls and stays high |

The combined code is code + 620.6 range, and the host reads X/(1-X) = (code + 620.6 range + 331.4) 1.1451e-4,
with a = 11.8. These constants are generated by `make host-constants` from the `model` bench at tt (`model/host.py`).

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file, and the co-simulation wrapper of the logic |
| `rtl/` | SystemVerilog of the SAR controller and the always-on power control |
| `benches/` | ngspice testbenches and their Python post scripts |
| `model/` | the host arithmetic and the model of errors and noise: diode fit, decay, DAC, mismatch, and the host-constant generator |
| `scripts/` | the Yosys script and the netlist converters of the logic views |
| `layout/` | the gdstk script of the sensing pair, its extraction and unit-merging scripts, the picture script, and `logic/` with the OpenROAD flow's configuration, constraints and scripts for the SAR logic |
| `signoff/` | the sign-off configurations (the macro and the drawn pair), the locked limits, `signoff/pending`, and `crossings/`, which CI does not run |
| `doc/` | datasheet, design review table, design notes, the curves and their script (`doc/plots.py`), and the layout picture |
| `tests/` | the project's own tests |
