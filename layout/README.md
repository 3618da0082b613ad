# Layout of the sensing cores

The two sensing cores are drawn as one block, `sense_pair`, by `sense_pair.py` with gdstk. The
script draws its own transistors, unit capacitors, taps and wiring from the kit's layers and rules,
and places the kit's `sky130_fd_pr__pnp_05v5_W3p40L3p40` cell, read from `$PDK_ROOT` when the block
is built. Nothing drawn is committed: `make layout` writes `build/layout/`.

![sense_pair layout](../doc/sense_pair_layout.png)

## Floorplan

- The 2 x 4096 units of C_S sit in 64 rows of 128 units, at a pitch of 1.94 um both ways. The rows
  form four blocks of 16, A B B A from the bottom, so both cores have their centroid in the middle
  of the array.
- A dummy row parts every two blocks, and a ring of dummy units surrounds the array. Dummies have
  top and bottom plates on vss. The top plates of a dummy row are joined by a grounded met4 line
  tied to the plane between units, which keeps the two cores apart.
- One met3 plane, on vss, is the bottom plate of every unit. Each row's top plates are joined by a
  met4 stripe of 0.33 um, as narrow as the via3 landing allows.
- The rows of core A leave the array on the left and those of core B on the right, each through
  the row gap beside its end dummy, to a met4 bar 3 um outside the plane. The bars mirror each
  other and turn inwards 4 um above the array, so the two cores carry the same wire. The B bar
  therefore reaches down to the first row, below its own blocks.
- The four diodes sit side by side above the array, in the order dummy, A, B, dummy, sharing their
  collector rings. The dummies have emitter, base and collector on vss. Each emitter and each
  precharge switch drops on met2 to its own run. The vss rail drops between the two emitters to
  the plane.
- Core A's base driver, precharge inverter and T-switch sit left of the diodes and core B's are
  their mirror image on the right. The thick-oxide switch next to cap has its own n-well, 2 um from
  the thin-oxide well.

## Ports

| port | layer | where |
|---|---|---|
| vdda_g | met1 | rail along the top of the cores |
| vss | met1 | rail along the bottom of the cores and diodes |
| pre_a, run_a, pre_b, run_b | met2 | top edge of each core |
| cap_a | met4 | left bar, at the level of the first row |
| cap_b | met4 | right bar, at the level of the first row |

## Figures

Figures come from the extracted layout (Magic, capacitance only, `build/layout/sense_pair.spice`)
and from `signoff run signoff/sense_pair.toml`.

| item | value |
|---|---|
| area | 39,251 um2 (258 um by 152 um) |
| cap_a to vss, cap_b to vss (wiring, besides the units) | 1.171 pF, 1.171 pF |
| cap_a to cap_b | 0.1 fF |
| `pair` difference of the held voltages, tt, ss_cold, ff_hot | 0.0 uV, 0.0 uV, 0.1 uV (limit 20 uV) |

Nearly all of the wiring is the row stripes. Magic gives a met4 stripe over the plane about
257 aF for each unit it crosses (1.05 pF for 4096 units), because the kit's extraction rules do not
treat the MIM top plate as a shield between met3 and met4. The dummy rows, bars, runs and drops
add the rest.

## Build

| command | what it does |
|---|---|
| `make layout` | draws `build/layout/sense_pair.gds`, extracts it with Magic (`extract.tcl`) and merges the parallel units (`merge_units.py`) into `build/layout/sense_pair.spice` |
| `make layout-png` | redraws `doc/sense_pair_layout.png` with KLayout (`picture.py`) |
| `signoff run signoff/sense_pair.toml` | DRC, LVS, extraction, the `pair` row and the planted layout fault |

Times of two runs on a shared 8-core machine:

| step | time |
|---|---|
| `make layout` from clean (drawing, extraction of 8,970 units, merge) | 3.0 s wall |
| signoff DRC (Magic full rules and the KLayout deck) | 5 to 9 s |
| signoff LVS | 2 to 4 s |
| signoff extraction | 2 to 4 s |
| whole `signoff run signoff/sense_pair.toml` | 10 to 16 s wall, 19 to 28 s CPU |

The models configuration simulates `build/layout/sense_pair.spice`, in which every group of units
between the same two nets is one `m=N mult=N` instance. One `hold` run at tt (`signoff sim
signoff/ammdiodethermal.toml hold --corner tt --samples 0`) takes 19.5 s of CPU with this pair,
against 25.3 s with the previous drawing (2.31 pF of wiring on each core) and 15.6 s on the
schematic.
