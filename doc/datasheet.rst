ammdiodethermal datasheet
=========================

Design
------

ammdiodethermal is a SKY130 hard macro that reads die temperature from -40 to 125 C. Two sensing
cores each precharge a 12.8 pF MIM capacitor (4,096 units of cap_mim_m3_1) to the gated analog
rail and let it discharge through a diode-connected pnp_05v5_W3p40L3p40. The decay is started
and stopped on the pnp's base, so no switch carries the emitter current. Core A stops at
t1 = 1 us and core B at t2 = 8 us, so the held voltages differ by about n kT/q ln 8 and the
sensor needs no bandgap.

A charge-sharing SAR divides V_A with a 10-bit unit-capacitor DAC until the result matches V_B.
The LSB is two units in series, and an offset capacitor C_off with one switched step of 310 units
gives two windows of X, chosen by one comparison before bit 9. The comparator is a resistively
loaded PMOS preamp on pfet_01v8_lvt behind a StrongARM latch, and it resolves 5 uV. The SAR
logic sits on a gated rail behind a thick-oxide PMOS header, and the always-on power control
gates the clock, holds the logic in reset and isolates every output while pd is high.

Pins
----

============  =========  ======================================================================
pin           direction  function
============  =========  ======================================================================
VDD, VSS      supply     1.62 to 1.98 V
clk           in         1 MHz conversion clock, both edges used
pd            in         1 powers the macro down, gates the clock and holds the outputs low
code[9:0]     out        result of the last conversion
range         out        1 when the result lies in the high window of C_off
valid         out        rises with the first result after pd falls and stays high
============  =========  ======================================================================

Operating conditions
--------------------

================================  ==========================================
supply                            1.62 to 1.98 V
temperature                       -40 to 125 C
clock                             1 MHz, both edges used
process corners simulated         tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high),
                                  ff_hot (ff, 1.98 V, 125 C, res and cap low)
================================  ==========================================

Conversion timing
-----------------

A conversion takes 102 half-cycles of the clock (e0 to e101). The table gives the edges counted
from the first edge after the reset is released.

=================  ==========  ========================================================
phase              edges       what happens
=================  ==========  ========================================================
precharge          e0 to e2    both cores at the rail, DAC reset
decay of core A    e3 to e5    t1 = 1 us, then core A holds V_A
decay of core B    e3 to e19   t2 = 8 us, then core B holds V_B
preamp enable      e20         after core B stops, so only the held voltages see it
range comparison   e21         trial code 207 in the high window picks C_off
bits 9 to 0        e22 to e101 eight half-cycles a bit: precharge core A, decay, share, latch
result             next e0     code and range are loaded and valid rises
=================  ==========  ========================================================

The first valid code comes 52.75 us after pd falls. Conversions then follow back to back, and
code and range hold their value while the next conversion runs.

Host formula
------------

The host forms the combined code and maps it to X/(1-X), then linearises:

.. math::

   N = \mathrm{code} + 620\,\mathrm{range}, \qquad
   \frac{X}{1-X} = (N + 329.3) \times 1.1496\times10^{-4}, \qquad
   \mu = \frac{a X}{a X + 1}, \qquad T = A \mu + B

with a = 11.7. The constants live in ``model/host.py``, which names how they were found. A and B
come from the trim.

Trim
----

Each part is trimmed at two temperatures, 0 and 100 C. The host reads one code at each, computes
mu_0 and mu_100 from the formula above and sets A = 100 / (mu_100 - mu_0) and B = -A mu_0. The
same trim is applied in every bench and in the model.

Results
-------

Every figure below comes from the clean-clone CI run of the code that this datasheet describes
(``signoff run signoff/ammdiodethermal.toml``), unless the run column names another. "Extracted"
means transistors with the drawn sensing pair extracted from its layout and the other blocks as
schematics with junction areas and wire estimates. Rows with mismatch give the worst of five
fixed-seed samples at each corner.

=======================================  ===========  =======  =======  =======  =========================
figure                                   limit        tt       ss_cold  ff_hot   run, source
=======================================  ===========  =======  =======  =======  =========================
inaccuracy after trim, with mismatch     2.0 C        0.46 C   0.62 C   0.47 C   ``sweep``, extracted
conversion, distance from the line       2 LSB        0.74     0.54     1.27     ``sweep``, extracted
LSB at -40 C                             under 0.3 C  0.287 C  0.294 C  0.279 C  ``sweep``, extracted
supply sensitivity at 27 C               0.5 C        0.18 C                     ``supply``, extracted
wake-up to first valid code              60 us        52.75    52.75    52.75    ``cycle``, extracted, gate view
energy per conversion                    1.2 nJ       0.72 nJ  0.56 nJ  1.17 nJ  ``cycle``, extracted, gate view
power-down current                       1 uA         0.37 nA  0.25 nA  16 nA    ``cycle``, extracted, gate view
noise, temperature-referred (estimate)   0.2 C rms    0.164    0.188    0.120    ``noise``, estimate from .noise
model against transistors                0.3 C                                   ``model``: see signoff/pending
inaccuracy over a 1 C sweep (stretch)    1.0 C                                   ``model``: see signoff/pending
=======================================  ===========  =======  =======  =======  =========================

The noise figure is an estimate from ``.noise`` runs of each block in its held or shared state,
with the sampled kT/C of each capacitor added, because ngspice has no periodic noise analysis and
its devices are silent in a transient.

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the figures that a whole sign-off
run leaves under ``build/signoff/ammdiodethermal/spec``. The committed pictures come from the
clean-clone CI run of commit e5e52c4's code.

.. figure:: trimmed_error.png

   Error after the two-point trim at the seven temperatures, nominal and five mismatch samples
   at each corner (extracted pair).

.. figure:: code_ratio.png

   Combined code against X/(1-X) computed from the held voltages V_A and V_B.

.. figure:: noise.png

   Parts of the input-referred noise estimate at each corner, with the temperature-referred
   total under each corner.

.. figure:: sense_pair_layout.png

   Layout of the two sensing cores in common centroid, with their capacitors and switches.

Open items
----------

The low window start moves 34 LSB over the cap corners against a band of 15 LSB, and the trim
absorbs the error it leaves (the inaccuracy row is met at every corner). Every row not met and
every part not built stands in ``signoff/pending``.
