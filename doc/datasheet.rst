rocvga datasheet
================

rocvga is a dB-linear variable-gain amplifier for the receive AGC loop of an optical-link
chip, on IHP SG13G2 with sg13_hv devices. Its gain at 1 MHz rises linearly in dB with the
control voltage vc over about 20 dB, from about -2.5 dB to about +18 dB, within 1 dB of a
straight line. It runs from one analog supply of 3.0 to 3.6 V over -40 to 85 C, with a
1.08 to 1.32 V supply for its trim logic. The reference current (10 uA) and the 50 MHz
control clock come from the chip around it.

The control path is an exponential V-I converter on a composite NMOS pair, after
"dB-Linear V-I Converter Using Composite NMOS Transistor" (Duong, Nguyen, Duong and Lee,
Sections III and IV). Its output follows k + ax + (ax)^2/2, whose constant term I0 comes
from a 4-bit current DAC, so each part is trimmed to its widest exponential range. The
signal path is a translinear gain cell, whose gain is the ratio of the converter's output
iexp to I0, and a fully differential folded-cascode OTA with resistive feedback. An offset
loop cancels the gain cell's DC error at the summing nodes.

Block diagram
-------------

::

   trim[3:0] load clk rst_n (vddd)
          |
     trim_reg --code[3:0]--> level_shift x4 --code_hv[3:0] (vdd)--+
                                                                  v
   vc -------------------------------> converter (evic + trim_dac) --iexp, I0--+
   iref --> bias --(currents and vcm to every block)                          v
   inp, inn ------------------------------------------------------------> gain_cell --sump, sumn--> ota + cmfb + feedback --> outp, outn
                                                                               ^                                     |
                                                                               +----------- offset_loop <------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - description
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - trim logic supply, may come up after vdd
   * - iref
     - input
     - about 0.82 V
     - 10 uA reference current into the chip
   * - vc
     - input
     - 0 to vdd
     - gain control
   * - inp, inn
     - input
     - common mode 1.2 to 1.4 V
     - differential input, 20 to 200 mVpp
   * - outp, outn
     - output
     - common mode vdd/2
     - differential output into 0.3 pF per side
   * - trim[3:0]
     - input
     - vddd
     - trim code, taken on a load pulse
   * - load
     - input
     - vddd
     - load strobe, synchronised to clk
   * - rst_n
     - input
     - vddd
     - reset, active low, sets the code to 8
   * - clk
     - input
     - vddd
     - 50 MHz control clock, needed only while a code is loaded

Electrical characteristics
--------------------------

Every figure below comes from the CI run of commit e5ddf3d (``.ci/run`` in a clean clone
with an empty HOME, 952 s on 8 cores), and the table is generated from that run's values
by ``scripts/characteristics.py``. Figures marked "extracted converter, schematic
elsewhere" come from the whole circuit or a bench around the converter, with the converter
simulated from its extracted layout and every other block from its schematic with
estimated wire loads. Figures marked schematic come from a block alone. Figures marked
model come from the behavioural model, and figures marked "routed netlist in Icarus" from
the trim logic's routed netlist without delays. Min and max are taken over the row's
corners or mismatch samples. Typ is the tt figure, or the median of the samples where a
row runs on samples alone. The corners are tt (3.3 V, 27 C), slow_cold and slow_hot (ss,
3.0 V, -40 and 85 C), fast_cold (ff, 3.6 V, -40 C) and slow_hot_high (ss, 3.6 V, 85 C).
Every row is met except the noise stretch row.

.. include:: characteristics.rst

Supply power
------------

The specification holds the supply power to 6 mW at tt, where the trimmed part draws
4.51 mW at the worse of minimum and maximum gain, and 10 mismatch samples, each at its
own trimmed code, draw 4.37 to 4.74 mW (own row power_mismatch). The power rises with the
trim code, because I_B and the steering tail follow I0, and with the supply. At code 15, maximum gain
and 3.6 V the core draws 7.25 to 7.43 mW over the three processes at -40 and 85 C (own row
power_top, at most 8 mW, same CI run). The chip's supply must be sized for that figure.

Gain control
------------

The gain is A = c (R_f / R_deg)(I_T / I_B) = c x 4 x (5 iexp) / (25 I0), where c is the
gain cell's weak-inversion compression, so the gain follows iexp / I0 and the trim code
moves the curve along vc but not its level. The gain is flat below the converter's
turn-on near vc = 1.5 V and above the converter's clamp near 11.5 I0, and never falls as
vc rises. The usable law lies between about 1.5 V and 2.7 V of vc.

.. image:: curves/gain.png

.. image:: curves/converter_error.png

Trim procedure
--------------

Every part is trimmed once, at 27 C and 3.3 V. vc is swept from 1 V to 3.3 V in 40 mV
steps at each of the 16 codes. Each curve of iexp is carried on a spline above the
converter's turn-on, its widest window within 0.5 dB of an exponential with free scale and
slope is found with its ends placed between the steps, and the code with the widest range
is kept. The code is then written into trim_reg by a load pulse after every power-up. A
load is taken three clock edges after load rises, and trim[3:0] must be held from load
until then. Until a code is loaded, the level shifters come up at code 8 while vddd is
still low, and rst_n keeps code 8 once vddd is up.

