Barzel datasheet
================

Barzel is an impulse-radio UWB transmitter macro on SKY130 for a high-channel-count neural
recording implant. It sends on-off-keyed data at 100 Mb/s. Each one bit becomes a burst of
three cycles near 4 GHz at the antenna pin, and a zero bit sends nothing. The burst is made by
feedforward edge combining: one clock edge runs down a current-starved delay line, each pair
of its first seven taps forms a pulse one stage delay wide, and the three pulses, two stage
delays apart, pull a resistor-loaded node whose MIM capacitor couples into the 50 ohm antenna.
The driver has its own supply pins. There is no oscillator, so between bursts the macro draws
only its bias current, and in power-down only leakage.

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
   * - VDDD, VSSD
     - supply
     - Driver supply and return, the same rail as VDD and VSS, bonded separately
   * - CLK
     - input
     - 100 MHz bit clock
   * - DATA
     - input
     - One bit a clock period, changing just after CLK rises
   * - PD
     - input
     - Power-down, asserted high, sampled on the falling edge of CLK. Must be high at power-up
       and while TRIM changes, with CLK running for three periods after it rises
   * - TRIM2, TRIM1, TRIM0
     - input
     - Carrier trim code TRIM[2:0], binary. Taken in sleep, from three clock periods after PD
       rises until PD falls, and held while the macro is awake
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
   * - Supply source used for the figures
     - 1 ohm on VDD and on VDDD from one source, no series inductance, with VSS and VSSD at
       the source's return. The two rail rows feed every supply pin, returns too, through
       1 ohm and 1 nH, and say so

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

The controller takes PD on the falling edge of CLK. At the first falling edge after PD rises it
stops the launcher from taking new bits, and a one sampled at that edge still leaves as a whole
burst. At the next falling edge the macro enters sleep: the bias reference, the mirror bank and
the launcher are off, every node rests at a rail, and the clock is stopped at a static gate, so
no flip-flop or latch toggles even if CLK and DATA keep running. When PD rises within the setup
time of a falling edge, it is taken one edge later, so keep CLK running for three periods after
PD rises. Sleep ends at once when PD falls.

Hold PD high while VDD ramps up, and run CLK for three periods with DATA low before you release
it. The controller starts in an unknown state and the running clock brings it into sleep.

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

The controller's latches are transparent only in sleep and hold the code while the macro is
awake, so TRIM may only change while PD is high, and is taken three clock periods after PD rises
at the latest. A code written just after PD rises does not reach a burst that is still to leave.
The code is not changed over supply or temperature. The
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

The drawn core: the delay line with its MOS decoupling, the edge combiner and the driver,
0.0081 mm2 together (the areas of the drawn blocks' own signoff runs in the CI run of commit
ec2f067).

Known limitations
-----------------

Three rows of the specification are missed and stand open:

- The carrier moves by up to 7.8% from its trim point at slow and 6.2% at typical, both at
  1.71 V and 0 C, against 6%. The starving current rises with the supply at low temperature.
  At the other ten supply and temperature extremes it moves 1.0 to 5.1%.
- The largest step between adjacent trim codes is 9.5% at fast against 9%. The steps are
  smallest at ss and largest at ff, and legs wide enough for the span at slow leave the fast
  steps slightly too large.
- Mismatch moves the untrimmed carrier of a die with a sigma of 5.6% of the mean against 2.5%,
  mostly through the small devices of the bias reference and the mirror legs. The trim of each
  die takes it out.

Both stretch goals are missed (9.84 pJ a pulse at typical and 9.1 dB below 960 MHz), because
the driver is still the unipolar, resistor-loaded one.

The figures hold with VDDD and VSSD fed without series inductance. With 1 nH in each supply
lead, the driver's supply rings above the supply range after every burst at every corner, and
at fast the ring reaches ANT as a fourth cycle: the rail bench of the run named under
Electrical characteristics, which measures ANT and the delay line's rail but not the driver's,
counted a bad cycle in each of its 100 ones at fast and none at typical and slow. With VDDD and
VSSD fed through 1 ohm alone and 1 nH left on VDD and VSS, the rail deck cut to ten ones read
no bad cycle at fast (on the tree of commit 8943c30, in the project's Design failures, Supply
and return).

