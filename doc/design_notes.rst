Design notes
============

Each note is a failure met while designing, its cause and its fix. Figures name the bench and
corner of the run that showed them. All come from the schematic.

Leakage of the precharge switch into the held core
--------------------------------------------------

The first precharge T-switch had a thin-oxide hvt PMOS (4 um) next to cap. With the switch open,
its p+ junction sits about 1.5 V below the n-well at vdda_g, and at ff, 125 C it leaked 39 pA into
cap (a standalone probe of the device). ``core`` at ff_hot showed cap_b rising by 30 uV over the
7 us after t2, which is 150 uV over the 41 us hold against a budget of 95 uV.

The device next to cap is now a thick-oxide pfet_g5v0d10v5 (4 um by 0.5 um). Its junction leaks
about a tenth as much, and ``core`` at ff_hot shows 3.5 uV over the same 7 us.

Low window start with the floating plates
-----------------------------------------

C_off was first sized as 166 units, from an estimate of the parasitic capacitance on dac_top
that left out the floating bottom plates of the unselected groups. Each unselected group adds
its bottom-plate parasitic (switch junction and wiring, about 5% of the group) in series with
the group, so ``share`` at tt measured the low window start at 464 LSB of C_A and at 514 at
ff_hot. At ff_hot, -40 C would then have sat about 20 codes above code 0, with a 3 sigma
comparator offset of about 38 codes. C_off is now 123 units, and the window starts at 377 LSB
at tt and 425 at ff_hot.

Charge injection of the plate switches
--------------------------------------

With the plates and dac_top released by the same edge, the unselected groups' switches opened
while dac_top already floated. Their channel charge (about 10 fC for the 13.4 um switch of
bit 9) stayed on the shared node, and only for the groups that were not selected. ``share`` at
tt left dac_top at -10 mV before sharing and showed a bow of 4 codes at mid-scale, and the first
seven-point ``sweep`` at tt missed the conversion row at 4.3 LSB.

dac_top is now released through an RC delay of a kit resistor and eight units, about 7 ns after
the plates. Charge injected into a plate while dac_top is held cancels out of the balance, and
``share`` at tt shows an INL within 1.1 codes. The plate switches still give a DNL near 0.9 code
where bit 7, 8 or 9 turns on, because the small groups' switches cannot shrink with their weight.

Comparator input well on its source
-----------------------------------

With the n-well of the input pair on its own source node, the well followed the tail node when
the preamp was enabled and kicked both held inputs by 18 mV common mode. Because cap_a with
dac_top and cap_b differ in capacitance, that is a gain error of about 3% in X. The well is now
on vdda_g, and ``comparator`` shows an enable step of 0.2 to 1.4 mV over the corners.

One preamp stage
----------------

A single resistively loaded stage had to keep its outputs below the pair's source at 0.35 V
input at ff, 125 C, which left a gain of about 5 there. A standard-Vt bias diode also starved
the bias at ss. The preamp is now two stages behind an lvt mirror, with a gain of 32 to 77.

SR latch on the StrongARM outputs
---------------------------------

An SR latch driven directly by the StrongARM loaded its outputs by the held state, so every
decision leaned toward the held value and q stayed high at -20 uV. Inverters now buffer the
StrongARM into a NAND SR latch, and ``comparator`` resolves 5 uV at every corner.

Trial code at bit 9
-------------------

sar_ctrl kept the range trial code 207 in sel when bit 9 started. The RTL self-check caught it
in the edge table, and sel is now cleared at bit 9's h0.

Reset in the co-simulated view
------------------------------

pd high at time zero is no edge, so in Verilator the SAR flops never saw their asynchronous
reset. Every flop now resets to 0, which is also the idle state, so a zero start is idle.

Clock gate edge
---------------

and2b_1 driving about 80 flop clocks gave a 1.6 ns edge at tt, over the kit's 1.5 ns limit.
and2b_4 gives 0.45 ns.

Flop flips in the gate view
---------------------------

With a 50 to 100 ns maximum step and the trap method, flops of the synthesised netlist changed
state on an edge before gclk had moved. ``wake`` at ss_cold printed a first valid code at 33 us,
and ``pdown`` at ff_hot saw valid at 39 us, both from a shortened sequence. The gate-view
benches now run with gear, KLU and a 20 ns maximum step, which gave no slip over 115 edges.
Trap with 30 ns steps also read the logic charge low (61 pC against about 80 pC).

Header gate drive
-----------------

Driving the thick-oxide headers hard drew 14 mA from VDD at ff at each wake. The headers are now
switched through a 100 kOhm poly resistor on their gates while the clamps take pd directly, so
the rails ramp over about 0.1 us and ``header`` shows 0.7 to 1.4 mA of inrush.

Header inrush
-------------

With pd driving the thick-oxide header gates directly, each wake drew 14 mA from VDD at ff_hot
and 10 mA at tt. A 100 kOhm res_high_po in series with the header gates, with the clamps still
on pd, brings the inrush to 0.7 to 1.4 mA in ``header``, and the rails still rise in 50 to 110 ns.

