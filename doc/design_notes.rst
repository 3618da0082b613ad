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
58.3 us against the 52.25 us that the clock count fixes). The cause was the simulator's accuracy,
not the logic: see "Gate-view accuracy" below, where the same netlist at reltol=1e-4 runs the
whole sequence exactly. The wake bench now checks the sequence (one rise of valid, eleven
comparisons, 40 us from the range latch to the bit 0 latch) before its figure counts.

Share switch at the cold corner
-------------------------------

The 2.70 C of ``sweep`` at ss_cold (mismatch sample 1, all of it at -40 C) had been put down
to the Is mismatch of the pnp. The review of the first landing (Design review of the plan, section
"Review of the first landing") bisected that sample by device class, with the kit's mismatch
switches of one class at a time set to zero in a copy of its global models file: 2.73 C
without pnp mismatch, 2.70 C without MIM mismatch, 3.31 C without PMOS, 2.82 C without low-Vt
PMOS, 2.76 C without resistor and 0.67 C without NMOS mismatch, with V_A and V_B unchanged at
787.2 and 744.75 mV. Only the code moved, 139 against 132.8 from V_A and V_B, and cap_a was
still falling through the share gate at the latch. We did not repeat that bisection. The new
``share`` bench closes the switch at h6 with the real comparator on cap_a and cap_b, reads
cap_a at the latch instant (h7) and subtracts the settled value, extrapolated back over the
slow leakage drift. With the gate of standard-Vt devices (nfet 1/0.15, pfet 2/0.15) it left
24.8 uV at ss_cold in one of five mismatch samples (code 512, low window), with a time
constant near 100 ns at a 0.72 V common mode. At ss, 1.62 V, -40 C both devices have about
0.1 V of overdrive there.

The switch is now an nfet_01v8_lvt of 1/0.15 and a pfet_01v8_lvt of 4/0.35 (the shortest
low-Vt PMOS in the kit). ``share`` with five mismatch samples leaves at most 1.2 uV at
ss_cold, 0.8 uV at tt and 0.5 uV at ff_hot. The row ``share_residual`` holds it under
20 uV (a quarter LSB) at every corner with its samples.

Window start over the cap corners
---------------------------------

Non-unit capacitance on dac_top (wiring, switch junctions and the bottom-plate parasitics
of the floating groups) does not follow the MIM corner, so the low window start moves
between corners. With the comparator's input pair on cap_a the start was 352, 370 and
380 LSB at ss_cold, tt and ff_hot (``share``), a spread of 28 LSB. Two changes bring it
to 10.4 LSB (319.7, 330.0 and 329.7):

- The plate switches of bits 9 to 6 scale from 1.26 um instead of 0.84 um at bit 5
  (bit 9 is 10.1 um, was 13.4 um), and the C_off step's switch is 4.1 um (was 16.3 um).
  Each plate only has to settle within the share phase, which even the minimum switch
  does in a few nanoseconds.
- The dac_top wire estimate is 20 fF (was 60 fF). With the share switch placed beside
  the DAC, the remaining wire is short, and the top-plate straps over the array couple
  mainly to the bottom plates below them, which scale with the units.

Narrower plate switches trade window spread for DNL, because a minimum switch's junction
is a fixed charge whatever the group's weight. A harness of 21 codes at tt on the same
netlist (codes 0 to 4, each side of every carry, and 1023) gave an INL of 0.70 LSB and a
DNL of 1.02 LSB for this sizing. Switches scaled 4 times smaller gave a spread of 9.4 LSB
but 0.9 LSB of INL, and 2 times larger ones 13.9 LSB with 0.63 LSB. The series LSB is
0.3 LSB light because its midpoint and bottom junctions still couple it to vss while it is
unselected, and that shortfall shows at every carry.

The row ``share_window`` holds the window start in one 15 LSB band at every corner.
A 7.5 LSB offset in X/(1-X) costs about 0.09 C at -40 C after the trim.

Floating plates at 125 C
------------------------

