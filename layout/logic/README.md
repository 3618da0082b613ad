# Layout of the SAR logic

The SAR logic (`power_ctl` and `sar_ctrl` under `ammdiodethermal_logic`) is placed and routed by
OpenROAD-flow-scripts on sky130hd, straight from the RTL. This folder holds the design
configuration of the flow, its SDC, two hooks into the flow and the timing script of the routed
design. The `flow` bench runs the whole flow in its own run folder, times the routed design at
each corner alone and prints the three flow rows.

## Flow

- Synthesis reads the SystemVerilog through the slang front end. The clock gate and the isolation
  cells that `power_ctl` instances by name keep the cell and drive that the RTL gives them.
- The die is 70 um by 70 um. Its core, set at 62 um by 62 um and 3,689 um2 once snapped to the
  rows and sites, is 77% filled after timing repair. The stock sky130hd grid (met1 rails, met4
  and met5 stripes) powers it.
- The flow repairs timing at two Liberty corners, `slow` (ss, 1.60 V, -40 C) and `fast`
  (ff, 1.95 V, -40 C), with a hold margin of 0.1 ns. The kit has no Liberty at 1.62 V or 1.98 V,
  so these are the nearest ones to the ends of the supply range. At 1.60 V the ss cells are slower
  at -40 C than at 100 C, and at 1.95 V the ff registers are faster at -40 C.
- The stock repair after the clock tree is skipped, and `post_cts.tcl` repairs instead, on the SDC
  read again with the clocks propagated.
- `final_timing.tcl` times the routed netlist with its SPEF in OpenSTA, one corner at a time,
  because timing both corners in one OpenSTA run mixes their latencies on the gated clock.

## Constraints

The clock is 1 MHz, and both of its edges are used, so every path from a rising to a falling edge
has half a period. The registers are clocked through the pd gate in `power_ctl`, whose output
carries a generated clock (`gclk`). Every cell and net is derated by 5%, early and late.

| port | constraint | reason |
|---|---|---|
| clk | 1000 ns, 0.25 ns setup and 0.05 ns hold uncertainty | host clock |
| q | 5 to 250 ns after the rising edge | comparator decision after the latch pulse, read at the falling edge |
| pd | 250 ns bound, no hold check | asynchronous, taken by the reset synchroniser and the isolation cells |
| switch controls and plate_on | 100 ns before either edge, 20 fF | every control settles within its half-cycle |
| code, range, valid | 200 ns before the rising edge, 50 fF | host |

The bound on pd includes the 200 ns that the host keeps for its outputs, so the path from pd
through the isolation cells to `code` is the worst setup path, with about 49 ns to spare.

## Workarounds

- OpenROAD's netlist reader stops with `stoi` on the string value of the RTL's dont_touch
  attribute. The bench drops the attribute from the synthesised netlist in its run folder, and
  `keep_cells.tcl` marks the 13 cells as dont_touch in OpenROAD instead.
- A cell marked dont_touch is skipped by `global_connect`, so `keep_cells.tcl` runs again after
  the grid is built and connects their supply pins with the mark lifted.
- OpenSTA crashed on `find_timing_paths -to` a list of register instances, so the falling-edge
  registers are reached through their data pins.

## Results

From `signoff sim signoff/ammdiodethermal.toml flow` (`make flow`), with 2 cores:

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack | 48.96 ns | 49.67 ns | at least 0 |
| worst hold slack | 0.659 ns | 0.163 ns | at least 0 |
| worst setup slack into a falling-edge register | 248.43 ns | 249.42 ns | |
| violations after detailed routing | 0 | | at most 0 |

| item | value |
|---|---|
| standard cells, without taps and fill | 278 (41 registers, 41 repair and 8 clock buffers or inverters) |
| die area | 4,900 um2 |
| wall time, CPU time (two runs) | 122 to 138 s, 162 to 180 s |

Every half-cycle path between registers leaves at least 494.8 ns at the slow corner. The worst
arrives 5.5 ns after its falling edge, from the step counter to a rising-edge register.