The real-number model follows the transistors' carrier within 3% at the held trim code of every
corner, but it is not valid at code 7 with 1.89 V and 70 C, where its burst collapses while the
transistors' does not, and its half periods alternate more than the transistors' do (28% against
9% at typical). Use the model for carrier, swing and wake-up at the held codes only.

The figures of this section come from the run named under Electrical characteristics, and the
model's from the model's own records (`make model-sweep` on commit c3ef9e3 and
`make model-prbs` on commit b4cf587).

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

The tables below are generated by doc/datasheet.tcl from signoff's spec/table.md and
spec/values.csv of the CI run of commit 47b8a44 on 2026-12-21 (make test on a clean clone with an empty HOME). Do not edit them by hand.

Each corner column gives the worst value at that corner, over its supply and temperature
extremes or its mismatch samples where the row has them.

Macro
-----

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Typical
     - Slow
     - Fast
     - Netlist
     - Trim
     - Status
   * - bits of the 100-bit pattern with a wrong cycle count (three for a one, none for a zero), typical (function_typical)
     - at most 0
     -
     - 0
     - not judged
     - not judged
     - extracted
     - searched
     - met
   * - bits of the 100-bit pattern with a wrong cycle count, every corner (function_corners)
     - at most 0
     -
     - 0
     - 0
     - 0
     - extracted
     - searched
     - met
   * - frequency of the spectral peak at ANT, after trim (carrier_peak)
     - at least 3.5, at most 4.5
     - GHz
     - 4.02
     - 3.77
     - 4.08
     - extracted
     - searched
     - met
   * - -10 dB bandwidth of the spectrum, after trim (bandwidth_10db)
     - at least 500
     - MHz
     - 2043
     - 1921
     - 2059
     - extracted
     - searched
     - met
   * - least peak-to-peak swing of 100 pulses into 50 ohm (swing)
     - at least 150
     - mV
     - 319.6
     - 280.8
     - 342.2
     - extracted
     - searched
     - met
   * - missing or merged cycles in 100 pulses (cycles)
     - at most 0
     -
     - 0
     - 0
     - 0
     - extracted
     - searched
     - met
   * - missing or merged cycles in ten pulses, in each of 20 fixed-seed mismatch runs (cycles_mismatch)
     - at most 0
     -
     - 0
     - not judged
     - not judged
     - extracted
     - searched
     - met
   * - power-down release to the first burst at ANT, which must meet the swing row and give three cycles; the later of two release phases (wakeup)
     - at most 40
     - ns
     - 35.41
     - 35.57
     - 35.31
     - extracted
     - searched
     - met
   * - power-down release to the reference current within 5% of its final value, after a supply ramp with PD high; the whole window if it never reaches half its typical value (reference_startup)
     - at most 40
     - ns
     - 10.94
     - 11.16
     - 7.322
     - extracted
     - code 3
     - met
   * - supply current in power-down, clock and data running (sleep_current)
     - at most 2
     - uA
     - not judged
     - not judged
     - 1.436
     - extracted
     - code 3
     - met
   * - average supply current with all-ones data (supply_current)
     - at most 1.6
     - mA
     - 0.5467
     - not judged
     - not judged
     - extracted
     - searched
     - met
   * - carrier of the real-number model against the transistors (model_carrier)
     - at most 3
     - %
     - 1.493
     - 2.122
     - 0.7353
     - model
     - searched
     - met
   * - failed checks of the controller's self-checking bench around the model (logic_bench)
     - at most 0
     -
     - 0
     - not judged
     - not judged
     - RTL
     - none
     - met
   * - controller outputs unknown after reset (logic_reset)
     - at most 0
     -
     - 0
     - not judged
     - not judged
     - RTL
     - none
     - met
   * - routing, DRC and antenna violations of the controller's routed layout (flow_violations)
     - at most 0
     -
     - 0
     - not judged
     - not judged
     - routed
     - none
     - met
   * - worst setup slack, slow and fast corners, 5% derate (flow_setup_slack)
     - at least 0
     - ns
     - 0.15
     - not judged
     - not judged
     - routed
     - none
     - met
   * - worst hold slack, slow and fast corners, 5% derate (flow_hold_slack)
     - at least 0
     - ns
     - 0.135
     - not judged
     - not judged
     - routed
     - none
     - met
   * - supply energy per pulse with all-ones data (energy_per_pulse)
     - at most 8
     - pJ
     - 9.841
     - not judged
     - not judged
     - extracted
     - searched
     - missed (goal)
   * - peak PSD over the highest PSD below 960 MHz (low_band_rejection)
     - at least 25
     - dB
     - 9.129
     - 9.71
     - 9.284
     - extracted
     - searched
     - missed (goal)
   * - spectral peak of trim code 7 over code 0, at the search conditions of each process (trim_span)
     - at least 1.7
     -
     - 1.778
     - 1.719
     - 1.84
     - extracted
     - every code
     - met
   * - largest step of the spectral peak between adjacent trim codes, at the search conditions of each process (trim_step)
     - at most 9
     - %
     - 8.861
     - 8.621
     - 9.467
     - extracted
     - every code
     - missed (open)
   * - trim codes without a clean three-cycle burst, or whose peak is no higher than the code below, at the search conditions of each process (trim_codes)
     - at most 0
     -
     - 0
     - 0
     - 0
     - extracted
     - every code
     - met
   * - distance of the spectral peak from its value at the search conditions, at each supply and temperature extreme of every corner, trim code held (carrier_drift)
     - at most 6
     - %
     - 6.219
     - 7.824
     - 4.218
     - extracted
     - searched
     - missed (open)
   * - missing, merged or mistimed cycles of one burst, at each supply and temperature extreme of every corner, trim code held (crossing_cycles)
     - at most 0
     -
     - 0
     - 0
     - 0
     - extracted
     - searched
     - met
   * - trim code chosen at each process, leaving a code of headroom at each end (trim_headroom)
     - at least 1, at most 6
     -
     - 3
     - 4
     - 2
     - extracted
     - every code
     - met
   * - trim code whose carrier in the model lies nearest 4.0 GHz at each process, leaving a code of headroom at each end (model_trim_headroom)
     - at least 1, at most 6
     -
     - 3
     - 5
     - 2
     - model
     - searched
     - met
   * - sigma over mean of the cycle rate of ten pulses over the 20 fixed-seed mismatch runs at typical, trim code held from nominal devices (carrier_sigma)
     - at most 0.025
     -
     - 0.05649
     - not judged
     - not judged
     - extracted
     - searched
     - missed (open)
   * - clock periods at ANT, from the one in which PD rises until the next release, that hold neither a clean three-cycle burst nor nothing, over ten entries at ten phases of a one bit's period (entry_cut)
     - at most 0
     -
     - 0
     - 0
     - 0
     - extracted
     - searched
     - met
   * - bits judged wrong when DATA was high before sleep and the first bit after release is a zero (stale_launch)
     - at most 0
     -
     - 0
     - 0
     - 0
     - extracted
     - searched
     - met
   * - missing, merged or mistimed cycles in 100 ones with every supply pin fed through 1 ohm and a 1 nH bond wire (rail_cycles)
     - at most 0
     -
     - 0
     - 0
     - 100
     - extracted
     - searched
     - missed (open)
   * - largest excursion of VDD minus VSS at the delay line from its mean over 100 ones, with every supply pin fed through 1 ohm and a 1 nH bond wire, in percent of the mean (rail_droop)
     - at most 5
     - %
     - 0.5618
     - 0.4725
     - 0.6132
     - extracted
     - searched
     - met

Drawn block delay_line
----------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Typical
     - Slow
     - Fast
     - Netlist
     - Trim
     - Status
   * - largest minus smallest of the two-stage tap intervals T0-T2 to T5-T7 after a rising launch, over their mean, middle trim current (tap_spread)
     - at most 3
     - %
     - 1.575
     - 1.802
     - 1.322
     - block, extracted
     - middle current
     - met

Drawn block edge_combiner
-------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Typical
     - Slow
     - Fast
     - Netlist
     - Trim
     - Status
   * - excursions of PULSE0, PULSE1 or PULSE2 above mid-rail after a falling launch, driven by the delay line (falling_pulses)
     - at most 0
     -
     - 0
     - 0
     - 0
     - block, extracted
     - middle current
     - met

Drawn block driver
------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Typical
     - Slow
     - Fast
     - Netlist
     - Trim
     - Status
   * - least peak-to-peak swing at ANT into 50 ohm and 0.1 pF from three 125 ps pulses (swing)
     - at least 150
     - mV
     - 307.1
     - 265.8
     - 334.4
     - block, extracted
     - none
     - met

.. end of the part generated by doc/datasheet.tcl