The plates of unselected groups float while the share switch is closed. ``share`` at
ff_hot compares the drift of the shared node at code 992 (bits 0 to 4 floating) with
that at code 1023, and finds 3.3 to 4.8 uV over the 0.5 us share phase with five
mismatch samples, a tenth of an LSB at 125 C. The minimum switches were kept. The row
``plate_leak`` holds it under 11 uV at ff_hot.

Block benches with their real loads
-----------------------------------

``core`` and ``share`` loaded the cores with 128 MIM units in place of the comparator and
fed the rail from an ideal 1 nF capacitor. Both now run from the header and carry the
comparator on cap_a and cap_b, with the top level's wire estimates. ``core`` at ff_hot
then shows cap_a falling 68 uV over the 8 us after core A stops while core B decays. The
comparator's common-source node follows the lower input while the preamp is off, and its
gate-to-source capacitance carries core B's decay into cap_a.

CPU time of a co-simulated conversion
-------------------------------------

One co-simulated conversion took 42 to 53 s of CPU, most of it in loading transistor
models. The 31 kit buffers of the co-simulated view and the NOR and inverter of each DAC
plate switch held two thirds of the transistors. Three changes bring a conversion at tt
to 18.7 s (``sweep``, figure ``cpu_s``), and ss_cold and ff_hot to 20.7 and 19.2 s:

- The logic drives each plate switch with its select ORed with the DAC reset
  (``plate_on`` and ``step_on``), so the DAC has no gates of its own.
- The control buffers of the co-simulated view are buf_1, and the host pins are driven
  by the bridge, because the conversion benches only read them. The gate view keeps its
  output stage.
- pd is released at 1 us instead of 2 us.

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

Wiring capacitance of the unit array
------------------------------------

The previous drawing carried 2.31 pF from each of cap_a and cap_b to vss that belonged to no unit,
18% of C_S. It came from the met4 stripes over the bottom-plate plane, the grounded met4 line in
every gap between columns and the met2 buses under the plane. The MIM units move by -23% and +29%
between the cap corners while this wiring does not, so it turns into a gain and offset error of
the code that changes with the corner.

The array is now drawn in rows, and the extracted pair carries 1.171 pF on each core to vss and
0.1 fF between the cores. ``pair`` reads 0.0, 0.0 and 0.1 uV at tt, ss_cold and ff_hot. The
changes were:

- The stripes run along the rows, 0.33 um wide, with no grounded line beside them.
- The rows form four blocks, A B B A. A dummy row parts every two blocks, and its grounded line is
  the only shield. Each core has exactly four rows next to a dummy row, ring rows included.
- The buses left the plane. The rows of A leave on the left and those of B on the right, to met4
  bars outside the plane that mirror each other.

We aimed at 0.4 pF, and the drawing stays far above it because of how Magic extracts the units.
The kit's rules leave the MIM layer out of the stack between met3 and met4, so a met4 stripe over
a unit counts as if it ran over the bare plane. Small arrays gave, for each unit:

======================================================  ===========  ====================
structure                                               Magic (aF)   MIM as a shield (aF)
======================================================  ===========  ====================
met4 landing pad of 0.33 um alone, over the plane       81
stripe over the plane, rows at 1.94 um                  257          169
stripe over one met3 bar per row, rows at 2.58 um       204          120
======================================================  ===========  ====================

The last column comes from a copy of the kit's technology file with the MIM plane ordered
between met3 and met4, and was used for this comparison only. Gaps in the plane between units
need 1.2 um between bottom plates (capm.2b), hence the 2.58 um rows. The whole pair drawn that
way, with a slotted plane, extracts 0.933 pF on each core at 50,244 um2 and is clean in DRC and
LVS, against 1.171 pF at 39,251 um2 for the 1.94 um rows, which we kept. In Magic's model the
landing pad and the stripe over the unit's own bottom plate leave a floor of about 200 aF under
every unit, 0.8 pF for a core.

``sweep`` at tt on the same schematic blocks, with each extracted pair and with two copies of this
drawing's netlist in which part of the wiring on cap_a and cap_b was moved to vdda_g:

