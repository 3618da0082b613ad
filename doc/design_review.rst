Design review
=============

The plan was reviewed before design work began, by reading the requirements and the plan and working
concrete cases through them. No circuit was simulated in the review. The table keeps each finding,
its fix in the design, and the run or test that now covers it. Runs name the bench of
``signoff/ammdiodethermal.toml`` and its corner; a row whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A precharge PMOS at V_GS = 0 on the held node cap_b leaks 0.4 to 7 nA at ff, 125 C, so V_B droops
       by millivolts over the hold and the conversion fails at ff_hot.
     - serious
     - Precharge through a T-switch whose midpoint is pulled to vss while off. The device on cap is a
       thick-oxide PMOS, because a thin device's p+ junction alone leaked 39 pA at ff, 125 C.
     - ``hold`` at ff_hot, ``sweep`` at ff_hot
   * - 2
     - A 300 Ohm series decay switch delays the decay by R C ln(I_start/I), about 1.2 mV on V_A at
       ss_cold, which moves with supply and temperature and survives the trim.
     - serious
     - The decay starts and stops on the pnp's base (n-well). No switch carries the emitter current.
       The base driver is 10 um wide, about 150 Ohm, under 20 Ohm seen from the emitter.
     - ``supply`` at tt, ``sweep`` at ss_cold
   * - 3
     - A 1.1 um MIM unit against a large plate shifts by about 15% between cap corners, which leaves
       1.3 to 2.6 C at -40 C after the trim.
     - serious
     - C_S of both cores, C_off, its step and every DAC group are groups of the same 1.1 um unit.
     - ``sweep`` at ss_cold and ff_hot (prints the fitted slope)
   * - 4
     - The DAC window left out the capacitance on dac_top and the comparator offset, so -40 C fell
       below code 0.
     - serious
     - C_off is net of the dac_top parasitics in the schematic. Two C_off values, chosen by one
       comparison, with margin at both ends.
     - ``sweep`` with its mismatch samples (prints every code); ``model`` at tt prints the codes
       left at each end after a 3 mV offset (row ``model_window``, at least 30)
   * - 5
     - An LSB of 1.6e-4 C_A gives 0.41 C at -40 C against 0.3 C.
     - serious
     - The LSB is two units in series against 4096 units of C_S plus the comparator gate,
       about 1.09e-4 C_A. The range is covered by the two-valued C_off.
     - ``sweep`` prints ``lsb_m40_c``
   * - 6
     - With inp on dac_top the share switch's noise lands on the small side, 0.21 C rms at ss_cold.
     - serious
     - inp is on cap_a and inn on cap_b, so the input pair loads both cores alike.
     - ``noise`` at every corner
   * - 7
     - Three clock cycles a bit put the latch on the edge where the share switch opens, with about
       140 uV of gate kick.
     - serious
     - Eight half-cycles a bit. The latch fires alone on its edge.
     - ``logic`` bench (Verilator, against a model of the edge table) and the RTL self-check (``make logic-test``); ``cycle`` at every corner
   * - 8
     - Power-down with the clock running costs about 60 nA in clocked cells at tt and 1.4 uA in a
       thin-oxide header at ff_hot.
     - serious
     - The clock is gated by pd ahead of every clocked cell. Low-leakage headers.
     - ``cycle`` at ff_hot and tt
   * - 9
     - After pd rises the gated rails decay through leakage, and a held 1 at an always-on input draws
       about 10 uA for milliseconds.
     - serious
     - Rail clamps to VSS while pd is high, and isolation cells on every gated output.
     - ``cycle``, which powers down after a finished conversion
   * - 10
     - 126 co-simulated conversions may take half of CI's time.
     - minor
     - The CPU time of one conversion is measured and kept in the README.
     - README, CI wall time
   * - 11
     - A linearisation constant near 12 leaves 0.39 C of curvature.
     - minor
     - a refitted on the typical corner by the model: 11.8, which leaves 0.096 C of curvature.
     - ``model`` at tt (``alpha``), ``make host-constants``
   * - 12
     - The energy budget left out charging the gated rails at each wake.
     - minor
     - Energy is measured from pd release to the first valid code.
     - ``cycle`` at tt
   * - 13
     - About 9,000 MIM units in the drawn pair may make extraction slow.
     - minor
     - Measured on the drawn pair (8,970 units with the dummies): ``make layout`` takes 3 s with
       Magic's flat extraction, signoff's DRC 5 to 9 s, its LVS 2 to 4 s and its extraction 2 to
       4 s. An earlier drawing with a via3 in every row gap of its grounded lines took 39 s to
       extract.
     - ``make layout``; ``signoff run signoff/sense_pair.toml``
   * - 14
     - With the DAC reset released at h2, the open share switch holds the whole rail against a
       floating dac_top, 8 to 15 codes at 125 C.
     - serious
     - The DAC reset is released at h4, once cap_a has left VDD. Unselected plates reset with dac_top.
     - ``logic`` bench and the RTL self-check; ``sweep`` at ff_hot
   * - 15
     - The midpoint of the series LSB touches only capacitors, so the operating point is singular.
     - minor
     - An NMOS from the midpoint to vss closes with the DAC reset.
     - every bench with cdac
   * - 16
     - The window table used the old LSB and left out the comparator gate on cap_a.
     - minor
     - Window redone in the new LSB. The gate counts in the ratio-drift budget.
     - ``sweep`` at ss_cold and ff_hot
   * - 17
     - The range comparison's trial code was not stated. At code 0 a point judged high just below
       the threshold clips.
     - minor
     - The range comparison is made at code 207 of the high window.
     - ``sweep`` prints every code
   * - 18
     - Twelve lpflow_inputiso0p_1 cells leak 0.4 to 0.65 uA at 125 C.
     - minor
     - lpflow_isobufsrc_1 on every output.
     - ``cycle`` at ff_hot
   * - 19
     - One range output drove both the DAC and the host pin. When the next conversion starts, the
       sample phase raises it for about 10 us while code still holds the old result and valid is
       high. A host reading 3 us after valid at 27 C adds 0.08 to X/(1-X) and reads about 117 C.
     - serious
     - The DAC gets its own C_off control (off_hi). The range bit is a result register loaded with
       code at the result edge, and both hold through the next conversion.
     - RTL self-check; ``sweep`` prints ``result_changes`` (code and range 3 us after valid against
       8 us later, every temperature)
   * - 20
     - Each core's C_S extracted as 4,096 separate units makes every conversion on the extracted
       pair much slower, and CI cannot stay within its CPU time.
     - serious
     - ``make layout`` merges the units of Magic's flat netlist between the same two nets into one
       ``m=N mult=N`` instance, and the models configuration simulates that netlist through its
       ``extracted`` key. One ``hold`` run at tt takes 47 s of CPU with the merged pair, 128 s
       with 8,580 separate units and 39 s on the schematic, and the droop is 140 uV in both
       extracted runs.
     - ``tests/test_merge_units.py``; ``hold`` at tt on the extracted pair

   * - 21
     - The preamp's enable steps cap_b by 1.28 mV at ff, 125 C (1.41 mV at the range comparison)
       and puts the same charge on the larger shared node, a difference of 100 to 200 uV at the
       decision that moves with code and temperature.
     - serious
     - The input pair's n-well hangs below vdda_g through a triode PMOS and a 1.8 kOhm poly
       resistor that carry the tail current, so it steps down when the tail turns on and takes
       back the charge of the forming channels. The common source is held at vss while the
       preamp is off. The difference at the decision is at most 0.31 LSB at the three corners
       and 0.29 LSB at the five crossings (0.68 LSB at ff, 1.62 V, 125 C with a plain resistor).
     - ``comparator`` at every corner (row on ``enable_step_lsb``, at most 0.5 LSB) and at the
       crossings (``make crossings``); ``hold`` and ``sweep`` at ff_hot
   * - 22
     - The preamp is enabled from e6 while core B decays until e19, so only B's decay sees the
       input pair on, and 0.16 nJ is spent.
     - serious
     - sar_ctrl enables the preamp at e20, after run_b falls, and the preamp now also switches
       itself off once the StrongARM has decided, 0.19 nJ a conversion at tt.
     - ``hold`` at ff_hot (the preamp is off 50 ns after e19); ``comparator`` at tt (row on
       ``preamp_nj``, at most 0.20 nJ)

   * - 23
     - At ff_hot and a 0.37 V common mode the first stage's outputs near 0.46 V leave the lvt pair
       0 to 70 mV of V_SD.
     - serious
     - First-stage loads of 53 kOhm with a 12 uA tail put the outputs near 0.41 V at ff, 1.98 V,
       125 C, which leaves 311 mV at 0.35 V input. The larger tail keeps the noise estimate, and a
       larger second pair keeps its offset small against the lower first-stage gain.
     - ``comparator`` at every corner (rows on ``vsd_margin_mv``, at least 0 above 4 kT/q, and
       ``gain1``, at least 3.5); ``noise`` at every corner

   * - 24
     - The gate view lost flop states at reltol=1e-3. The first valid code came 7 and 12
       half-cycles late at tt and ff_hot, run_a stayed high 3 us and run_b 10 us at ff_hot, and the
       wake and energy rows passed on that sequence.
     - serious
     - The ``cycle`` bench checks the whole sequence and prints a failing value for every figure
       on any slip. The gate view runs at reltol=1e-4 with gear, KLU and 10 ns steps, which keeps
       the sequence exact at every corner, with edges within 0.01 ns of a reltol=1e-5 run. The
       re-encoded step counter cuts the logic to 184 cells, and one cycle takes 10.4 to 12.4
       CPU-minutes.
     - ``cycle`` at every corner (sequence checks and ``code_difference`` against the
       co-simulated view); ``tests/test_cycle.py``

   * - 25
     - A conversion of 101 half-cycles made back-to-back conversions start on opposite clock
       edges, so every control needed a register on both edges.
     - serious
     - 102 half-cycles with the preamp enabled at e20, the range latch at e21 and bit 9 from e22.
       The first code comes 52.75 us after pd falls, and only the DAC reset and the latch use both
       edges.
     - ``logic`` bench on the RTL, and the RTL self-check of the edge table on the RTL and the gate netlist; ``cycle`` checks valid
       52.5 us after the first clock edge at every corner
   * - 26
     - Non-unit capacitance on dac_top moves the low window with the cap corner: 377 LSB at tt and
       425 at ff_hot in the first landing, and the host maps codes with fixed constants.
     - serious
     - Plate switches scaled from 1.26 um at bit 6, the C_off step's switch scaled like bit 9, a
       dac_top wire estimate of 20 fF, and the DAC groups carry the drawn pair's unit wiring so
       C_DAC/C_A keeps its ratio. The window still spreads 34 LSB over the corners (listed in
       ``signoff/pending``); the trimmed error it leaves is inside the inaccuracy row.
     - ``share`` prints ``window_lsb`` and ``step_codes`` at every corner (row ``share_window``);
       ``sweep`` at every corner with mismatch (``error_c``)
   * - 27
     - The share transmission gate settles too slowly at ss, 1.62 V, -40 C with threshold
       mismatch, so the comparator decides on an unsettled cap_a and the code moves with the
       charge shared.
     - serious
     - Low-Vt devices (nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 4/0.35). The residual at the latch
       instant is at most 1.2 uV with five mismatch samples at every corner, against 24.8 uV
       with the standard-Vt gate.
     - ``share`` at every corner with 5 mismatch samples (row ``share_residual``, at most 20 uV);
       planted fault ``share_switch_standard_vt``
   * - 28
     - The 0.42 um switches of the small DAC groups may leak from floating plates at ff, 125 C.
     - minor
     - Checked and kept: the shared node moves 3.1 to 4.8 uV over the 0.5 us share phase from the
       floating plates of bits 0 to 4, a tenth of an LSB at 125 C.
     - ``share`` at ff_hot (row ``plate_leak``, at most 11 uV)
   * - 29
     - ``core`` and ``share`` loaded the cores with 128 MIM units in place of the comparator and
       fed the rail from an ideal capacitor.
     - minor
     - Both benches run from the header with the comparator on cap_a and cap_b and the top
       level's wire estimates.
     - ``core``, ``share``
   * - 30
     - ``conversion`` missed at ff_hot (3.68 LSB) and ``hold`` at ff_hot (127 uV).
     - serious
     - Closed by the repairs above and by a 10 ns maximum step in the conversion decks, which
       keeps the co-simulated edges on time. ``sweep`` gives 0.65, 1.03 and 0.99 LSB at tt,
       ss_cold and ff_hot, and ``hold`` 1.1 uV at ff_hot.
     - ``sweep`` and ``hold``
   * - 31
     - The power-down current was never measured at ff_hot, because ``pdown`` raised pd before the
       first valid code there.
     - serious
     - ``cycle`` raises pd 0.25 us after the first valid code at every corner and fails every
       figure if the sequence slipped.
     - ``cycle`` at ff_hot (row ``powerdown_current``)
   * - 32
     - With pd low while VDD ramps, the logic is never reset and the first code flagged valid can be
       wrong.
     - minor
     - Stated in the pins and operating conditions: pd high while VDD ramps.
     - No bench powers up with pd low.
