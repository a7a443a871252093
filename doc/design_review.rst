Design review
=============

The plan was reviewed against the specification before any block was designed, and again
later by reading it against worked cases. Each finding below has a failing case, a fix in the
design or the benches, and the test or run that covers it. A finding whose cover is not built
yet is on the pending list, ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The carrier budget took 1/(2 stage delays) as the spectral peak. A unipolar
       three-pulse burst peaks 2 to 5% lower, so at slow a -4% trim residual and -7% drift
       put the peak at 3.42 to 3.50 GHz, below the band.
     - Blocks carrier_peak
     - Carrier means the spectral peak at ANT everywhere. The trim search picks the code
       whose peak, read by the spectrum deck's own ngspice transform, is nearest 4.0 GHz.
     - carrier_peak at every corner; unit test ``spectrum-synthetic-burst`` (the spectrum
       deck's lines on a synthetic 4 GHz three-cycle burst); model_carrier (the model's
       peak against the transistors' at every corner)
   * - 2
     - The coupling capacitor's corner was taken with 50 ohm alone. With the driver's
       output resistance, 1 pF and 350 ohm put it at 0.4 GHz and the peak at 0.46 GHz.
     - Blocks carrier_peak and bandwidth_10db
     - About 0.25 pF, with the driver's output resistance at most 200 ohm at slow.
     - spectrum bench at every corner (peak_ghz, bw10_mhz, below_960mhz_db); driver block
       bench (output resistance)
   * - 3
     - Wake-up was budgeted in nanoseconds. Released just after a rising edge, a two-flop
       synchroniser and a counter put the first burst at 40.5 ns.
     - Blocks wakeup
     - Wake-up is counted in clock edges: EN at the synchroniser's second falling edge, the
       first launch after the third.
     - wakeup bench at both release phases at every corner, with the controller's gate-level
       netlist in the macro
   * - 4
     - A synchroniser clocked in power-down costs about 2.4 uA a flip-flop at fast, which
       alone breaks the 2 uA sleep row.
     - Blocks sleep_current
     - A static gate on the raw PD pin stops CLK ahead of every flip-flop, and every
       flip-flop is held in reset by PD.
     - sleep bench at fast with clock and data running, with the controller's gate-level
       netlist in the macro; the ``ctrl_power`` block bench, which counts the edges of the
       controller's gated clock, its flip-flop outputs and the launcher's gated clock in
       power-down and measures the two blocks' currents
   * - 5
     - The start-up row measured settling against the final value, so a reference stuck at
       zero settled at once and passed.
     - Blocks reference_startup
     - settle_ns is the whole 200 ns window when the final current is below half its
       typical design value.
     - startup bench; the planted fault ``tests/faults/startup_leg_dead.patch``, which
       the startup row must catch
   * - 6
     - With EN straight from PD, the launcher kept its pre-sleep bit, and a release during
       CLK high launched a stale one into an unbiased line.
     - Degrades margin
     - The launcher's flip-flop is cleared by PD, so the first launch comes from a bit
       sampled after release.
     - wakeup bench, own row stale_launch: DATA high before sleep and a zero as the first
       bit after release, at both release phases and every corner
   * - 7
     - The energy allocations summed to 15.3 pJ a pulse against the 8 pJ goal.
     - Minor (stretch)
     - Allocations restated for the smaller coupling capacitor: 0.39 mA, 7.0 pJ.
     - pulses bench, energy_pj at typical

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Carrier drift is only checked where supply and temperature effects partly cancel
       (slow is cold at low supply, fast is hot at high supply). A die trimmed high can pass
       at fast and leave the band at 70 C and 1.71 V. A trimmed spectrum run of the first-cut
       line at tt, 70 C and 1.71 V showed it: code 4 gave a broken burst peaking at 4.68 GHz.
       With the balanced line (commit 95d4d6b) the same run gives 3.86 GHz, tt at 0 C and
       1.89 V 4.13 GHz, ff at 70 C and 1.71 V 3.98 GHz, and ss at 0 C and 1.89 V 4.32 GHz.
     - Blocks carrier_peak
     - The trimmed spectrum bench runs at every process with all four supply and
       temperature extremes, and with resistors and capacitors against the transistor
       corner, before the corners are closed.
     - crossing runs; the four above were run once outside CI, the rest are pending
       (``crossings``)
   * - 9
     - A trim register loaded in power-down never sees a clock edge, because the clock is
       gated by PD and every flip-flop is in reset.
     - Blocks trim in the controller
     - TRIM is held in latches transparent while PD is high and without reset. PD must be
       high at power-up and for any change of TRIM (pin table in the README).
     - the logic bench on the RTL (TRIM_Q follows TRIM in power-down and holds while awake);
       the ``ctrl_power`` block bench on the gate-level latches (trim_errors); every
       whole-circuit bench sets TRIM before it releases PD
   * - 10
     - A base leg with binary legs 1-2-4 gives equal current steps. Over a 1.7 to 1 carrier
       span the first step is at least 10% of current, and a partly starved stage moves
       less than its current.
     - Blocks carrier_peak
     - TRIM is decoded into seven thermometer legs, each sized for a current step of 1.14.
       The carrier still steps up to 10.4% at fast, because even geometric current steps
       cannot meet both the span and the step on a partly starved stage (pending).
     - mirror bank block bench (all eight codes at each process); the spectrum bench sweeps
       every code at every corner for the rows trim_span and trim_step

Findings of the review of the first circuit
-------------------------------------------

The first whole circuit was simulated from its own netlists at the crossings, with the trim
code held from 27 C and 1.8 V. Each case below was shown by simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The first pulse of each burst was lost at ss away from cold. At ss with high passives
       and code 6, PULSE peaked at 1.43 V and ANT saw -21 mV, and a 127-bit run at 70 C and
       1.71 V lost a cycle in 63 of 64 ones. The slow corner passed only because it is cold.
     - Blocks function and cycles at a crossing
     - NAND2 and NAND3 resized together so PULSE reaches the rails, and a three-stage driver
       whose output nfet pulls against a 150 ohm poly resistor, which carries a lone first
       pulse at ss and 70 C. On the extracted blocks this chain failed again, see 18.
     - own row crossing_cycles (the spectrum bench's burst at the four supply and temperature
       extremes of every corner); pulses bench at every crossing in ``doc/crossings.rst``
   * - 12
     - The carrier followed the supply. At ss, 0 C and code 6 it rose 17% from 1.71 to
       1.89 V, mostly because the starving devices never saturated during their edge and the
       trim legs sat near triode at low supply.
     - Blocks carrier_peak with layout and trim residual
     - Standard-vt switches three times wider and starving devices sized so the stage is
       current-limited, and a standard-vt tap-buffer pull-up so rise and fall track over
       process. The bias current still rises about 7% with the supply at ss and 0 C, so the
       slow corner at 1.71 V and 0 C stays open in the pending list.
     - delay line drift block bench against supply and temperature; own row carrier_drift
       (the spectral peak within 6% of its value at the search conditions, at the four
       extremes of every corner)
   * - 13
     - The trim range had no room for layout. At slow code 7 peaked only 8% above 4.0 GHz, so
       30% more stage and tap capacitance would leave slow near 3.3 GHz.
     - Blocks carrier_peak and cycles at slow, extracted
     - The legs are centred on the extracted line, which every whole-circuit bench now
       simulates.
     - own row trim_headroom (the code chosen on the extracted netlists lies within codes 1
       to 6 at every corner) and model_trim_headroom (the same for the model's own choice);
       the planted fault ``tests/faults/mirror_width.patch`` (the VSP unit diode drawn twice
       as wide, which halves the starving current) moves the choice to code 7
   * - 14
     - Trim steps shrank from about 10% to 3.4% over the codes, because every leg added the
       same current while the carrier's sensitivity to current fell.
     - Blocks the own rows trim_span and trim_step
     - Each leg sized for its own step of about 8.5%.
     - sweep bench, own rows trim_span and trim_step at every corner
   * - 15
     - The high codes sent broken bursts at the trim conditions (two cycles at tt code 7 and
       ss codes 6 and 7, and at ss with low passives from code 3), so the peak fell as the
       code rose.
     - Blocks carrier_peak where the search lands high
     - A standard-vt tap-buffer pull-up keeps the gap above the pulse width at every code,
       and the three-stage driver carries pulses down to about 80 ps at tt and 100 ps at ss.
       The search chooses among the codes that send a clean burst. On the extracted blocks the
       pulse chain of 18 carries every code.
     - sweep bench, own row trim_codes (codes without a clean burst or with a peak that does
       not rise, at most 0) at every corner
   * - 16
     - One mismatch sample of 20 failed with a 61 ps first gap. The smallest gates of each
       stage set the delay mismatch, and the driver stretched the first lobe to 146 ps
       against a 121 ps tap interval.
     - Blocks cycles_mismatch
     - Keepers at L = 1 um, tap-buffer nfets of 2 um and switch nfets of 3.6 um, and a driver
       that no longer stretches the first lobe.
     - cycles_mismatch on the extracted netlists; ``make samples`` runs 200 samples outside
       CI into ``doc/mismatch.rst``
   * - 17
     - The cycle test's margin at slow was 1% (a 185.5 ps half period against 187.5 ps).
     - Degrades margin
     - As 11 and 16.
     - half_error_max_pct printed beside bad_cycles by the pattern, pulses and mismatch
       benches, stated for each corner in the README
   * - 18
     - On the drawn and extracted blocks the macro lost every bit at slow (201 bad cycles,
       26 mV at ANT, code 3). The single merged PULSE passed five gates after each pair
       formed it, with two to three times the wire load of the estimates, and a pull-up
       edge at ss, 0 C and 1.71 V is about three times slower than a pull-down edge. Pulses
       were lost at 0 C and merged at 70 C, and no sizing of that chain held both.
     - Blocks swing and cycles at slow, extracted, and trim_codes at every corner
     - The merge moves to the driver's output node. Each pair drives its own inverter
       (PULSE0, PULSE1, PULSE2), and each drives its own output nfet, the three sharing the
       node against the resistor pull-up, so a pulse passes two gates after it is formed.
       This departs from the plan's block table (one PULSE wire, a NAND3 and tapered
       inverters).
     - pulses, spectrum and sweep benches on the extracted netlists at every corner, own
       rows crossing_cycles and trim_codes

Findings of the review of the first release
-------------------------------------------

The first release, with the controller, the model and the datasheet in place, was read
netlist by netlist, and three of its findings were shown by simulation of its own schematic
netlists at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Fed through 1 ohm from an ideal source, VDD dips 7.8 mV a burst, but with a 1 nH bond
       wire added the rail rang from 1.58 to 2.06 V during bursts at tt, and the half periods
       widened to 94.5 to 118 ps. The driver had 1 pF of local decoupling against about
       2.9 pC a burst.
     - Degrades every timing row
     - The driver has its own supply pair (VDDD, VSSD), and the delay line carries about
       20 pF of MOS decoupling between VDD and VSS. The driver's own damped decoupling comes
       with the balanced driver, which is not in the macro yet (pending). With the present
       driver the rail bench counts 100 bad cycles at fast, its 1 pF ringing against the
       bond wire.
     - rail bench (every supply pin through 1 ohm and 1 nH, 100 ones) in CI at every
       corner, rows rail_cycles and rail_droop; rail_cycles is pending at fast
   * - 20
     - PD rising 0.3 ns after the clock edge that launched a one cleared the launcher and
       clamped the bias under the travelling edge, and the burst came out as two cycles with
       half periods of 105 and 465 ps.
     - Breaks cycles and the spectrum at a sleep entry
     - The controller drops EN at the first falling edge after PD rises and raises SLEEP one
       falling edge later. SLEEP, not the raw pin, applies the bias clamps and the launcher's
       reset and stops the clock.
     - entry bench, own row entry_cut (PD rising at ten phases of a one bit's period) at
       every corner; the planted fault ``tests/faults/sleep_raw_pd.patch``, which takes SLEEP
       from the raw pin and must fail entry_cut
   * - 21
     - Mismatch moves the whole die's carrier. Over 200 samples at tt and a held code the
       cycle rate spans 3.63 to 4.78 GHz, and the bias chain's small devices set every stage's
       current at once.
     - Puts the untrimmed carrier far from its nominal and leaves it to the trim
     - The mismatch bench's cycle rate of every sample feeds the own row carrier_sigma
       (sigma over mean, at most 2.5%). The bias chain is not yet resized, because devices
       of four times the area slowed the reference's start-up past the wake-up budget
       (pending).
     - mismatch bench, own row carrier_sigma over the 20 samples; ``make samples`` records
       200 samples outside CI
   * - 22
     - The spectra did not come from ngspice. The spectrum bench wrote its window out and a
       Tcl DFT of the project's own read the peak, the band and the level below 960 MHz.
     - Breaks a requirement of the specification
     - The spectrum deck pads its window with zeros to 100 ns in ngspice, transforms it with
       ``spec`` at 10 MHz steps and no window function, and measures every spectral figure
       with ``meas`` (``benches/spectrum_measure.spice``). The trim search and the model
       bench read the same deck lines, the model through its ANT waveform played back as a
       PWL source.
     - spectrum, sweep and model benches; unit tests ``spectrum-synthetic-burst``,
       ``spectrum-bands`` (each band against a DFT summed apart in the test),
       ``spectrum-playback`` and the cut-window and truncated-waveform tests

Findings of the review of the balanced-burst plan
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A balanced burst of six equal levels still has a lobe near 0.7 GHz, about 21 dB under
       the peak after the coupling high-pass and about 19 dB with real edges, against the
       25 dB row.
     - Blocks the stretch row on low-band rejection
     - Each half of the driver is split into three parts, each with its own coupling
       capacitor and wired to a subset of the pulses, so that the levels at ANT follow the
       taper -1/3, 2/3, -1, 1, -2/3, 1/3. Drawn and signed off as a block, it read 14.1 dB
       on the macro at tt and missed the swing row at slow, so it is not in the macro yet
       (pending).
     - spectrum bench, below_960mhz_db and the four mask margins at every corner
   * - 24
     - With entry synchronised, bursts continue after PD rises while latches transparent on
       PD would already pass a new TRIM code, so a write just after PD rises moves the bias
       under a burst still to come.
     - Breaks carrier_peak at a legal trim write
     - The TRIM latches are transparent only while SLEEP is high.
     - logic bench (TRIM written just after PD rises, every later burst checked at ANT);
       entry bench
   * - 25
     - A PPM late slot on the falling edge after the sampling edge would meet SLEEP at entry
       and put the first burst after release past 40 ns.
     - Breaks wakeup and cycles in PPM
     - The zero slot launches on the sampling falling edge and the one slot on the next
       rising edge.
     - PPM is not built yet (pending)
   * - 26
     - Half B rests at VSS with its pull-ups off across the rail. A pull-up for 200 ohm at
       slow leaks about 1.3 uA at fast at L = 0.15 um, which with the first release's 1.29 uA
       breaks the 2 uA sleep row.
     - Breaks sleep_current
     - In the balanced driver the pull-ups are L = 0.17 um and 5 um wide, and the drawn block
       leaked 19.6 nA at fast. That driver is not in the macro yet (pending).
     - sleep bench at fast
   * - 27
     - PD is asynchronous, so a rise inside the setup window of a falling edge is taken one
       edge late and SLEEP comes three falling edges after PD. A host that stops the clock
       after two periods leaves the bias on.
     - Breaks sleep_current with the clock stopped
     - The pin table asks for three clock periods after PD rises.
     - sleep bench with CLK stopped three periods after PD rises, at fast