=============================================  ===========  ==============  =============
pair                                           conversion   trimmed error   code at -40 C
=============================================  ===========  ==============  =============
schematic                                      1.70 LSB     0.38 C          169
this drawing, array wiring moved to vdda_g     1.95 LSB     0.38 C          169
this drawing, 0.4 pF left on each core         1.74 LSB     0.31 C          184
slotted plane, 0.933 pF                        2.83 LSB     1.25 C          203
this drawing, 1.171 pF                         3.40 LSB     1.28 C          211
previous drawing, 2.31 pF                      2.31 LSB     1.58 C          255
=============================================  ===========  ==============  =============

The codes move by about 37 for each picofarad on the cores, so the extracted pair differs from
the schematic through this wiring alone. From 0.933 pF up, the worst trimmed error sits at -40 C,
and 75 C leaves the low window (code 779 on the schematic) for the high one, so the conversion
figure then depends on the join of the two windows more than on the wiring. The row stays open
until the DAC shares the unit cell of the pair, its stripe included, or C_off and the host's
constants are set for the extracted C_A.

Enable step of the preamp
-------------------------

With the pair's n-well on vdda_g, turning the first stage on pushed about 14 fC onto each
held input at ff, 125 C (7.7 fC at tt, 4.1 fC at ss, -40 C), most of it from the channels
forming and the common source rising by 0.2 to 0.35 V. A co-simulated conversion at ff_hot,
125 C showed cap_b stepping up 1.29 mV at every enable (1.45 mV at the range comparison).
The same charge on the larger shared node left a difference of about X times the step at the
decision, a gain error on X that grows with temperature. ``comparator`` with the new testbench
read 228 uV (5.1 LSB) at ff_hot before the change. Pair sizes do not help. At the 240 um2 that
the offset needs, the charge is lowest near L = 1 um (14 fC, against 15 fC at 0.5 um and 25 fC
at 2 um).

The pair's well was moved to the tail's source, one 4 kOhm poly unit below vdda_g, so that it
steps down by I R (about 45 mV at tt) when the tail turns on and the gate-to-well capacitance
takes back most of the charge. The common source is held at vss while the preamp is off, which
gives the step one starting state at every corner, and the bias diode and second tail sat behind
the same units so the mirror ratios held. The residue still moved with temperature (under by up
to 1 fC at 125 C, over by 2 to 5 fC at -40 C), but its effect on the decision scales with X,
which is small when cold. ``comparator`` then read 13 uV (0.30 LSB) at ff_hot, 20 uV (0.30 LSB)
at tt and 12 uV (0.15 LSB) at ss_cold, and the conversion at ff_hot, 125 C showed cap_b stepping
18 to 20 uV at the late bits and 151 uV at the range comparison. The step missed at low supply,
and the well network changed again (see "Enable step at low supply and 125 C").

A triode PMOS in place of the well resistor was simulated and tracked the temperature trend no
better, with a residue that moved steeply with its width. A dummy pair driven from replica
followers was considered and not simulated, because it needs a bias through the whole hold,
more than the energy budget allows.

Droop of the held cap_b
-----------------------

``hold`` at ff_hot read 88 uV against 95 uV, and before the e20 enable 127 uV. Most of it was
not leakage: the enable steps of 1.29 mV up and 1.27 mV down did not return exactly, and the
difference built up over ten comparisons. With the small enable step ``hold`` at ff_hot reads
2.6 uV over 40 us.

Headroom of the input pair
--------------------------

The bias current follows VDD - V_SG, so the first stage's outputs are highest at ff, 1.98 V,
125 C, where the input is lowest. At 0.35 V there, the outputs sat at 0.53 V and left the pair
195 mV of V_SD (58 mV above 4 kT/q). The loads are now 53 kOhm with a 12 uA tail, which puts the
outputs near 0.41 V and leaves 311 mV (174 mV above 4 kT/q). The larger tail keeps the noise
estimate where it was (``noise``: comparator 25.5 uV at ss_cold, 26.7 uV before) although the
first-stage gain at 0.35 V fell to 3.8 to 5.7. To keep the second stage's offset small against
that gain, its pair grew to 20 um by 2 um, and nine mismatch samples at tt put its share of the
input-referred offset at 0.25 mV rms against 0.71 mV from the first pair.

