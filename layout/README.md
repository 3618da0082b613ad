# Layout of the sensing cores

The two sensing cores are drawn as one block, `sense_pair`, by `sense_pair.py` with gdstk. The
script draws its own transistors, unit capacitors, taps and wiring from the kit's layers and rules,
and places the kit's `sky130_fd_pr__pnp_05v5_W3p40L3p40` cell, read from `$PDK_ROOT` when the block
is built. Nothing drawn is committed: `make layout` writes `build/layout/`.

![sense_pair layout](../doc/sense_pair_layout.png)

## Floorplan

- The 2 x 4096 units of C_S sit in 128 columns of 64 units, at a pitch of 1.94 um. Columns are
  assigned A B B A, repeated, so both cores have their centroid in the middle of the array. A ring
  of dummy units, top and bottom plates on vss, surrounds the array.
- One met3 plane, on vss, is the bottom plate of every unit. Each column's top plates are joined by
  a met4 stripe, which leaves the array through the gap to its right, above the top dummy row.
- A grounded met4 line runs in every gap between columns, and the dummies' ties continue as
  grounded lines between the stripes above the array. Without them the stripes of A and B coupled
  cap_a to cap_b by 429 fF.
- The buses cap_a and cap_b run on met2 between grounded met2 lines, under the bottom-plate
  plane, which is extended over them. Every stripe ends at the same height and drops to its own bus
  through a hole in the plane, so the stripes of A and B see the same ground.
- The four diodes sit side by side above the buses, in the order dummy, A, B, dummy, sharing their
  collector rings. The dummies have emitter, base and collector on vss.
- Core A's base driver, precharge inverter and T-switch sit left of the diodes and core B's are
  their mirror image on the right. The thick-oxide switch next to cap has its own n-well, 2 um from
  the thin-oxide well.

## Ports

| port | layer | where |
|---|---|---|
| vdda_g | met1 | rail along the top of the cores |
| vss | met1 | rail along the bottom of the cores and diodes |
| pre_a, run_a, pre_b, run_b | met2 | top edge of each core |
| cap_a, cap_b | met2 | left end of each bus |

## Figures

Figures come from the extracted layout (Magic, capacitance only) and from `signoff run
signoff/sense_pair.toml`.

| item | value |
|---|---|
| area | 37,117 um2 (253 um by 147 um) |
| cap_a to vss, cap_b to vss (wiring, besides the units) | 2.311 pF, 2.310 pF |
| cap_a to cap_b | 5.4 fF |
| `pair` difference of the held voltages, tt, ss_cold, ff_hot | 1.2 uV, 0.8 uV, 1.9 uV (limit 20 uV) |

## Build

| command | what it does |
|---|---|
| `make layout` | draws `build/layout/sense_pair.gds`, extracts it with Magic (`extract.tcl`) and merges the parallel units (`merge_units.py`) into `build/layout/sense_pair.spice` |
| `make layout-png` | redraws `doc/sense_pair_layout.png` with KLayout (`picture.py`) |
| `signoff run signoff/sense_pair.toml` | DRC, LVS, extraction, the `pair` row and the planted layout fault |

The models configuration simulates `build/layout/sense_pair.spice`, in which every group of units
between the same two nets is one `m=N mult=N` instance. With 8,580 separate units one `hold` run at
tt took 128 s of CPU, against 47 s merged and 39 s on the schematic.
