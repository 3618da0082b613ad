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