Preamp energy
-------------

The preamp drew 13.6 uA for the whole 1 us of each enable, 0.27 nJ a conversion at tt against
0.20 nJ in the budget. It was then switched off 24 to 41 ns after latch rises, once the
StrongARM had decided (1.7 to 5.7 ns) and the SR latch held q, and ``comparator`` read 0.19 nJ
at tt with the larger first stage. It now turns off on the latch edge itself (see "Comparator
cost in a conversion"). The lvt tails leaked 0.2 uA at ff_hot with their gates at vdda_g, so hvt
switches open their drains while the preamp is off.

Sampling switches of the comparator testbench
---------------------------------------------

The testbench first sampled its held inputs through the tgate cell. At ss, 1.62 V, -40 C and
0.80 V input that gate has little overdrive and did not set 5 uV steps within 2.4 us, so
``comparator`` printed 44 uV of resolution from steps that had not settled. The testbench's own
sampling gates are now wide lvt devices, and it reads 5.0 uV there.

Edge timing of the co-simulated logic
-------------------------------------

With the enable step of the preamp repaired, ``sweep`` at tt still missed the conversion row
at 3.2 LSB, with the 100 C and 125 C points off the line by -3.3 and +2.0 LSB. A conversion
at 125 C printed V_A 20 ns before each share edge: 462.25 mV in the first five bits, then
462.40 and 462.10 mV in turn. run_a's edges came 4.3 ns late after some clock edges, so t1
was 995.7 or 1004.3 ns instead of 1000 ns, which at 53 uV/ns is the 150 uV seen. The late
edges follow the analog time grid: with a 20 ns maximum step they came 1.3 ns late and with
10 ns steps 0.3 ns, while reltol=1e-5 changed nothing. The conversion and hold decks now run
with a 10 ns maximum step, which leaves V_A within 11 uV from bit to bit and costs about 4%
more CPU than 50 ns steps. ``sweep`` then gives 0.65, 0.99 and 1.03 LSB at tt, ff_hot and
ss_cold.

The reference V_B was read at the bit 0 latch, where cap_b also carries the preamp's enable
step. The comparator sees that step on both inputs, so it belongs to no X. V_A and V_B are
now both read 20 ns before bit 0's share edge, with the preamp off. Read on the share edge
itself, cap_a already took in part of the sharing step between two time points.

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

Enable step at low supply and 125 C
-----------------------------------

The block benches at the crossings of the specification's ranges (``make crossings``) held every
row but one. ``comparator`` at ff_hot_low (ff, 1.62 V, 125 C, res and cap low) read an enable
step of 0.684 LSB against 0.5, with cap_b stepping up 194 uV at each enable against 65 uV at
ff_hot.

The well step was the tail current times one poly unit, and the bias current follows
VDD - V_SG, so the step fell from 61 mV at 1.98 V to 47 mV at 1.62 V. The charge it has to take
back does not fall in proportion. In a testbench of the comparator alone on two held
capacitors, with an ideal bias current, the step on a core at ff, 125 C was the same at 1.62 V
and 1.98 V (184 and 192 uV at 2 uA of bias), so the supply acts only through the current. A fit
of that testbench over bias currents of 1 to 3 uA and two well resistors at each corner splits
the charge pushed onto a held input into:

- 7 to 9 fC that does not depend on the current, mostly the common source rising from vss to
  V_in + V_SG through the pair's overlap capacitance,
- 2 to 9 fC for each uA of bias current (channel charge and the rising drains), larger when hot,
- against 0.41 to 0.46 fC taken back for each mV of well step.

A step in proportion to the current can cancel both parts at one supply only.

The well now hangs from vdda_g through a standard-Vt PMOS in triode (11/0.5, gate on vss) in
series with a 1.8 kOhm poly resistor. The triode's resistance falls with VDD - V_TP while the
bias current rises with VDD - V_SG, so its part of the step stays at 21 to 22 mV at ff, 125 C
for both supplies (15 mV at tt, 11 mV at ss_cold), and the poly part follows the current. The
bias diode and both tails share the well as their source, which keeps the mirror ratios without
the nine degeneration resistors. Sharing it cost the tails the output resistance that their own
degeneration gave them, and at ss_cold the first stage then ran 4 to 8% below its former
current, with the tail near the edge of saturation at the high common modes. The bias resistor
went from 650 to 600 kOhm to restore it.

``comparator`` before and after, per corner (the step on cap_b at the conversion load, and
the row's figure):

==============  ====================  ===================  ================  ===============
corner          cap_b step, before    cap_b step, after    LSB, before       LSB, after
==============  ====================  ===================  ================  ===============
tt              -227 uV               -265 uV              0.265             0.311
ss_cold         -102 uV               -158 uV              0.059             0.094
ff_hot          +65 uV                +51 uV               0.263             0.218
ss_hot          +52 uV                +1 uV                0.187             0.015
ff_hot_low      +194 uV               +41 uV               0.684             0.159
ff_cold         -468 uV               -464 uV              0.291             0.289
ss_cold_rc_low  -112 uV               -333 uV              0.070             0.206
ff_hot_rc_high  -60 uV                +20 uV               0.190             0.088
==============  ====================  ===================  ================  ===============

What is left is a trend with temperature. The step is over-compensated at 27 C and -40 C and
under-compensated at 125 C, and tt now has the largest figure. The other figures of the same
runs:

==========================================  ======================  ==================
figure (bench, corner)                      before                  after
==========================================  ======================  ==================
resolve_uv, worst of eight corners          14.35 (ff_hot_low)      5.37 (ff_hot_low)
gain1, lowest (comparator)                  3.74 (ss_cold_rc_low)   3.82 (ss_cold_rc_low)
vsd_margin_mv, lowest (comparator)          151 (ff_hot_rc_high)    105 (ff_hot_rc_high)
preamp_nj (comparator, tt)                  0.187                   0.172
t_noise_c (noise, ss_cold / tt / ff_hot)    0.188 / 0.166 / 0.121   0.188 / 0.164 / 0.120
droop_uv (hold, ff_hot)                     1.1                     2.9
==========================================  ======================  ==================

Tried in the same testbench and dropped:

- A MIM from each input to the enable node, for the part of the charge that does not depend on
  the current. Its charge follows VDD as well, and the spread between ff_hot and ff_hot_low
  grew from 0.46 to 0.68 LSB.
- The triode PMOS alone, standard-Vt or low-Vt. It over-corrects the supply and spreads with the
  res corner, 0.9 LSB and more.
- A p+ diffusion resistor for its larger temperature coefficient. The transient stopped on a
  time step too small at the enable.

Comparator cost in a conversion
-------------------------------

The repairs of the enable step and of the headroom took the comparator from 45 to 72 instances,
and a co-simulated conversion became a quarter to a third slower (``hold`` at ss_cold with each
cell). Two parts cost the most:

- The self-timed shut-off (a 200 kOhm and 0.2 pF delay with three inverters) turned the preamp
  off 24 to 41 ns after the latch. That was a second burst of short time steps in every bit,
  after the StrongARM's own.
- Nine degeneration resistors and the gates of the delay, each evaluated at every iteration.

The preamp now runs while en is high and latch is low (a NAND of en and latchb, and one
inverter for amp_on), so it turns off on the latch edge. The StrongARM decides from the second
stage's outputs, which decay with their 60 ns pole, and q follows within 2 to 6 ns.
``comparator`` still resolves 5.4 uV or better at every corner. At h0, en and latch fall on the same clock
edge. latchb rises one inverter later, when en is already low, and amp_off dipped by at most
12 mV in the testbench of the comparator alone at the three corners and the five crossings.
The comparator testbench checks the shut-off: the supply current 50 to 150 ns after the latch
must stay under a tenth of the on current, or ``preamp_nj`` prints a failing value. It reads
1.6% at tt, 3.2% with the former RC delay, and 106% with a preamp that never turns off.

The shared well source replaced the degeneration chains, and q is now the set node of the SR
latch, without an output inverter. The cell has 54 instances, 44 of them MOSFETs (51 before).

One conversion (``hold`` at ss_cold) before and after:

==================================================  ================  ================
figure                                              before            after
==================================================  ================  ================
user CPU of ``signoff sim``, five runs in turn      27.0 to 37.0 s    24.4 to 30.5 s
median of the five                                  29.6 s            26.4 s
accepted time points                                14689             14086
rejected time points                                3264              2961
Newton iterations                                   58730             54863
==================================================  ================  ================

The CPU figures were taken on a shared machine and moved by up to 30% from run to run, so the
time points and iterations (the same deck with ``rusage``) are the steadier measure.

``sweep`` at ss_cold after the change gives a linearity of 0.55 LSB and a trimmed error of
0.37 C (1.03 LSB and 0.51 C before), and its slowest conversion took 27.2 s of CPU (``cpu_s``)
while other runs shared the machine.

Simulator settings and the CPU of a conversion
----------------------------------------------

One co-simulated conversion (``conversion.sp``, tt, 25 C) takes 15,456 accepted and 3,071
rejected time points and 58,750 Newton iterations. ngspice's own accounting puts 72% of its
analysis time in loading the devices and 16% in factoring the matrix. The circuit holds 171
MOSFETs, and 76 of them are the 19 buf_1 of the co-simulated view. The 10 ns maximum step alone
gives 6,100 points. The quiet run_b decay takes 120 points per microsecond, 20 of them at the
clock edges, and the bits take about 290. The operating point costs 0.02 s, so a ``uic``
start has nothing to save and was not run.

The run goes on for 7.2 us after valid, 1,332 accepted points or 8.6% of the run. The
``result_hold`` row reads the pins 3 us after valid and again at 60.9 us, so the run keeps its
length.

We ran the deck of that conversion on its own with one setting changed at a time. Note that the
deck is forced from trtol=7 to trtol=1 by ngspice whenever XSPICE devices are present, and
``set xtrtol`` overrides that. CPU is user time with one or two runs at once and other jobs on
the machine, so only the counts compare closely.

=========================  ========  ========  ==========  =======  ====  =============
setting                    accepted  rejected  iterations  CPU      code  v_a, v_b (uV)
=========================  ========  ========  ==========  =======  ====  =============
as built (Sparse 1.3)      15456     3071      58750       21.1 s   451   0, 0
KLU                        15463     3076      58901       21.7 s   451   0, 0
gear                       18608     4379      70449       38.7 s   451   -26, -10
xtrtol=3                   12858     2227      50714       21.5 s   452   -5, -10
xtrtol=7                   11168     1589      43663       18.0 s   453   -12, -8
chgtol=1e-13               11088     1407      41570       19.7 s   451   -4, -9
chgtol=5e-14               12249     1837      47192       23.1 s   452   -4, -7
chgtol=3e-14               13283     2279      51515       23.9 s   451   -2, -7
chgtol=1e-15               21390     5244      79639       34.4 s   451   +2, +1
abstol=1e-11               15447     3050      57317       26.9 s   451   +2, 0
bypass=1                   15501     3130      59185       23.5 s   441   +7, +703
interp                     15456     3071      58750       29.2 s   451   0, 0
d_cosim delay=5n           15803     2982      59792       24.9 s   451   0, +3
d_cosim delay=10n          16019     3103      61483       29.9 s   451   -1, 0
inv_1 for buf_1            15257     2254      53552       no run   451   +113, 0
reltol=1e-5 (reference)    25090     5802      96310       40.2 s   451   +5, -5
=========================  ========  ========  ==========  =======  ====  =============

What the attempts showed:

- Every setting that loosens the time-step control (trtol, chgtol) cuts up to 29% of the
  iterations but moves the code. chgtol=1e-13 kept the code at 25 C and moved v_a and v_b by
  under 10 uV, yet ``sweep`` with it changed 14 of the 21 codes at the three corners by 1 to 4
  LSB (125 C at ff_hot gave 735 against 739) and took ss_cold to a linearity of 3.15 LSB.
  The loose step acts on the bit decisions far more than on the sampled voltages.
- bypass=1 reuses device evaluations and left cap_b 0.7 mV off.
- A longer d_cosim delay is meant to pass the logic's outputs on without cutting the analog
  step, but the count of points did not fall.
- inv_1 in place of buf_1, with the bridge inverted, drops 38 MOSFETs and 9% of the iterations,
  but v_a rose by 113 uV, so the control edges the cores see are no longer the same. In that run
  the bridge also inverted the host pins, so only the counts and the voltages compare.
- ``interp`` only thins the output, and abstol=1e-11 saved 2% of the iterations.

KLU gives the same time points and iterations and factors the matrix faster. In two runs of the
50 C conversion at tt side by side it took 18.9 and 19.6 s against 21.0 and 22.5 s with Sparse
1.3 (factor 2.6 s against 3.3 s). The conversion deck now uses KLU and prints its time points
and iterations into each run's log. ``sweep`` with it gave the same codes and ranges at ss_cold
and ff_hot, with v_a and v_b within 1 uV. At tt the 50 C point gave 599 against 598. Its bit 0
decision sat at -0.51 uV across the comparator inputs at the latch with Sparse 1.3 and at
-0.98 uV with KLU, against an LSB of about 62 uV there, so the two solvers differ only in which side of the
threshold a sub-microvolt input falls. The row figure at tt goes from 0.74 to 0.80 LSB.

``sweep`` with ``--samples 0`` and two conversions at once, per corner (sums over the seven
conversions, and the slowest conversion's ``cpu_s``):

=======  ==========================  ==========================  ===============  ===============
corner   accepted, Sparse 1.3 / KLU  iterations, Sparse / KLU    cpu_s, Sparse    cpu_s, KLU
=======  ==========================  ==========================  ===============  ===============
tt       107855 / 107899             408254 / 408987             31.2 and 26.6 s  29.7 and 22.3 s
ss_cold  105744 / 105730             399442 / 399201             24.7 s           20.5 s
ff_hot   109475 / 109474             411816 / 412020             25.6 s           24.7 s
=======  ==========================  ==========================  ===============  ===============

The two tt figures are two runs of each. The saving is about a tenth of the CPU at best, less
than the spread of CPU seconds on a shared machine, so the 30 s budget with eight runs at once
can only be judged from CI.

In the clean-clone CI run of commit 9a79195 (KLU, new host constants), the slowest conversion
of ``sweep`` took 27.2 s with eight runs at once, and a conversion alone took 17.8 to 25.5 s
(``cycle``, ``cosim_cpu_s``), within the 30 s budget. The next CI run, of commit f99c568 with the
same deck, gave 31.9 s with eight at once and 18.8 to 28.4 s alone, and the run of 2a6b241 gave
31.8 s and 26.7 to 30.3 s. The budget is therefore not met, and the spread between runs is as
large as the KLU saving.

Crossings of the ranges
-----------------------

The block benches ran once at five crossings outside CI (``make crossings``, configuration
``signoff/crossings/ammdiodethermal_crossings.toml``, which holds the block rows of the main
configuration): ss at 1.62 V and 125 C with res and cap high (ss_hot), ff at 1.62 V and
125 C (ff_hot_low), ff at 1.98 V and -40 C (ff_cold), ss at 1.62 V and -40 C with res and cap
low (ss_cold_rc_low), and ff at 1.98 V and 125 C with res and cap high (ff_hot_rc_high).

The first run met every row but one: ``comparator_enable_step`` gave 0.68 LSB at ff_hot_low,
because the well step was the tail current in one poly unit and fell with the supply while
the charge it cancels did not. With the well on a triode PMOS and a shorter poly resistor
(see "Enable step at low supply and 125 C") the second run met all 35 rows:

============== =========== ========== ==== ======== ======== ======= ==========
crossing       enable step resolution gain headroom residual hold    plate leak
============== =========== ========== ==== ======== ======== ======= ==========
ss_hot         0.015 LSB   4.1 uV     4.66 353 mV   0.5 uV   7.7 uV  0.8 uV
ff_hot_low     0.159 LSB   5.4 uV     5.01 176 mV   0.1 uV   2.9 uV  3.1 uV
ff_cold        0.289 LSB   4.8 uV     6.49 545 mV   0.2 uV   13.8 uV 0.1 uV
ss_cold_rc_low 0.206 LSB   4.8 uV     3.82 777 mV   0.1 uV   4.1 uV  0.1 uV
ff_hot_rc_high 0.088 LSB   3.7 uV     6.24 105 mV   1.0 uV   2.7 uV  2.2 uV
============== =========== ========== ==== ======== ======== ======= ==========

``core`` gave a dV of 42.5 mV at both cold crossings and 72.7 to 72.8 mV at the hot ones,
and ``header`` woke the rails in 57 to 87 ns and discharged them in 0.29 to 0.62 us, with
0.08 to 2.2 nA through the off headers. The low window starts at 318 to 352 LSB, following
the cap corner as at the CI corners. The tail V_DS at ss_cold_rc_low is 152 mV, against the
150 mV the plan allows, and the headroom margin at ff_hot_rc_high is the smallest, 105 mV.

Unit wiring in the DAC
----------------------

The drawn pair puts 1.17 pF of wiring between each core's top plates and vss, 0.29 fF a unit,
because Magic counts the met4 over each unit against the met3 plate below it. With that on
C_A and none on the DAC's units, the ratio C_DAC/C_A fell by about 9% and every code moved up
(``sweep`` at tt gave 3.40 LSB and 1.28 C). The DAC is to be drawn from the same unit cell, so
its schematic now carries the same 0.286 fF a unit between each group's plates, and on C_off
and its step. ``sweep`` at tt then gave the codes of the schematic pair again, within 1 LSB.

Window start with the repaired comparator
-----------------------------------------

After the enable-step repair, ``share`` gives a low window start of 317.1, 331.2 and 351.0 LSB
at ss_cold, tt and ff_hot, a spread of 34 LSB, against 9 LSB just before it with the
extracted pair. The old input pair's gate on cap_a was a fixed capacitance that balanced part
of the fixed capacitance on dac_top, and with its well now stepping with the tail the pair
loads cap_a less. What remains on dac_top is about 130 fF: the bottom-plate wiring of the
floating groups (0.1 fF a unit), their switch junctions and the dac_top wire. Cutting it to
under 50 fF would need the floating plates themselves to carry less than the wiring of a
drawn unit, which the present DAC plan does not allow. The spread stays listed in
``signoff/pending``. The trimmed error it leaves is within 0.62 C at every corner with
mismatch (``sweep``).

The C_off step is read in the DAC's own codes as ``step_codes``: 621.1, 622.2 and 625.9 at
ss_cold, tt and ff_hot, against the host's 620. The step's switch is scaled like bit 9's
(12.2 um), so that its junction is the same share of the group as in the DAC.

Reset of the RTL at power-up in Icarus
--------------------------------------

The reset test starts the RTL as the macro starts: every register unknown, pd held high from
time zero by a driver that makes no edge, and the clock running. The synchroniser's
asynchronous reset waits for an edge of pd in simulation, so rst_n stayed unknown, sar_ctrl was
never reset, and after pd fell every output was unknown (47,920 unknown output bits over the
test). The kit's flops in the gate view reset on the level and came up clean from the same
start. The earlier zero start of the co-simulated view hid this, because Verilator has no
unknown state.

power_ctl now takes pd through always_comb, which runs once at time zero after every process
has started, and the clock gate and the synchroniser both use that copy. Yosys gives the same
netlist as before, and the reset test reads no unknown output bit.

Order of the extracted wiring capacitors
----------------------------------------

Two clean-clone CI runs of the same circuits gave the 50 C point of ``sweep`` at tt as 598 and
599, so the tt linearity read 0.88 and 1.02 LSB. V_B differed by 0.4 uV between them. Magic
writes the pair's wiring capacitors in an order, and with node pairs, that change from one
extraction to the next, and that order moves the simulator's round-off. The bit 0 decision of
that point sits within a microvolt of its threshold (see "Simulator settings and the CPU of a
conversion"), so the round-off was enough to flip it.

``layout/merge_units.py`` now writes the wiring capacitors with their two nets in order, sorted
and renumbered. Three extractions of the pair, the two CI runs' and one made here, give the same
merged netlist byte for byte.
