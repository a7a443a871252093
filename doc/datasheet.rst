Barzel datasheet
================

Barzel is an impulse-radio UWB transmitter macro on SKY130 for a high-channel-count neural
recording implant. It sends on-off-keyed data at 100 Mb/s. Each one bit becomes a burst of
three cycles near 4 GHz at the antenna pin, and a zero bit sends nothing. The burst is made by
feedforward edge combining: one clock edge runs down a six-stage current-starved delay line,
each pair of taps forms a pulse one stage delay wide, and the three pulses, two stage delays
apart, pull a resistor-loaded node whose MIM capacitor couples into the 50 ohm antenna. There
is no oscillator, so between bursts the macro draws only its bias current, and in power-down
only leakage.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.71 to 1.89 V
   * - VSS
     - ground
     -
   * - CLK
     - input
     - 100 MHz bit clock
   * - DATA
     - input
     - One bit a clock period, changing just after CLK rises
   * - PD
     - input
     - Power-down, asserted high. Must be high at power-up and while TRIM changes
   * - TRIM2, TRIM1, TRIM0
     - input
     - Carrier trim code TRIM[2:0], binary. Taken while PD is high and held while it is low
   * - ANT
     - output
     - Burst through the on-chip coupling capacitor into the antenna

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply VDD
     - 1.71 to 1.89 V
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 100 MHz
   * - Antenna load
     - 50 ohm with 0.1 pF of pad capacitance
   * - Input drive used for the figures
     - 200 ohm source, 100 ps edges, on CLK, DATA, PD and TRIM

The figures below are given at three corners. Typical is tt at 1.8 V and 27 C. Slow is ss at
1.71 V and 0 C with high resistors and capacitors. Fast is ff at 1.89 V and 70 C with low
resistors and capacitors.

Operation
---------

The macro samples DATA on the falling edge of CLK. A one launches a single rising edge into the
delay line on the next rising edge of CLK, and its burst leaves ANT within the high half of that
clock period. A zero launches nothing. Data therefore appears at ANT half a clock period after
it is sampled.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

While PD is high the bias reference, the mirror bank and the launcher are off, every node rests
at a rail, and the clock is stopped at a static gate on the raw PD pin, so no flip-flop or latch
toggles even if CLK and DATA keep running. Hold PD high while VDD ramps up.

When PD falls, the controller's two-flop synchroniser raises its enable at the second falling
edge of CLK after release, and the launcher takes the enable at the third. The first bit that
can give a burst is therefore the one sampled at the third falling edge, and its burst reaches
ANT 25 to 36 ns after release, depending on where in the clock period PD falls. The bias settles
well within that time. Bits sampled earlier are ignored.

Trim
~~~~

The delay line's starving current is set by TRIM[2:0], which switches seven thermometer legs of
the mirror bank. Choose the code once for each die, at 27 C and 1.8 V:

1. Hold PD high and write a code on TRIM[2:0].
2. Release PD, send isolated one bits, and read the spectral peak of the bursts at ANT.
3. Repeat for every code, and keep the code whose peak lies nearest 4.0 GHz among the codes that
   give a clean three-cycle burst.
4. Hold PD high, write the chosen code, and keep it for the life of the die.

The controller's latches are transparent while PD is high and hold the code while it is low, so
TRIM may only change during power-down. The code is not changed over supply or temperature. The
whole-macro benches run the same search at each corner's process at 27 C and 1.8 V and then run
at the corner's own supply and temperature with that code.

Typical curves
--------------

The curves are drawn by doc/datasheet.tcl from the same run as the tables below.

.. image:: bursts.png
   :alt: First one bit of the 100-bit pattern at ANT at each corner, trimmed

The first one bit of the 100-bit pattern at ANT at each corner, with the trim code of that
corner, from the pattern bench.

.. image:: spectrum.png
   :alt: Spectrum of one isolated burst at each corner, with the 3.5 to 4.5 GHz band shaded

The amplitude spectrum of one isolated burst at each corner, from the spectrum bench, in dB
under the typical peak. The band of the carrier row (3.5 to 4.5 GHz) is shaded, and the dashed
line marks 10 dB under the typical peak.

.. image:: trim.png
   :alt: Spectral peak at ANT against trim code at 27 C and 1.8 V for each process

The spectral peak at ANT for every trim code at each process, at 27 C and 1.8 V, from the sweep
bench. The band is shaded and the dashed line marks the 4.0 GHz aim of the trim search.

.. image:: layout.png
   :alt: Drawn core: delay line, edge combiner and driver

The drawn core: the delay line, the edge combiner and the driver, 0.0032 mm2 together.

Electrical characteristics
--------------------------

Every figure comes from a `signoff run` of the macro's configuration and of the drawn blocks'
own configurations. The Netlist column gives what was simulated:

- extracted: the whole macro with the delay line, edge combiner and driver extracted from their
  layouts (capacitance only), the bias reference, mirror bank and launcher from their
  schematics, and the controller as its gate-level netlist of the kit's standard cells;
- block, extracted: the drawn block alone, extracted, in its own bench;
- model: the real-number model fitted from block runs at that corner, compared with the
  extracted macro;
- RTL: the controller's SystemVerilog in Icarus;
- routed: the controller placed and routed by the kit's stock OpenROAD flow.

The Trim column says how the trim code was set: searched at each corner's process as described
above, every code in turn, held at code 3, the middle current of the trim range set by a bench
source, or not at all. A row that is missed and stands open is listed with its reason in
the project's pending list.

.. begin of the part generated by doc/datasheet.tcl
.. end of the part generated by doc/datasheet.tcl