The search is run in simulation on the converter's output current, which is not brought
out to a pin. On silicon the same search must run on a quantity that follows iexp / I0,
such as the gain at 1 MHz, and that variant was not simulated.

The range is broad at the top of the code range and smooth in the code, so the trim buys
little. At tt the ranges of codes 4 to 8 lie within 0.05 dB of each other on a 1 mV
sweep. The search picks the 1 mV sweep's best code at every corner (code 5 at tt and at
the slow corners, 6 at fast_cold, Recorded runs, Trim search on a fine grid):

.. image:: curves/trim.png

Because I_B and the steering tail follow I0, the code sets the core's current, and the
code matters more for the power than for the range. Over the mismatch samples of the CI
run named above, the search returned the codes below, and the samples of the own row
power_mismatch drew the power given beside each code:

.. include:: trim_codes.rst

In the yield record (Yield), 200 fixed mismatch seeds were trimmed at each process, and
the search chose codes 4 to 7. Every part held the converter and gain rows at its corners.
The same parts at the fixed code 5, which the nominal tt part picks, came within 0.07 dB of
their trimmed converter range at every corner, and within 0.27 dB of their trimmed gain
span. Because the gain is a ratio to I0, the code moves the law along vc but hardly
changes its shape. A higher code moves the law right, so at 3.0 V and 85 C the supply
ends vc before the top of the law: codes 13 to 15 give a highest gain of only 14.1 to
14.9 dB there (Recorded runs, Gain over the trim codes), and they are not for use at that
corner. The search never returned them.

Frequency response and noise
----------------------------

The band gain is referred to 1 MHz. The offset loop puts a high-pass corner of 36.4 kHz
at slow_cold and 32.9 kHz at slow_hot into the signal path (ac bench of the same run), and
the gain peaks 0.44 dB above its 1 MHz value near 250 kHz on its skirt at tt. The
response and the noise spectrum below are at tt, from ``make curves`` on the same circuits.

The input-referred noise at 10 MHz and maximum gain, from .noise, is set by the gain
cell's translinear devices and the devices that carry their currents. The model refers the
gain cell's output current noise, the output stage's input noise and the offset loop's to
the input through its fitted terms:

.. list-table::
   :header-rows: 1

   * - corner
     - model (nV/rtHz)
     - transistors (nV/rtHz)
   * - tt
     - 25.35
     - 25.35
   * - slow_cold
     - 25.53
     - 25.53
   * - slow_hot
     - 28.51
     - 28.51
   * - fast_cold
     - 22.77
     - 22.77
   * - slow_hot_high
     - 28.71
     - 28.72

The model figures are from the model bench of the CI run of commit e5ddf3d. The
transistor figure at tt is the noise bench of the same run, and the other four come from
the noise bench run at those corners outside CI on the same circuits (``signoff sim
signoff/rocvga.toml noise --corner slow_cold,slow_hot,fast_cold,slow_hot_high --samples 0``).

.. image:: curves/response.png

.. image:: curves/noise.png

Input common mode
-----------------

Every bench drives the inputs at a common mode of 1.3 V through 100 ohm per side. The
gain and thd_headroom benches were also run at slow_cold, where the V-I stage has the
least headroom, with the common mode at 1.2 and at 1.4 V, in copies of the decks (``make
input_cm`` at commit a8f8299, outside CI). The gain span was 20.54 dB at both levels and
the lowest gain -2.455 and -2.453 dB, and the THD at 200 mVpp input, minimum gain and
code 3 was -47.08 dB at both levels. The other corners were not run at those levels.

Rows not met
------------

The stretch row on input-referred noise, 20 nV/rtHz or less at 10 MHz and maximum gain,
is missed at 25.4 nV/rtHz at tt, at the trimmed code 5. Four recorded attempts (Design
notes, Noise) lowered it from 46.6 nV/rtHz. One of them met the row at 19.86 nV/rtHz by
scaling the gain cell's currents by 1.72, at 5.76 mW at tt, and it was not kept, because the
AGC mode needs the power. The row gates nothing.

The trim logic's block, placed and routed by the stock flow, leaves 15 minimum density and
coverage rules of the flow's deck (sg13g2_minimal.lydrc) open over its 130 x 130 um area.
They are met by the chip's fill, and they stand in signoff/pending. Every other rule of
that deck, the maximum density rules among them, counts in the flow's violations.

Mismatch was simulated at tt only. The supply rejection (``make supply``) was run at tt
and slow_cold only, and no row holds it.

Layout
------

The converter core (evic and trim_dac) is drawn with the kit's PCells and simulated from
its extraction in every bench. It is 17232 um2. The other blocks are simulated from their
schematics with estimated wire loads, and the trim logic from the stock flow's
synthesised netlist on the kit's standard-cell models.

.. image:: ../layout/converter.png
