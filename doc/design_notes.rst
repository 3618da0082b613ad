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

Bus vias below the buses in the first drawn pair
------------------------------------------------

The first drawing of the sensing cores placed the via2 fields that land the cores' cap routes
relative to the bottom edge of each bus instead of its span, so they sat under the gap between
the buses. KLayout flagged m3.2 and Magic met3.2 (spacing under 0.3 um) at both diodes' emitter
routes. The fields now sit inside the bus they land on, and later the buses moved to met2.

Coupling between the cores in the unit array
--------------------------------------------

In the first clean drawing the met4 stripes of A and B columns ran side by side, 1.54 um apart,
and the two buses ran next to each other on met3. Magic extracted 429 fF from cap_a to cap_b,
against 1.2 pF from each to vss. While cap_b holds V_B, core A is precharged, decayed and shared
again for every bit, so that capacitance moves V_B by about 2.7% of the swing of cap_a.

A grounded met4 line in every gap between columns cut the coupling to 54 fF. ``hold`` at tt on
the extracted pair still read 357 uV, against 117 uV with the 54 fF removed from the netlist and
125 uV on the schematic. The rest came from the buses side by side (about 20 fF) and from the B
stripes crossing the cap_a bus (about 22 fF). The buses now run on met2 between grounded met2
lines, under the bottom-plate plane, which is extended over them, and every stripe ends at the
same height and drops to its bus through a hole in the plane. Magic extracts 5.4 fF from cap_a
to cap_b, and ``hold`` at tt on the extracted pair reads 140 uV.

The grounded lines add about 1 pF of wiring to each core. cap_a and cap_b now carry 2.31 pF to
vss besides their units, about 0.56 fF for each unit, and this part does not follow the kit's
cap corners. A DAC drawn from the same unit cell, stripe and grounded lines included, keeps its
ratio to C_S. Against the schematic DAC the extracted pair shifts the ratio.

Grounded lines shorted to a stripe
----------------------------------

The grounded met4 lines first got a via3 to the plane in every row gap, including the gap above
the last active row, where each stripe turns into the gap beside it. Signoff's LVS reported the
ports vss and cap_a (and cap_b) shorted. The lines now stop below the turn.

Extraction time with the grounded lines
---------------------------------------

With a via3 in every row gap, 8,255 of them, Magic took 39 s to extract the pair instead of
about 3 s. Each grounded line now has a via3 every 16 rows, and the flat extraction of
``make layout`` takes 6 s. Signoff's LVS of the pair takes 5 s.

Guard vias past the bus ends
----------------------------

The via2s that join the grounded met2 lines to the plane were placed at every eighth column,
the right dummy column included, which lies past the end of the lines. KLayout flagged via2.4_a
and Magic via2.4a. The last column is now left out.

Conversion with the extracted pair
----------------------------------

``sweep`` at tt with the extracted pair in place of the schematic misses the conversion row at
3.58 LSB, against 2.61 LSB on the schematic in the same run of the models configuration. The
2.31 pF of wiring on each core is not part of any unit, so C_A grows by about 16% against the
schematic DAC. The fitted slope rises from 8903 to 10499 codes for a unit of X/(1-X), every code
moves up by 88 to 134 codes, 75 C moves into the high window, and the trimmed error at -40 C
goes from +0.30 C to -1.10 C (worst 1.10 C, against 0.63 C on the schematic). The LSB at -40 C
falls from 0.281 C to 0.252 C.

This is still open. Either the DAC and C_off are drawn from the same unit cell as the pair, with
its stripe and grounded lines, or C_off and the host's constants are set again for the extracted
C_A.