Sequence of the gate view
-------------------------

A wake-up of 33 us at ss_cold passed the 60 us row because the sequence had been cut short
(the edge counter jumped from bit 4 to the result edge), not because the macro woke early. With
gear and 20 ns steps the counter instead gains edges at tt and ff_hot (first valid at 55.8 and
58.3 us against the 52.25 us that the clock count fixes). The cause is still open, and a hold
race in the dual-edge registers of sar_ctrl is suspected. The wake bench needs a check of the
sequence (one rise of valid, eleven comparisons, 40 us from the range latch to the bit 0 latch)
before its figure can be trusted.

Gate-view accuracy
------------------

The ``cycle`` bench runs the macro with the gate view of the logic, kit cells as transistors,
through one wake-up, the first conversion and power-down. Its figures count only when the run
follows the edge table exactly: one rise of valid, eleven comparisons 4 us apart, valid 0.5 us
after the bit 0 latch and 52.5 us after the first clock edge, run_b high for 8 us and run_a high
for 1 us in each of its eleven runs.

What slipped:

- With reltol=1e-3, gear, KLU and a 20 ns maximum step, the first netlist (372 cells) gave its
  first valid code 7 and 12 half-cycles late at tt and ff_hot.
- The same setting still fails on the netlist with single-polarity registers (221 cells). At tt
  it gave ten comparisons, some 3 us apart, seven run_a pulses and two run_b pulses.

The slip is numerical. Keeping reltol=1e-3 but tightening only the truncation-error control
(trtol=1 in place of 7) gives the exact sequence at tt, so the time step loses the state, not
the Newton tolerance. The likely mechanism is the step across a clock edge. The kit's cell
netlists carry no junction areas, so a flop's internal nodes hold about a femtofarad and switch
within tens of picoseconds, and static timing at ff gave only 0.26 ns of hold slack on the first
netlist. A step that spans the edge solves the closing master latch together with its new data,
and the latch can settle either way.

The gate view now runs at the project's own reltol=1e-4, with gear, KLU and a 10 ns maximum
step. We checked it against runs at reltol=1e-5 (22 to 24 CPU-minutes each) at every corner:

- the sequence is exact at both tolerances, and the 48 listed edges of the latch, run_a and
  run_b agree within 0.01 ns;
- the supply energy agrees within 0.3% and the power-down current within 2%;
- the code agrees at tt and ss_cold and is 1 LSB higher at ff_hot.

The maximum step matters for the code, not for the sequence. With 20 ns steps the sequence was
also exact everywhere, but the code came 2 LSB below the reltol=1e-5 run at tt (425 against 427)
and 1 LSB below at the other corners. Runs of ``cycle`` at tt with other settings:

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU
     - Sequence
     - Code
     - Energy
   * - gear, reltol=1e-3, 20 ns (221 cells)
     - 381 s
     - lost
     - no figure
     - no figure
   * - gear, reltol=1e-3, trtol=1, 20 ns (221 cells)
     - 758 s
     - exact
     - 427
     - 0.809 nJ
   * - gear, reltol=1e-4, 20 ns
     - 630 s
     - exact
     - 425
     - 0.783 nJ
   * - gear, reltol=1e-4, 10 ns
     - 713 s
     - exact
     - 427
     - 0.784 nJ
   * - trap, reltol=1e-4, 20 ns
     - 516 s
     - exact
     - 428
     - 0.787 nJ
   * - gear, reltol=5e-5, 20 ns
     - 813 s
     - exact
     - 427
     - 0.800 nJ
   * - gear, reltol=1e-5, 20 ns
     - 1345 s
     - exact
     - 427
     - 0.784 nJ

Trap was fastest, but at ss_cold its power-down current came 56% above the reltol=1e-5 run, so
gear stays. The co-simulated conversion at tt gives 428 with trap at reltol=1e-4 and at 1e-5.

We also cut the logic. The step counter of sar_ctrl now runs two ahead of the cycle number, so in
the bits the half-cycle pair and the bit number are its low and high bits and the falling-edge
decode no longer goes through the incremented count and a subtraction. sar_ctrl went from 203 to
166 cells (2272 to 1981 transistors), and the whole logic view from 221 to 184 cells. At tt and
reltol=1e-4 with 20 ns steps, a cycle took 15.2 CPU-minutes on the 221-cell netlist and 10.5 on
the new one.

.. list-table:: ``cycle`` with the gate view at the setting now used, schematic
   :header-rows: 1

   * - Corner
     - CPU of the gate-view run
     - wake_us
     - conversion_nj
     - idd_ua
     - code_difference
   * - tt
     - 665 s
     - 52.751
     - 0.783
     - 0.00036
     - 1 (427 against 428)
   * - ss_cold
     - 744 s
     - 52.751
     - 0.589
     - 0.00024
     - 1 (149 against 148)
   * - ff_hot
     - 623 s
     - 52.751
     - 1.366
     - 0.0162
     - 0 (716 + 620)

Every sequence check passed at all three corners. The co-simulated conversion that the bench runs
beside the gate view took 44 to 49 s of CPU.
