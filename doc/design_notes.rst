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

The pair's well now sits on the tail's source, one 4 kOhm poly unit below vdda_g, and steps
down by I R (about 45 mV at tt) when the tail turns on, so the gate-to-well capacitance takes
back most of the charge. The common source is held at vss while the preamp is off, which gives
the step one starting state at every corner, and the bias diode and second tail sit behind the
same units so the mirror ratios hold. The residue still moves with temperature (under by up to
1 fC at 125 C, over by 2 to 5 fC at -40 C), but its effect on the decision scales with X, which
is small when cold. ``comparator`` now reads 13 uV (0.30 LSB) at ff_hot, 20 uV (0.30 LSB) at tt
and 12 uV (0.15 LSB) at ss_cold, and the conversion at ff_hot, 125 C shows cap_b stepping 18 to
20 uV at the late bits and 151 uV at the range comparison.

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
0.20 nJ in the budget. It is now switched off 24 to 41 ns after latch rises, once the StrongARM
has decided (1.7 to 5.7 ns) and the SR latch holds q, and ``comparator`` reads 0.19 nJ at tt
with the larger first stage. The lvt tails leaked 0.2 uA at ff_hot with their gates at vdda_g,
so hvt switches now open their drains while the preamp is off.

Sampling switches of the comparator testbench
---------------------------------------------

The testbench first sampled its held inputs through the tgate cell. At ss, 1.62 V, -40 C and
0.80 V input that gate has little overdrive and did not set 5 uV steps within 2.4 us, so
``comparator`` printed 44 uV of resolution from steps that had not settled. The testbench's own
sampling gates are now wide lvt devices, and it reads 5.0 uV there.
