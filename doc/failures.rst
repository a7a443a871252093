Design failures
===============

Each failure met while designing is kept here with its cause and fix. Block-level notes come
from the block benches in ``benches/blocks``, run with ``make block BENCH=NAME CORNER=CORNER``.
Macro-level notes come from the signoff benches.

Delay line and edge combiner
----------------------------

Runt pulses at PULSE (0.82 V peak)
   Cause: a starved node's edge lasts about two stage delays, so NAND pairs of raw stage
   nodes overlapped only partly. Fix: each tap is the starved node through two unstarved
   inverters.

First pulse wider than the other two
   Cause: stage 1 was driven by a sharp buffer edge while every later stage saw a starved
   edge. Fix: the input buffer's second inverter is a starved stage identical to the six,
   stage 0.

Carrier span fell to 1.3 to 1
   Cause: always-on devices of L = 4 to 8 um beside the starving devices put about 15 fF of
   channel on the virtual rail. Fix: small keepers gated by the opposite bias, fully on in
   power-down and weak in operation.

Span fell to 1.49 with an always-on path gated from VDD
   Cause: the path cut the temperature drift but added the same amount of supply drift.
   Fix: path dropped in favour of the cross-gated keepers.

Bottom NAND3 input gave a pulse 15 to 30 ps narrower
   Cause: PULSE also charges the stack above the bottom device. Fix: pull-ups widened by
   stack position. A rotated triple stack was worse.

Stage about five times slower with the starving devices at the output
   Cause: the L = 0.5 um gate area loaded the tap. Fix: starving devices back at the rails.

Power-down leakage of 0.81 uA at fast in the delay line
   Cause: L = 0.15 um pfet_01v8 in series with keepers that are on in power-down. Fix:
   pfet_01v8_hvt pull-ups, 0.58 nA at fast.

Tap-spread bench refused after the combiner got three outputs
   Cause: ``delay_line_taps`` kept its load capacitor on the old PULSE node, which nothing
   drove any more, and the delay line's sign-off (CI run of commit 23d0a69) refused the
   bench. Fix: the stale load is gone, and the other line benches load each of PULSE0,
   PULSE1 and PULSE2 with an output nfet as the driver does.

Drift bench ran every case at the corner's own temperature
   Cause: ``set temp`` in the control block never reached the circuit, and ``reset``
   reloads the deck's ``.temp`` card, so the 0 C and 70 C rows of ``delay_line_drift`` were
   both simulated at the corner temperature. Fix: the bench sets ``option temp`` after each
   ``reset`` and biases the line from the real bias_ref and mirror_bank instead of ideal
   sources.

Carrier rose 15% from 1.71 to 1.89 V at a held code
   Cause: the hvt switch pfets had only about 0.6 V of overdrive at ss and 0 C, so their
   resistance, not the starving current, set much of each edge. ``delay_line_drift`` at slow
   (code 5 held, first-cut bias) gave -9.6, -5.4, +5.1 and +8.6% at 1.71 V 0 C, 1.71 V 70 C,
   1.89 V 0 C and 1.89 V 70 C. Attempts at slow with the same bench: hvt switches twice as
   wide gave -8.7 to +7.9% at 174 ps a stage; starving devices and bias diodes twice as wide
   gave -10.0 to +9.4%; standard-vt switches twice as wide gave -6.9 to +4.8%; switches three
   times as wide with six-unit starving devices gave -6.7 to +4.4%. Fix: standard-vt switches
   three times the first width (7.2 and 3.6 um) and starving devices of 7.2 VSP and 9.2 VSN
   diode units. The adopted line gives -5.7, -1.6, +1.2 and +3.1% at tt (code 2), -7.1, -2.9,
   +2.4 and +5.3% at slow (code 3), and -3.5, -0.9, 0.0 and +0.1% at fast (code 1). At ANT the
   spectrum bench at slow reads 3.75 GHz at 1.71 V and 0 C against 4.03 GHz at the trim point
   (-6.9%). Open at 0 C and 1.71 V: the rest is the bias current, listed under the mirror
   bank.

Rising edges 25% faster than falling ones after the switch change
   Cause: the standard-vt switch pfet sped up only the rising stages, so at tt code 3 the odd
   stages fell in 128 ps and the even ones rose in 93 ps (``delay_line_drift``), and the
   spectrum search at tt read 0.86 GHz at code 3 because the gaps closed at ANT. Fix: 7.2 VSP
   units against 9.2 VSN units, which gives a PULSE width and gap of 136 and 149 ps at code 0,
   109 and 110 ps at code 3 and 68 and 64 ps at code 7 at tt.

Rise and fall part at fast, and code 7 sends two pulses
   Cause: the pull-down is current-limited and keeps its delay over process, while the
   pull-up still depends on its own devices. At fast (27 C, 1.8 V, low passives) the even
   stages rise in 116 ps against 148 ps for the falls at code 0, and at code 6 the gap at
   PULSE is down to 20 ps (``delay_line_drift`` at fast). Attempts at tt and fast: pfet
   starving devices and the VSP diode twice as wide made the rises faster still (94 against
   145 ps at tt, three codes lost at fast), four times as wide let the rail charge set the
   edge (55 ps, one pulse), and folded rail devices with the rail on the shared drain left
   the ratio at 0.78. The part that moved with process came from the tap buffer, not the
   stage (see the threshold note below).

Switch pfets at L = 0.18 um slowed the line at slow
   Cause: a longer switch cut the sleep current of ``delay_line_sleep`` at fast from 0.65 to
   0.11 uA, but at slow the stage at code 0 went from 147 to 178 ps and the drift grew to
   -7.9 and +6.1%. Not adopted. The line and combiner now leak 0.65 uA at fast against an
   allocation of 0.2 uA, and the sleep bench reads 1.19 uA for the macro at fast (limit 2 uA).

Carrier below the band centre with the extracted wire loads
   Cause: the drawn line adds 3.0 fF on stage0 to stage5, 1.5 fF on stage6, 1.5 fF on each
   tap-buffer node, 3.2 fF on T0 to T6 (1.4 fF of it combiner input wiring) and 1.8 fF on
   in_bar. With these figures as the schematic's estimated wire loads, the sweep bench at tt
   read 2.95, 3.21, 3.48, 3.76 and 4.08 GHz for codes 0 to 4 and chose code 4, and fast chose
   code 3 (3.99 GHz). Fix: the base leg fingers go from 0.86 to 0.90 um and every trim leg is
   5% wider, so the bank carries about 5% more current at each code. With the tap-buffer
   change below, the sweep bench chooses code 3 at tt (3.95 GHz), code 4 at slow (4.03 GHz)
   and code 2 at fast (3.96 GHz). The span is 1.74 at tt and 1.81 at fast, and the largest
   step is 8.7% at tt and 9.3% at fast (code 0 to 1, still open).

Width and gap part over process through the tap-buffer threshold
   Cause: the first tap-buffer inverter had an hvt pull-up against a standard nfet, so its
   switching threshold moved with the skew between the two device types. The slow starved
   stage edge turns a threshold shift into a timing shift of opposite sign on rising and
   falling taps. With the extracted loads, ``delay_line_drift`` at fast (27 C, 1.8 V) read
   rises of 133 ps against falls of 159 ps at code 0 and 68 against 90 ps at code 7, and the
   sweep bench at fast lost codes 4 to 7 (one or two cycles at ANT). Attempt: pfet starving
   devices, VSP diode and VSN copy at L = 0.25 um lifted VSP from 0.41 to 0.61 V (tt, code 3)
   but slowed every rise (192 against 152 ps at tt, code 0) and kept the skew between tt and
   fast. Fix: pfet_01v8 at L = 0.16 um for the first tap-buffer pull-up. At W = 2.5 um the
   PULSE width and gap at codes 0, 3 and 7 were 148/158, 118/121 and 86/87 ps at tt and
   134/147, 102/113 and 68/85 ps at fast, and the sweep bench still lost codes 5 to 7 at tt
   and 5 to 7 at fast, because the macro needs the gap somewhat above the width. At
   W = 1.9 um the gap fell to 95 ps against a 130 ps width at tt, code 3. W = 2.7 um gives
   140/159, 111/124 and 79/92 ps at tt and 127/149, 96/116 and 62/90 ps at fast, and the
   sweep bench sent a clean burst at codes 0 to 5 at tt and fast and 0 to 6 at slow. At codes
   6 and 7 the second positive lobe at ANT shrank to about 50 ps (tt and fast), because ANT
   needs the gap at PULSE somewhat above the width. Fix: W = 3.0 um. The sweep bench now
   sends a clean burst at every code at tt and fast. At slow, where ``delay_line_drift``
   gives a gap of 1.34 to 1.53 times the width, codes 6 and 7 send one cycle or none,
   because PULSE no longer swings fully at the narrowest widths. The sleep bench at fast
   reads 0.97 uA for the macro (1.19 uA before).

First pulse lost at ss and 70 C (PULSE at 1.43 V)
   Cause: NAND3 pull-ups of 1.3 to 1.8 um could not lift PULSE within a 123 ps pulse, and
   grading them by stack position made the first pulse the narrowest (108, 116 and 130 ps).
   Shown by the ``edge_combiner`` block bench at ss, 70 C, 1.71 V, high passives, on the
   first-cut netlists. Fix: NAND2 and NAND3 resized together (below). At the same point
   PULSE now peaks at 1.71 V with widths of 123, 121 and 121 ps, and the pulses bench at
   slow with 70 C and 1.71 or 1.8 V counts no bad cycle.

Pair pulses 20 to 25 ps wider than the tap interval
   Cause: the pair node rose through one pull-up into the NAND3 input, the slowest edge of
   the combiner. Shown by the ``edge_combiner`` block bench at ss, 70 C, 1.71 V. Fix: a 5 um
   two-finger pull-up on the late tap, a 6 um two-finger lvt nfet on the early tap, and a
   1.5 um holder on the early tap's pull-up, so every tap carries 7.5 um of gate. The pair
   is still about 20 ps wide, and the NAND3 takes it back (PULSE within 10% of the tap
   interval down to 102 ps at ss).

NAND3 pull-ups in hvt too slow, in standard L = 0.15 um too leaky
   Cause: the three pull-ups are off at rest with the full supply across them, and
   pfet_01v8 at L = 0.15 um leaks 26.6 nA/um at fast, while pfet_01v8_hvt gives only 70% of
   its drive. Fix: pfet_01v8 at L = 0.16 um, 6.5 nA/um at fast and 92% of the drive at ss.

PULSE at 1.06 V from a 127 ps stage with the drawn wiring
   Cause: the drawn pair nodes carry 5.0 to 5.3 fF of wire against the 1 fF estimate and
   PULSE 5.9 fF against 2 fF, and each two-finger device is drawn as two single-finger
   columns, so both nodes also carry twice the drain junction of the schematic. Shown by the
   ``edge_combiner_extracted`` block bench at ss, 0 C, 1.71 V, high passives. Fix: NAND3
   pull-ups of 5.4, 5.6 and 5.8 um (2.7, 2.8 and 2.9 um a finger), with the extracted wire
   loads as the schematic's estimates. Open: the same sizes widen PULSE by 10 to 25% at
   ss, 70 C, 1.71 V (see the driver note below).

Pulses lost below a 90 ps stage at ss, 0 C with 7 um inverter pfets
   The NAND3 is gone, and each pair drives its own inverter to PULSE0, PULSE1 or PULSE2,
   each of which drives its own 16 um output nfet in the driver. With the first inverter
   sizes (7 um pfet_01v8, 2.5 um nfet_01v8_lvt) the ``edge_combiner_extracted`` block bench
   at ss, 0 C, 1.71 V, high passives, with a 16 um nfet on each output into a shared 150 ohm
   node, gave half periods 13% off the stage from a 127 ps stage, 106 mV at ANT and a
   1.06 V PULSE from an 89 ps stage, and lost the pulses from an 81 ps stage. Cause: the
   pfet (132 uA/um at ss, 0 C) lifts PULSE and the output gate too slowly. Fix: a 10 um
   pfet. On the same bench with the drawn 10 um inverters, half periods stay within 9.5%
   of the stage from 124 to 130 ps stages at ss (0, 27 and 70 C) and at ff, 70 C, 1.89 V,
   low passives, over 52 to 270 ps. A 13 um pfet gave 11% at ff and still lost an 82 ps
   stage at ss, 0 C, and a 4 um nfet gave back the loss at ss. Open: the pulses are 25 to
   40% wider than the tap interval from T0 rising to T1 falling, because the pair's slow
   rise ends them, and the output stage takes the excess back. At ss, 0 C the pulses are
   still lost from an 81 ps stage (PULSE at 0.75 V), and at ss, 27 C, 1.8 V a 76 ps stage
   leaves half periods 19% off with 142 mV.

Smallest swing at ANT always read 10 mV
   Cause: the ``edge_combiner`` block benches started the smallest peak-to-peak swing at 10
   while the swings are in mV, so the summary never showed less than 10 mV. Fix: start it at
   1e6 and print 0 when no point falls in the design range.

Driver and launcher
-------------------

Pulses merged at slow with a fan-out-4 chain (peak at 1.14 GHz)
   Cause: stage 2 reached only 0.73 V within a 122 ps pulse. Fix: five stages with a taper
   of 2.

Gaps between pulses closed at slow (peak at 0.76 GHz)
   Cause: with every stage at a p/n ratio of 2, the slow pull-ups could not reopen the gaps.
   Fix: stages 1, 3 and 5 skewed toward pull-up and stages 2 and 4 toward pull-down.

Burst lost at ss and 70 C with 108 ps pulses (32 mV at ANT)
   Cause: the skewed plain nfets were too slow hot. Fix: nfet_01v8_lvt pull-downs, which
   add almost no leakage, and resized stages.

Output pfet leaked 0.85 uA at fast
   Cause: with an even stage count the large device that is off at rest is the output pfet.
   Fix: an odd count, so that it is an lvt nfet.

Driver gave 39 mV at slow from an early NAND3 draft
   Cause: pfets of 1 um and series nfets of 1.5 um gave 67 to 83 ps edges and 89 ps pulses.
   Fix: NAND3 pull-ups of 3 to 3.4 um.

Bench measurements read stale values
   Cause: a failed ``meas`` keeps its old value, and ``.meas`` results are not visible to
   ``let``. Fix: every figure starts at a failing value and is measured inside ``.control``.

First lobe stretched and lone first pulse lost
   Cause: the stages were skewed so that every leading edge was slow. A pulse that starts
   from rest was narrowed in each stage, the first lobe at ANT read 146 ps at tt against a
   121 ps tap interval, and at ss and 70 C the first pulse dipped the output only to
   1.66 V. Fix: every stage centred on its own, p/n about 3 where the pfet is on at rest
   and about 5 where it turns on late from rest, taper 1.8, output 25 um by 12 um lvt.

Balanced hvt stages still narrowed each pulse by 14 to 25 ps at ss
   Cause: pfet_01v8_hvt turns on late at ss, so a p/n of 3.1 left stages 2 and 4 narrowing
   and the output barely moving, and a p/n of 5.3 widened later pulses until they merged
   (``edge_combiner`` block bench, ss, 70 C, 1.71 V). Fix: the pull-ups that are off at rest
   are pfet_01v8 at L = 0.16 um with p/n 5.

Fatal BSIM4 error "Pclm is not positive" at ff
   Cause: nfet_01v8_lvt fingers of about 1.8 to 2.1 um fall in a bin that fails at ff
   (3.8 um in two fingers, and 4 um and 3.6 um in two fingers too). Fix: the stage 4
   pull-down is one finger.

Pulses below about 100 ps lost at ss, 27 C, 1.8 V
   Cause: at ss the chain's edges take 40 to 60 ps, so a pulse under about 100 ps does not
   swing stage 2 to the rail and dies in stages 3 and 4. Open, with these attempts on the
   ``edge_combiner`` block bench (ss, 27 C, 1.8 V, low passives): stage 2 and 4 pull-ups at
   p/n 5 pass 102 ps (half periods within 21%) and lose 95 ps; at p/n 5.4 and stronger NAND3
   pull-ups they pass 95 ps with half periods off by 35% but merge at 112 ps at ss, 70 C,
   1.71 V; a 60 um by 17 um output with a taper of 2 merged from 124 ps at ss, 70 C. Code 7
   of a faster line (about 75 ps at ss) needs a shorter path, such as fewer stages between
   the taps and the output or a split pull-up and pull-down drive. Fixed in cycles by the
   resistor pull-up driver (below), which misses the energy row.

Output below 960 MHz only 2 to 4 dB under the peak
   Cause: the output edges are slew-limited, about 5 mA into the 0.25 pF coupling capacitor,
   so the output does not return to VDD between the three pulses and the burst carries a
   slow dip. The skewed first-cut driver hid this by narrowing every pulse (12.4 dB).
   Spectrum bench at tt: a 25 um by 12 um output stage gave 2.3 dB, 32 um by 13 um gives
   4.1 dB. Open, for the stretch row: a stronger output stage costs taper and pulse width
   at ss, so the bipolar split drive is the better cure. Not rechecked after the resistor
   pull-up driver.

Gaps at ANT shorter than the pulses, down to 59 ps at ff code 7
   Cause: each driver stage restores its node more slowly than it leaves it, so the second and
   third pulses start from a partly restored level and come out 10 to 25 ps wider than the
   first, at the expense of the gaps. Seen with a script, since removed, that ran the spectrum
   deck at every code (ff, low passives, 27 C, 1.8 V): three cycles at every code, but half
   periods of 65, 120, 59 and 122 ps at code 7 (5.02 GHz). Stronger restoring nfets in stages
   2 and 4 (1.6 and 5.5 um) cut the error at tt to 4% but lost every pulse under about 90 ps
   at tt, so they were not kept. Fixed in cycles by the resistor pull-up driver (below), which
   misses the energy row.

A shorter inverter chain lost the pulses sooner at ss
   Cause: three stages with a taper of about 3 (3.6 um by 1.2 um, 12 um by 2.4 um, then the
   32 um by 13 um output) slowed every edge more than the two missing stages saved.
   ``edge_combiner`` block bench at ss, 0 C, 1.71 V, high passives: 64 mV at ANT with a
   117 ps stage, where the five-stage chain still gave 399 mV. Not adopted.

Five-stage chain cannot carry 100 ps pulses at ss and 100 ps gaps at ff
   Cause: the combiner narrows PULSE at ss (85 ps from a 101 ps stage at ss, 0 C, 1.71 V,
   peak 1.44 V) and the chain widens it at ff (half periods of 76, 145, 69 and 152 ps at ANT
   from a 113 ps stage at ff, 70 C, 1.89 V). Stronger NAND3 pull-ups (4, 4.4 and 5 um) gave
   full 105 ps pulses at ss, but the chain then merged them (one cycle) at ss and ff alike.
   Both on the ``edge_combiner`` block bench. Pfets of stages 2 and 4 at L = 0.15 um did not
   move either figure. Fix: the resistor pull-up driver.

Resistor pull-up driver
   The output pfet and its gate load set the taper, so the output stage is now a 20 um lvt
   nfet in four fingers against a 150 ohm res_generic_po pull-up (W 4 um, L 12.5 um). The
   nfet gate is driven by two inverters, stage 1 at 3 um by 1.1 um and stage 2 at 8.5 um by
   2.8 um. With no pfet in the output, the pull-up is linear and fast and draws nothing at
   rest or in power-down, and the path from PULSE to ANT is three stages. The balance of
   stage 2 sets the width: a stronger M2P widens every pulse. On the ``edge_combiner``
   block bench with NAND3 pull-ups of 3.4, 3.7 and 4.2 um, M1N at 1.2 um and stage 2 at
   9 um by 2.6 um kept the worst half period within 11% at ss, 0 C, 1.71 V down to a
   101 ps stage but merged the pulses at ss, 70 C, 1.71 V from a 104 ps stage. M1N at 1 um
   and stage 2 at 8 um by 3 um passed ss, 70 C down to 93 ps but missed by 32% at ss, 0 C
   from a 101 ps stage. The kept sizes sit between (21% at ss, 0 C and 35% at ss, 70 C from
   a 101 and a 104 ps stage, with the same pull-ups). The sweep bench finds every code
   clean at tt (3.33 to 5.85 GHz) and at slow (3.17 to 5.40 GHz), and codes 0 to 4 clean at
   fast (3.54 to 4.97 GHz). The ``edge_combiner`` block bench carries three cycles down to an 80 ps
   stage at tt (half periods within 18%) and a 101 ps stage at slow (within 23%). At slow the
   driver narrows every pulse by 30 to 40 ps, so the half periods are off by 19 to 22% even
   from 140 to 218 ps stages. A variant with a 4.5 um M2N in three fingers, a 1.3 um M1N
   and a 16 um output stopped on the BSIM4 error "Pclm is not positive" at ff, 70 C.

Resistor pull-up driver spends 12.6 pJ a bit at fast
   Cause: while the output nfet is on, the 150 ohm pull-up carries about 10 mA from VDD to
   VSS, so the three pulses of a one cost about 7 pJ at ff, 1.89 V, a static current that
   the inverter driver does not draw. The pulses bench reads 12.57 pJ at fast (0.665 mA,
   limit 8 pJ), 9.33 pJ at tt (0.518 mA) and 7.68 pJ at slow with 70 C, against 6.62 pJ at
   fast for the five-stage inverter driver, which there gave 100 bit errors. A larger
   pull-up cannot help much because Rdrv must stay under 200 ohm at slow (168 ohm now). A
   three-stage inverter driver (4 um by 1.4 um, 16 um by 5.2 um, output 24 um by 20 um) gave
   two cycles at ss and one at ff, 27 C, 1.8 V, low passives, from 86 to 114 ps stages on
   the ``edge_combiner`` block bench. Open: a pull-up that is off during each pulse, such as
   a pfet with its own gate chain, is needed to meet the energy row.

Codes 5 to 7 broken at fast
   The sweep bench at fast gives two cycles at code 5 and one at codes 6 and 7 (peaks at
   1.03 to 1.22 GHz). On the ``edge_combiner`` block bench at ff, 27 C, 1.8 V, PULSE is
   about 13% wider than the mean stage delay because the line's tap interval is, and the
   second gap at ANT falls to 61 ps from an 88 ps stage. Open, with the line's rise and fall
   balance at ff.
   Fixed by the standard-vt tap-buffer pull-up in the line (above): the sweep bench at fast
   on commit a14f87b sends a clean burst at every code (3.39 to 6.18 GHz).

Every bit lost at slow on the extracted netlists (26 mV at ANT)
   Cause: the drawn combiner and driver carry two to three times the wire load that the
   schematics estimated (5.0 to 5.3 fF on the pair nodes against 1 fF, 5.9 fF on PULSE
   against 2 fF, 3.75 fF on stage1 against 1 fF), and each two-finger device is drawn as two
   single-finger columns, so the pair nodes and PULSE also carry twice the drain junction of
   the schematic. The pulses bench at slow on the extracted netlists read 201 bad cycles at
   code 3. The ``edge_combiner_extracted`` block bench (ss, 0 C, 1.71 V, high passives)
   showed PULSE peaking at 1.06 V from a 127 ps stage, and stage1 falling through the 1.1 um
   M1N in about 80 ps. Fix: the NAND3 pull-ups above, stage 1 at 3.9 um by
   2.75 um, stage 2 at 10.2 um by 3.4 um and a 16 um output stage, with the extracted wire
   loads written into both schematics. With the devices scaled to these sizes on the
   extracted netlists, the same bench carries three cycles from 127 and 110 ps stages.
   Open: at ss, 70 C, 1.71 V the same sizes widen PULSE by 10 to 25% and merge the pulses
   from a 130 ps stage, and a 98 ps stage still loses them at 0 C. A stronger pair pull-up
   (5.5 or 6.5 um, with a wider holder to keep the tap loads equal) fixed 70 C but narrowed
   PULSE at 0 C until a 110 ps stage was lost. No size of the pair and merge pull-ups was
   found that holds the width within 10% at both temperatures. On the whole macro, the
   pulses bench on the extracted netlists now counts no bad cycle at slow (325 mV) and tt
   (362 mV), but the trim search finds code 3 merged into two cycles at both corners and
   settles on code 2 (3.35 GHz at slow, 3.57 GHz at tt), with half periods off by 41% and
   39%. The leading edges are now too strong for the warm corners.

Five-gate chain retuned on the extracted netlists, three more sizings
   Cause: as above. Each sizing was tried on the extracted netlists with the device widths
   scaled in a copy, from the extracted delay line at fixed starving currents, at ss with
   high passives (0 and 70 C, 1.71 and 1.89 V, about 121 to 128 ps stages), at ss and tt at
   27 C and 1.8 V with 75 to 96 ps stages, and at ff with low passives. Balanced driver
   inverters (stage 1 nfet halved, stage 2 nfet 1.5 times, pfet 0.6 times) held every half
   period within 10% at tt and ff but narrowed the pulses at ss, 0 C and lost every pulse
   below a 96 ps stage. A NAND3 with twice the stack width, or two stacks in opposite
   orders, lost the pulses at ss, 0 C sooner. The NAND3 driving the output nfet directly,
   without the two inverters, gave under 160 mV. Even the best of these merged the pulses
   from 89 ps stages at tt, because the three-high stack pulls PULSE down in about 100 ps
   and PULSE never returns low between pulses. Fix: the merge moves to the driver's output
   node (below).

NAND3 pull-ups retuned for the resistor pull-up driver
   Cause: with the first-cut pull-ups (2.8, 3.1 and 3.6 um) PULSE was 15% narrower than the
   tap interval at ss, 0 C, 1.71 V and only reached 1.38 to 1.44 V from a 101 ps stage, which
   the new driver could not restore. Equal pull-ups of 3.6 um made the third pulse the
   narrowest at ss, 0 C (117, 110 and 99 ps), and 3.4, 3.7 and 4.2 um made it the widest at
   ss, 70 C. Fix: 3.4, 3.6 and 3.9 um, which keep PULSE within 10% of the tap interval at
   ss (0 and 70 C) and ff down to a 101 ps stage.

Pulses lost in the driver's inverters at ss
   Cause: each pulse passed the NAND3 merge and two driver inverters after it was formed,
   and every pull-up edge at ss, 0 C, 1.71 V is about three times slower than a pull-down
   edge, so no sizing kept the pulses at both 0 and 70 C (see "Every bit lost at slow on the
   extracted netlists" above). Fix: the driver has no inverters any more. Each combiner
   output (PULSE0, PULSE1, PULSE2) drives its own 16 um lvt nfet in four fingers, and the
   three drains share the output node ``drive`` against the 150 ohm pull-up. The drawn block
   places the three devices in one row with their gate pins on the left edge, one m2 track
   each above the drive bus, and the bus runs on m2 into the lower resistor head and the
   coupling MIM. It passed DRC and LVS on its first run (``signoff run signoff/driver.toml``,
   1414 um2). The ``driver`` block bench, with the extracted wire loads in the schematic and
   inputs of about 122 ps from copies of the combiner's output inverter, reads:

   ====== ======== ============ ============== =========== ============ =========
   Corner Vpp (mV) Peak (GHz)   Below 960 MHz  Rdrv up     Rdrv down    Idle (nA)
   ====== ======== ============ ============== =========== ============ =========
   tt     298      4.03         11.3 dB        148 ohm     106 ohm      0.78
   slow   258      4.03         10.4 dB        167 ohm     119 ohm      0.02
   fast   323      4.03         11.9 dB        134 ohm     95 ohm       103
   ====== ======== ============ ============== =========== ============ =========

   The idle copy holds every input low, so the 103 nA at fast (1.89 V, 70 C) is the
   subthreshold leakage of the three output nfets, about 34 nA each.

   The extracted wiring is 2.45 fF on PULSE0, 3.04 fF on PULSE1 and 3.39 fF on PULSE2 (the
   longer gate tracks), 27.8 fF on ``drive`` (11.5 fF of it to ANT around the coupling MIM
   and 14.8 fF to VSS) and 12.7 fF on ANT.

Swing under the plan's figures with three 16 um output nfets
   Cause: ``drive`` now carries the drain junctions of three 16 um devices, and each gate is
   driven by one inverter of the combiner's size. The ``driver_swing`` row on the extracted
   block reads 307 mV at tt, 266 mV at slow and 334 mV at fast, against about 400 mV and
   300 mV in the plan (the row's limit is 150 mV). On the ``driver`` bench at slow, 20 um
   output nfets give 305 mV with a 50 ps gate rise and 24 um give 329 mV with 57 ps, against
   258 mV and 43 ps at 16 um. Open: the devices stay at 16 um, the load that the combiner's
   output inverters are sized for, because a slower gate edge at ss is what lost the pulses
   before.

Driver bench inputs 13 ps wider than the source pulse
   Cause: the two bench inverters that shape each input widen the pulse, so a 123 ps source
   gave 136 ps at the driver's inputs at tt and 137 ps at slow on the ``driver`` and
   ``driver_width`` benches. Fix: a 110 ps source on ``driver`` and 112 ps on
   ``driver_swing``, which give 120 to 124 ps at the inputs at every corner, and 103, 110 and
   122 ps on ``driver_width``, which give 111, 120 and 135 ps at tt and slow.

Balanced combiner and driver
----------------------------

A balanced combiner (DN(j) from a NAND2 of T(2j) and T(2j+1) and an inverter, UP(j) from a
NOR2 of T(2j+1) and T(2j+2) and an inverter) and a tapered push-pull driver of six parts on
VDDD and VSSD, each with a 5 by 5 um cap_mim_m3_1 into ANT, were designed, drawn and signed
off as blocks (falling_pulses 0 at every corner, the driver's swing from ideal pulses 281, 213
and 352 mV at tt, slow and fast, 19.6 nA at rest at fast). On the whole macro with the eight-tap
line they met the energy goal (6.45 pJ a pulse at tt) but missed the swing row at slow
(143.8 mV) and broke codes 5 to 7 at tt, so the macro keeps the first release's combiner and
driver, and these blocks are not in the tree. The notes below come from their block benches
and from the whole-macro benches run with them, on the schematics unless named extracted.

Half B's pull-ups leaked 1.46 uA at fast
   Cause: the six pull-ups of half B sit off across the rail at rest, and 12 um pfet_01v8 at L
   = 0.15 um leak about 20 nA/um at ff, 70 C. Fix: pfet_01v8 at L = 0.17 um, 5 um wide, which
   leaves the whole driver at 19.6 nA at fast on the extracted block. pfet_01v8_hvt gave 12.7
   nA but needed 14 um for the same edge, which the UP inverters could not drive.

UP pulses 33 ps wide into strong parts
   Cause: parts with 3 to 4 um pull-downs and 12 to 14 um pull-ups put about 150 fF of pfet
   gate on each UP input, counting the dummies, and the UP inverter could not swing it within
   a stage. Such parts also drove the 50 fF couplings hard, so ANT showed only spikes at each
   level change. Fix: weak parts, a 1.6 um lvt pull-down and a 5 um pull-up, whose resistance
   with the coupling sets the high-pass corner. ANT still shows the derivative of the six
   levels, seven lobes whose end lobes stand at 14 to 18% of the peak, under the cycle test's
   25% threshold, so the test counts three cycles.

DN 50 ps wider than UP with the first combiner sizes
   Cause: at every falling odd tap the NAND's single pull-up and the NOR's series pull-ups
   rise slower than the pull-downs fall at the even taps, so DN ended and UP started late. At
   tt with a 128 ps stage, DN started 58 ps and ended 112 ps after its taps, UP 102 and 130
   ps. Fix: NOR pull-ups of 6 um, and the second stage skewed as in the next note.

Tap intervals alternate by 50% at slow
   Cause: under the combiner's load of about 12 um of gate a tap, the delay line's rising taps
   come later than its falling ones, so on the extracted line at slow the even intervals
   (T(2j) rising to T(2j+1) falling) last 126 ps and the odd ones 192 ps. Every DN spans an
   even interval and every UP an odd one. Fix, in the combiner: each inverter is skewed toward
   the edge that follows a rising tap (DN inverter 4 um pfet over 2 um nfet, UP inverter 12 um
   pfet over 8 um nfet), which gave DN and UP widths of 118 to 126 ps from a 128 ps stage at
   slow, with the schematic combiner and the extracted line and driver. Open: the balance
   belongs in the line's tap buffers, because the skew is right at one stage delay and process
   only.

DN narrowed to 66 ps at slow by the drawn driver
   Cause: each DN and UP track runs the width of the drawn driver and carries about 10 fF of
   wire, as much as its five or six gates. Shown by the ``driver_swing`` row on the extracted
   block (135.7 mV at slow against 150 mV, DN 66 ps wide). Fix: the DN inverter's pfet from
   1.5 to 4 um.

Burst lost at slow below a 128 ps stage with the drawn combiner
   Cause: the drawn combiner adds 2.1 to 2.9 fF on each tap and bar node and 2.2 to 8.9 fF on
   the outputs, the left ones longest on their way to the right edge. The ``edge_combiner``
   bench on the extracted blocks at slow gives three cycles down to a 154 ps stage and two at
   127 ps, and at tt three cycles down to a 118 ps stage and none at 99 ps. Open.

Codes 5 to 7 broken at tt and codes 4 to 7 at slow, and the carrier at the band's edge
   Cause: the NOR's series pull-ups and the weak parts cannot carry stages much under 105 ps
   at tt and 130 ps at slow. The sweep bench at tt sends a clean burst at codes 0 to 4 (3.14
   to 4.39 GHz) and two or one cycles at codes 5 to 7 (sweep bench at tt). On the whole macro
   with the three blocks extracted, the trim search at slow found code 4 broken (two cycles,
   4.13 GHz) and chose code 3, which peaks at 3.78 GHz at the search point and at 3.50 GHz at
   0 C and 1.71 V, the lower edge of the band (spectrum bench at slow). At tt the parts swing
   only part of the rail within a stage (A1 between 0.92 and 1.44 V in a copy of the tt row
   with the DN inverter at 4 um over 3 um and the UP inverter at 10 um over 10 um), and
   whatever a part is left short of its rest after the last pulse returns through its keeper
   over one to two nanoseconds, which shows at ANT as a slow tail. Attempt: NOR pull-ups of 9
   um, the UP inverter at 15 um over 12 um and the DN inverter at 5 um over 2.5 um. The search
   at slow then chose code 4 (4.06 GHz), but the row at 0 C and 1.71 V broke (two bad cycles,
   peak 0.23 GHz) and 70 C, 1.71 V lost one cycle, so the change was reverted. Open: the parts
   need a stronger drive without more load on the UP inverters.

Power-down current up from 1.29 to 1.68 uA at fast
   Cause: at rest the taps hold every NAND output high and every NOR output low, so each DN
   inverter's 4 um pfet and each NOR's 6 um early pfet sit off across the rail at L = 0.15 um.
   The driver itself leaks 19.6 nA. Shown by the sleep bench at fast, within the 2 uA row.
   Open: L = 0.16 um on those pfets would cut their share about four times, at about 8% of
   their drive, and was not tried.

Tapered pulse generators
------------------------

The balanced combiner was redrawn with small gates on the taps and tapered chains after them.
DN(j) is a NAND of T(2j) and T(2j+1) followed by five inverters. UP(j) is a NAND of the
inverted T(2j+1) and T(2j+2) followed by four inverters, and every tap drives one tap inverter
and one DN NAND input, about 4.6 um of gate. Both chains pass three nfet and three pfet edges
on the way to a leading edge. The driver keeps six parts with a 2 um lvt pull-down, an 8 um
pull-up at L = 0.17 um and a 3.6 by 3.6 um coupling capacitor each. The notes below come from
the edge_combiner block bench and its one-point copy that prints every chain node, on the
extracted line, combiner and driver unless named schematic. These blocks stay on branch
balance, because on the macro they break the trim rows (below).

UP pulses lost below a 110 ps stage with a NOR and three inverters
   Cause: the NOR's two series pfets of 1.4 um rose too slowly into the first inverter, so
   UP came out 50 ps wide from a 106 ps stage and vanished at 89 ps (schematic, tt). Wider
   pfets put more gate on the taps. Fix: UP from a NAND of the inverted taps, so both
   generators start with a NAND whose leading edge is the nfet stack.

Four-gate chains lost every pulse under about 105 ps at tt
   Cause: with fan-outs near 3 each stage took 45 to 50 ps, and a pulse one stage wide lost
   20 to 30 ps of width in the stages whose leading edge came from a pfet, down to a runt at
   the part. Fix: six lighter gates in each chain, and each stage's pfet and nfet sized
   against each other from the per-stage delays, so the pulse keeps its width.

Parts of half B reached only 1.0 to 1.2 V with 7.5 um pull-ups
   Cause: at ss and 0 C a pfet_01v8 at L = 0.17 um gives 110 uA/um against about 440 uA/um for
   the lvt nfet, so the pull-ups could not charge the part within the UP pulse. Fix: pull-ups
   four times the pull-downs (8 um against 2 um) and smaller coupling capacitors (about
   28 fF), which keep the UP load at six 8 um gates.

Chain pfets off at rest would leak about 1.1 uA at fast at L = 0.15 um
   Cause: at rest every stage whose output is low has its pfet off across the rail, about
   165 um of pfet in the chains, and pfet_01v8 leaks 26.6 nA/um at L = 0.15 um, 6.5 nA/um at
   0.16 um and 1.9 nA/um at 0.17 um at ff, 70 C and 1.89 V (one-device operating points).
   Fix: every pfet in the chains at L = 0.16 um, the off ones for their leakage and the others
   so that the pfets of the leading and trailing edges track over process. The sleep bench at
   fast then read 1.517 uA against the 2 uA row (``signoff sim`` on commit ad15a54), and the
   driver's bench 34.6 nA for the driver at rest.

Chain nodes on two alternating tracks shorted a gate to the next drain
   Cause: in the combiner layout a stage's gate contact and the next stage's drain via sat
   0.3 um apart on the same m2 track (met2.2). Fix: the chain nodes take three tracks in turn.

NAND stacks open in LVS with 0.42 um nfets
   Cause: the m1 bridge between the series nfets ran 1 um below the gap, under the 0.42 um
   devices. Fix: the bridge runs at the middle of the nfets' diffusion.

Even tap intervals 111 ps against odd ones of 152 ps at slow
   Cause: under 4.6 um of gate a tap the line's rising taps come about 20 ps after the falling
   ones at ss, 0 C and 1.71 V, so every DN, which spans an even interval, gets the short one.
   With a 130 ps stage DN1 was lost while DN0, on a 117 ps interval, came through. Attempt:
   NAND nfets as wide as its pfets, which start DN early on the rising tap and end it late on
   the falling one. At slow DN then came out 230 ps wide and UP 165 ps from intervals of 118
   and 152 ps (ANT 271 mV), and at tt 185 and 95 ps from a 100 ps stage. A NAND pfet of 1.4 um
   narrowed DN to 145 ps at slow but lost DN1 again (ANT 100 mV). Open: no single sizing kept
   DN within its interval at both tt and slow, and the overlap of DN with the next UP costs
   swing and balance.

Rising taps late at slow from the tap outputs' hvt pull-ups
   Cause: every tap leaves the line through a tap buffer and an output inverter, and the
   output inverter's pull-up is pfet_01v8_hvt, which at ss and 0 C is much weaker than the
   standard pfet that drives the other edge. The line's stage delays from the model's line
   fit deck (``benches/model/line.sp`` of branch model, schematic blocks of commit ad15a54,
   20 uA) read
   123 ps for the falling and 155 ps for the rising stages at slow, 127 and 136 ps at tt,
   and 138 and 139 ps at fast. Attempt: those pull-ups as pfet_01v8 at L = 0.16 um, like the
   tap buffer's (branch line2, commit 81d3ed5). The same deck then read 132 and 146 ps at
   slow, 133 and 130 ps at tt, and 147 and 130 ps at fast, and delay_line still signs off
   (tap_spread 1.54, 1.72 and 1.34%). With the combiner of commit 21cc884, whose DN is
   widened for the old line, codes 5 to 7 broke at tt (``signoff sim signoff/barzel.toml
   sweep --corner tt -j 1``), so the combiner's skew must be taken out with this change.
   Open: the rest of the spread follows the stage's own switch thresholds.

Codes 6 and 7 broken at tt, 5 and 6 at slow and 7 at fast
   Cause: the six-gate chains carry a pulse down to a stage of about 100 ps at tt on the
   extracted blocks, and at slow the line's even tap intervals run about 35 ps shorter than
   its odd ones, so the short codes lose DN or UP. The sweep bench sent clean bursts at codes
   0 to 5 at tt (3.08 to 4.79 GHz), 0 to 4 at slow (2.91 to 4.07 GHz) and 0 to 6 at fast (3.32
   to 5.76 GHz). On the whole macro with the three blocks extracted the chosen codes worked:
   the pulses bench read no bad cycle in 100 ones and a least swing of 306, 272 and 323 mV at
   tt, slow and fast (143.8 mV at slow before), the pattern bench no bit error at tt, and the
   spectrum bench peaks of 3.97, 3.71 and 4.04 GHz (``signoff sim`` on commit ad15a54). A
   chain of two gates (a NAND and an inverter for DN,
   a tap inverter and a NAND for UP, 12 to 17 um of gate a tap) kept the leading edges of DN
   and UP within 1 ps of each other at tt, but under that load the even tap intervals fell to
   75 ps from a 99 ps stage at tt and every DN was lost. Open.

Energy per pulse of 10.67 pJ at tt
   Cause: six gates in each of seven chains and driver gates of 2 um and 8 um, against the
   first release's NAND3 and inverter, shown by the pulses bench at tt (9.34 pJ at slow and
   12.47 pJ at fast). The driver alone draws 1.86 pJ a burst from ideal pulses (driver bench
   at tt). Open.

Output below 960 MHz 21.6 dB under the peak at tt
   Cause: at tt and slow DN comes out 30 to 80 ps wider than its tap interval and overlaps the
   next UP, where the part's pull-up fights its pull-down, and the lobes at ANT alternate in
   width with the tap intervals. The spectrum bench read 21.6, 22.6 and 24.3 dB at tt, slow and
   fast, and 10.7 dB at slow, 70 C and 1.71 V (``signoff sim`` on commit ad15a54). The driver
   alone, fed with pulses of 120 to 126 ps, gives 27.4 dB at tt and 22.3 dB at slow. Open.

Bias reference and mirror bank
------------------------------

A pfet pass device could not pass VBP
   Cause: VBP sits near 0.5 V and the pfet threshold is about 1 V. Fix: nfet pass devices on
   the trim legs' gates.

Trim steps spread from 1.12 to 1.22
   Cause: narrow legs drifted against the wide reference (nfet current per um 15% lower,
   pfet 60% higher, and corner dependent). Fix: every current-setting nfet is built from
   fingers of about 0.8 um, the VBN diode included.

Fatal BSIM4 error "Dsub negative"
   Cause: a 4 um device drawn with nf=5. Fix: separate instances.

Pfet trim legs would have needed widths under 0.42 um
   Cause: the reference current density. Fix: legs are nfets only, and VSN is copied from
   the VSP diode.

VSP took about 30 ns to slew from VDD with the line load
   Cause: the legs alone discharge the line's gate load. Fix: self-timed boosters on VSP and
   VSN that stop when the sensed current passes a reference.

Start-up kick delayed by 3.5 ns
   Cause: the weak start-up pull-up had to charge the start-up node after release. Fix: the
   node is precharged in power-down and switches open the kick paths.

I_U overshot three times with a 5 ns tail
   Cause: a strong VBP pull-down kick. Fix: a follower on VBN with a weak VBP pull-down.

Reference sagged again after release
   Cause: kicking VBN alone left VBP coupled above VDD. Fix: both nodes are kicked together.

Kick-back spikes crossed the 5% settling band
   Cause: the line copy in the mirror bank bench switches and kicks VSN and VSP by 13 to 19%
   of I_U. Fix: the block bench measures settling before the line starts clocking (the
   first launch comes at least 5 ns after release) and reports the kick-back on its own.

Settling read from the last band crossing passed a current that left the band for good
   Cause: a current that ends outside the band has no last crossing into it. Fix: the
   benches also check the value at the end of the window.

A failed operating point reused a stale plot in the temperature bench
   Cause: ngspice keeps the previous plot when ``op`` fails. Fix: the bench selects the
   constant plot before each ``op`` and prints a failing value when it fails.

VSN settled in 20.8 ns at slow under the wider starving devices
   Cause: the line's starving gates now load VSP and VSN about twice as much, and
   ``mirror_bank_wakeup`` (with its line copy resized to the new line) gave 20.8 ns at slow
   against 12.9 ns with the old copy. Fix: the VSP booster pull-down widened from 0.42 to
   0.84 um, which gives 18.5, 15.2 and 16.4 ns at slow, tt and fast.

Carrier spread of 3.7 to 4.8 GHz over 20 mismatch samples
   Cause: ``delay_line_mismatch`` now biases the line from bias_ref and mirror_bank at code 2,
   so the mismatch of the shared reference, diodes and legs moves every stage together. No
   sample lost a pulse (narrowest width 92% and narrowest gap 93% of the stage delay), but
   the spread of the carrier is about twice that of the stages alone. Open: larger VSP and
   VSN diodes and reference devices.
   With the extracted wire loads and the 3 um tap-buffer pull-up, the mismatch bench at tt
   (code 3) counts no bad cycle in 20 samples, with carriers of 3.59 to 4.51 GHz and half
   periods at most 23% from nominal.

Carrier sigma of 4.6% from the bias chain's mismatch
   Cause: the mismatch bench at tt (code 3, 20 samples, run with ``signoff sim
   signoff/barzel.toml mismatch --corner tt`` on the tree of commit bb96448) reads cycle rates
   of 3.86 to 4.54 GHz, a sigma of 4.64% of the mean, against 2.5%. On the eight-stage line
   with its decoupling the CI run reads 5.64% (3.78 to 4.63 GHz). Operating points of
   bias_ref and mirror_bank with the kit's mismatch models (30 seeds at tt, code 3, the stage
   current read in six nominal copies of a stage's starving devices) give a current sigma of
   7.1%, so the carrier follows about 0.65 of it. Enlarging one group at a time at the same
   W/L attributes the variance to the VBN diode, MN2 and the legs (about 40%), MP1 and MP2
   (40%), the VSP and VSN diodes and the VSN copy (14%) and the resistor (4%). The starving
   devices of the stages add almost nothing, because their own mismatch averages over the
   stages. Attempt: every device of the reference and every leg at twice W and twice L, which
   keeps the operating point at tt and cuts the current sigma to 4.35% (about 2.8% of
   carrier), and with the VSP and VSN diodes and the copy at L = 1 um too, 3.5% (about 2.3%).
   The startup bench at fast then settled in 40.3 ns, and with the start-up follower and the
   VBP pull-down twice as wide in 8.1 ns at fast but 34 and 43 ns at tt and slow, with the
   reference still creeping 200 ns after release (9.0 uA at tt against 12.7 uA). Enlarging
   only the pfet mirror and the output diodes settled in 21 to 25 ns but left a current sigma
   of 5.6%. Not adopted. Open: a reference whose loop settles within the wake-up budget with
   four times the gate area on VBN and VBP, for example a start-up kick sized against the
   loop's own settling at L = 2 um.

Bias current rose 7 to 9% from 1.71 to 1.89 V
   Cause: the reference itself rises 2.7% (bias_ref alone at ss and 0 C), and the trim legs'
   output conductance adds the rest, because their drains sit at VSP (0.31 to 0.47 V at code
   5). Attempts at ss and 0 C, code 5, by operating point: legs at L = 2 um still rose 7.4%;
   diodes and starving devices at L = 0.25 um lifted VSP to 0.49 V and still rose 8.6%; a
   cascode gated by VSN left the legs in triode at 0.11 V and rose 8.5%. Open: a cascoded
   reference and legs with their own cascode bias.

   With the extracted wire loads and the wider legs, an operating point at ss, 0 C and code 4
   gives I_U of 28.5, 29.6 and 30.4 uA at 1.71, 1.8 and 1.89 V (+6.9%), of which the
   reference gives 2.7%. VSP sits at 0.24 V at 1.71 V. The VSN diode current rises 8.5%,
   because the VSN copy adds its own channel-length modulation. Attempt: VSP diode, VSN copy
   and pfet starving devices at L = 0.25 um (starving devices 18 um wide to hold the rise), and
   a 16/0.5 um nfet cascode under VSP gated by VSN. VSP rose to 0.45 V, I_U to +3.1% and the
   VSN current to +6.5% over supply, but ``delay_line_drift`` at slow read -8.2, +0.5, 0.0 and
   +8.1% at code 3 against -7.5, -3.0, +2.6 and +5.9% without it, because the short pfet
   devices added temperature drift. Not adopted. With the 2.7 um tap-buffer pull-up the
   spectrum bench at slow, 1.71 V and 0 C read 3.75 GHz against 4.03 GHz at the trim point
   (code 4, -6.9%). Open.

Leg and reference output conductance with VDD
   Cause: an nfet at L = 1 um biased like a trim leg (ss, 0 C) gains 4.3% of current when
   its drain goes from 0.24 to 0.41 V, the move of VSP from 1.71 to 1.89 V. At the same
   W/L it gains 2.5% at L = 2 um and 1.65% at L = 4 um, and three times the width at
   L = 1 um still gains 3.8%, so the drift comes from the channel length and not from the
   current density. Operating points at ss, 0 C and code 4: legs and VBN diode three times
   as wide (L = 1 um) cut the legs' share from 4.1 to 2.7% but lowered I_REF to 7.3 uA, which then jumped to
   8.0 uA between 1.8 and 1.89 V (cause not examined); twice as wide with I_REF halved rose 6.3%;
   a VSN copy at L = 2 um still added 1.8% over I_U (1.4% at L = 0.5 um). Not adopted.

Longer bias devices traded supply drift for temperature drift
   Cause: with the VBN diode fingers, MN2 and every leg at L = 2 um and the VBP devices at
   12/3 um, I_U rose 4.3% and the VSN current 5.9% from 1.71 to 1.89 V (ss, 0 C, code 4),
   against 7.0 and 8.5%, but I_REF at tt moved -4.7 and +6.9% at 0 and 70 C against -2.5
   and +3.4%. ``delay_line_drift`` at slow read -7.5, -2.0, +1.4 and +6.4% (code 4) against
   -7.5, -3.0, +2.5 and +5.9% (code 3) before. Fix: the reference resistor is
   res_generic_nd (tc1 1.4e-3/K against 0.5e-3/K for res_high_po), which holds I_U at tt
   within -1.0 and +1.3% from 0 to 70 C. The n-diffusion resistor alone gave -5.7, -5.8, +5.1
   and +2.5% but cut the span of ``delay_line_drift`` at slow to 1.67. With both, the bench
   at slow reads -5.8, -4.7, +4.0 and +3.1% (code 4) and a span of 1.75, and at ss, 0 C and
   code 4 I_U rises 4.9% and the VSN current 6.6% over supply, of which the reference gives
   2.2%. On the macro this set failed. ``bias_ref`` at tt settled in 38.7 ns (limit 40 ns),
   because the legs at L = 2 um put four times the gate area on VBN, and the sweep bench on
   the extracted blocks read 2.51 to 4.96 GHz at tt and 2.31 to 5.16 GHz at fast for codes 0
   to 7 (code 5 chosen at both), against 3.17 and 3.41 GHz at code 0 before, with steps up
   to 11.7% at tt and 14.9% at fast. The operating point gives the old current at code 4,
   so the bias had most likely not settled when the bench measured, but the waveforms were
   not examined. Not adopted.

N-diffusion reference resistor stretched the trim steps at fast
   Cause: the resistor alone (W = 1 um, L = 57 um, about the old I_U at tt) with leg 1 cut
   from 0.80 to 0.72 um narrows the spread of I_U over process, so fast now sits at lower
   currents, where the line follows its current more closely. The sweep bench on the
   extracted blocks read 3.08 to 5.97 GHz at fast (code 3 chosen, span 1.94) with steps of
   9.1 to 12.6%, the largest from code 6 to 7. At tt it read 3.17 to 5.21 GHz (code 3
   chosen) with steps of 7.9 to 9.7%, code 6 sending two cycles and code 7 none, as on the
   extracted blocks before (listed under the whole macro). The spectrum bench was not run
   on this set. Not adopted. Open: a reference resistor that flattens temperature without
   flattening process, for example res_high_po and res_generic_nd in series, with the leg
   law refitted.

Carrier steps shrank from 10% to 3.4% over the codes
   Cause: every leg added the same 14% of current while the line's carrier follows the
   current less at high codes. Fix: the base leg was swept from 1 to 4.6 times the reference
   at tt (stage delay from 193 to 74 ps) and each leg sized for an even step of about 8.5%.
   ``delay_line_drift`` now gives stage-delay steps of 8.2 to 9.1% and a span of 1.77 at tt,
   7.7 to 8.4% and 1.71 at slow, and 8.6 to 9.9% and 1.83 at fast. At ANT the spectrum bench
   reads steps of 9.2, 8.7, 7.5 and 8.4% over codes 0 to 4 at tt, 8.1, 7.8, 7.5 and 8.7% at
   slow, and 10.6, 7.6 and 7.7% over codes 0 to 3 at fast, so the first step at fast is
   still open.

Carrier sigma split by device group
   The mismatch of the bias chain was split by operating points rather than by the
   macro bench, because one sample of the mismatch bench takes about 2.5 minutes. Ten
   seeds of four copies of bias_ref and mirror_bank at tt and code 3 were drawn with the
   kit's mismatch models, each copy loading its VSP and VSN with eight copies of a stage's
   starving pair, and the figure is the sigma of the mean of the logarithms of the summed
   pull-up and pull-down currents over the 40 copies. On commit 2288950 it read 8.9%, where
   the CI run read a carrier sigma of 5.64%. Removing the mismatch of one group at a time
   (its ``mult`` raised, which scales only the mismatch term of the kit's models) gave these
   shares of the variance: MP1 and MP2 about 55%, MN1 about 35% (MN2 under 1%), the legs
   11%, the VSP and VSN diodes and the copy 3%, the resistor 3%. The line's own starving
   devices add nothing, because each stage draws its own.

Reference at four times the area and L = 4 um settled in 113 ns
   Cause: MN1 and the legs at L = 4 um, MN2 sixteen times MN1 and MP1 and MP2 at 12/4 um
   cut the current sigma of the study above to 3.4%, but at 12.9 uA the loop's slow mode
   then took about 40 ns, and the startup bench read 113 ns at tt and 93 ns at slow, with
   the reference still 70% low 25 ns after release. With MN2 at 64/1 um on the old diode
   (K of 16) and MP1 and MP2 at 8/2 um it read 20.4 ns at tt and 4.9%, still mostly MN1.
   The next attempt ran the reference at about four times the current (below), so that the
   transconductance grows with the gate area.

VSN diode twice as wide moved the pull-down current by 10%
   Cause: a 2/0.5 um diode has a lower threshold than the 1/0.5 um one that the line's
   starving devices were ratioed against, so at twice the current VSN sat 17 mV lower and
   the pull-down current fell about 10% against the pull-up. Fix: the VSP and VSN diodes and the VSN
   copy are each two separate fingers of the old size, which also gives each finger its
   own mismatch draw.

Output diodes at L = 1 um pulled the two rails apart
   Cause: the VSP and VSN diodes and the copy at twice W and L = 1 um (four times the area)
   mirror into starving devices at L = 0.5 um, and at tt the pull-up current rose 16% and
   the pull-down current fell 26%. Not adopted.

Reference as four parallel copies at L = 1 um
   Cause: ten VBN fingers at twice the current each, MN2 at 32/1 um, MP1 and MP2 at 32/2 um
   and the start-up devices four times as wide settled in 7.6 ns at tt, but the study above
   still read 5.1%, about half of it from MN1 and half from the VSP and VSN diodes and the
   copy. Not adopted.

Longer VBN diode and legs broke the carrier at 1.71 V and 0 C
   The first sizing kept the reference at about 50 uA with ten VBN fingers of 0.8/2 um,
   every leg at L = 2 um, MN2 at 64/1 um (sixteen times the W/L of MN1), MP1 and MP2 at
   32/2 um, R1 at 2.82 by 35 um, the start-up devices four times as wide, and the VSP and
   VSN diodes and the copy as two fingers each. The study above read 3.6%, and the mismatch
   bench at tt (``signoff sim signoff/barzel.toml mismatch --corner tt -j 1`` on commit
   d1fcb1a) read a carrier sigma of 1.85%, cycle rates of 3.98 to 4.21 GHz and no bad cycle
   in 20 samples. The codes moved (first step 10.1% at tt and 11.4% at fast, fast on code 1),
   and with the legs refitted (base 0.92 um, leg 1 0.75 um, legs 6 and 7 2.35 and 3.75 um,
   R1 34.4 um, commit 22cd30e) the sweep bench read spans of 1.742, 1.705 and 1.727 and
   largest steps of 8.7, 9.0 and 10.1% at tt, slow and fast, and the startup bench 21.1,
   11.1 and 33.3 ns. The start-up was slow because VBP and VBN carried about 130 and 100 um2
   of gate and the loop's slow mode took about 9 ns. The spectrum bench on 22cd30e then
   read 3.40 GHz at slow, 1.71 V and 0 C (carrier_peak missed, drift 13.7%) and a drift of
   8.0% at tt, 1.71 V and 0 C, against 7.8% and 6.2% before. Cause: each finger carried
   twice its old current at twice the length, so VBN sat 0.15 V higher, and the legs, whose
   drains sit at VSP (0.29 V at ss, 0 C, 1.71 V), most likely left saturation at the low
   supply. This was not examined further. Not adopted.

Reference and mirror bank scaled at the old current density
   Attempt: every device that sets the starving current keeps its old current density, and the
   area grows by parallel fingers. The reference is four copies of the old one: twenty VBN
   fingers of 0.8/1 um, MN2 at 64/1 um, R1 at 5.64 by 28 um (about 52 uA in each branch),
   and the start-up follower, the VBP pull-down and their switches four times as wide. MP1
   and MP2 are 32/2 um, eight times the old W/L over twice the length, which cuts their
   mismatch most. In the mirror bank every leg, the base fingers included, is two separate
   instances of its old size, and the VSP and VSN diodes and the copy are two fingers each,
   so the unit current doubles and the line's starving currents stay. Operating points of
   the bias chain with eight starving pairs read the same VBN, VSP, VSN and starving
   currents as before within 0.3% at tt, at ss, 0 C, 1.71 V and at ff, 70 C, 1.89 V, so the
   codes and the drift are expected to stay as they were. On commit 38e77e8 the sweep bench
   (``signoff sim signoff/barzel.toml sweep --corner CORNER -j 1``) chooses code 3 at tt
   (4.05 GHz, span 1.770, largest step 9.03%), code 4 at slow (4.12 GHz, 1.714, 8.37%) and
   code 2 at fast (4.06 GHz, 1.841, 9.41%) with every code clean, and the spectrum bench at
   slow reads 3.80 to 4.32 GHz at the four extremes (drift 7.77% at 1.71 V and 0 C) with no
   bad cycle. The wakeup bench at fast reads the first good burst 35.3 ns after release and
   no stale launch. The study above reads 3.5%. The
   startup bench (``signoff sim signoff/barzel.toml startup --corner CORNER -j 1`` on commit
   38e77e8) reads 19.6 ns at tt, 21.8 ns at slow and 12.5 ns at fast, against 10.9, 11.2
   and 7.3 ns before, and the sleep bench at fast reads 1.437 uA on the same commit. The
   bias chain draws 220 uA at tt by operating point, against 87 uA before. The mismatch
   bench at tt (``signoff sim signoff/barzel.toml mismatch --corner tt -j 2`` on commit
   38e77e8) reads a carrier sigma of 2.56%, cycle rates of 3.95 to 4.36 GHz and no bad
   cycle in 20 samples, against 5.64% before and the 2.5% row. The carrier follows 0.74
   of the study's current sigma here and 0.52 with the longer legs. Not adopted: the row
   still misses, and the chain's extra 133 uA costs about 2.4 pJ a pulse at 1.8 V, which
   puts the bias chain at 3.7 times its 0.06 mA share of the supply budget and moves the
   energy goal further off. The sizing stays on branch bias. Open: matching area at the old
   current, which needs a start-up that charges the larger gates within the budget; the
   study of the first sizing points at the VSP diode fingers and MN1 for what is left.

Controller
----------

Controller drew 0.39 uA in power-down at fast with the clock running
   Cause: abc mapped the clock gate CLK and not PD onto nor2b_1, whose input inverter sits on
   B_N, so with CLK on B_N a node inside the gate swung on every clock edge while PD was high,
   although the gated clock itself stayed low. ``ctrl_power`` at fast read 0.386 uA for the
   controller and 0.52 uA with the launcher, against 0.3 uA for the two. Fix: the synthesis
   script maps the gate by hand onto and2b_1 with PD on A_N and CLK on B, the bottom of its
   NAND stack, and checks that structure after mapping. The same bench now reads 0.004 uA for
   the controller and 0.138 uA with the launcher.

Routed controller still carried the nor2b_1 clock gate
   Cause: the stock flow ran its own Yosys synthesis of the RTL, which again mapped the clock
   gate onto nor2b_1 with CLK on B_N (read in the routed netlist 6_final.v of the flow run of
   commit e619592), so the routed layout was not the netlist that the benches simulate. Fix:
   the flow skips its synthesis and routes the build's netlist through SYNTH_NETLIST_FILES.
   The SDC names the TRIM and TRIM_Q buses, which OpenSTA refused on the netlist with one port
   a bit, so the synthesis script writes the flow's copy before it splits the ports. The
   routed netlist now has the and2b_1 gate with CLK on B and nothing else on CLK, with 0
   violations, setup slack 5.815 ns and hold slack 0.409 ns (``flow/run.sh`` on the tree of
   commit 4f01089 before its last edit, which changed only the script's cell-count line).

Power-down entry cut a burst in flight
   Cause: the raw PD pin cleared the launcher and applied the bias clamps at once, so PD
   rising just after the edge that launched a one stopped the line under the travelling edge.
   Fix: the controller synchronises entry. EN drops at the first falling edge after PD rises,
   and SLEEP, which now applies the clamps, clears the launcher and stops the clock, rises in
   the low half after the next falling edge. The trim latches open only while SLEEP is high,
   so a code written just after PD rises cannot reach a burst still to come. The entry bench
   raises PD at ten phases of a one bit's period, and with the planted fault
   ``tests/faults/sleep_raw_pd.patch``, which takes SLEEP from the pin again, it reads one cut
   period at tt: PD rising 0.3 ns after the launching edge stalls the burst, whose half
   periods read 115, 171, 134 and 2981 ps (``signoff sim signoff/barzel.toml entry --corner tt
   -j 1`` on a copy of commit 747e652 with the patch applied and ``make ctrl`` run).

Pulse at ANT as SLEEP rose at fast
   Cause: the line resets on every falling edge of CLK, and the last burst's falling edge was
   still in the line when SLEEP rose 0.4 ns after that edge and began to clamp VSN and VSP.
   The starving current died under the edge, T4 stayed high while T5 rose, and PULSE2 stayed
   on for about 1 ns, which gave a 178 mV lobe at ANT in the low half of CLK. The entry bench
   at fast counted one cut period at each of the ten entries (``signoff sim
   signoff/barzel.toml entry --corner fast -j 1`` on commit 18827ce), while tt and slow read
   none. Fix: the controller delays the rise of SLEEP by three clkdlybuf4s50_1, so that it
   rises 1.6, 2.0 and 2.8 ns after the falling edge at fast, tt and slow (``ctrl_power`` on
   commit 11fa0f4), after the edge has left the line and before CLK rises, and the entry bench
   at fast reads no cut period and at most 0.1 mV at ANT after SLEEP rises (commit 747e652). A
   first chain of dlygate4sd3_1 stopped ngspice at ss with "Pclm is not positive" in its L =
   0.5 um hvt pfet. A chain of five clkdlybuf4s50_1 (2.3 ns at fast) also cleared the lobe,
   but the flow's slow corner (ss, 100 C, 1.60 V) then put SLEEP 1.4 ns past the next rising
   edge, so the chain was cut to three. The flow's resizer had first removed the chain as
   plain buffers, so the flow now marks it dont_touch.

Controller state at power-up came from the operating point
   Cause: with entry synchronised, PD no longer resets the flip-flops or opens the latches
   directly, so until the clock has run the controller holds whatever state the operating
   point found. In the sleep bench at tt the second macro's operating point had SLEEP low, and
   SLEEP rose at the second falling edge, 15.6 ns. The whole-circuit benches released PD at 2
   ns, which would have left TRIM_Q and EN in that arbitrary state. Fix: every whole-circuit
   bench holds PD high for at least the first 20 ns, the spectrum bench's burst moved from bit
   2 to bit 4 (window 48 to 58 ns), and the wakeup bench's stale-launch pair wakes at 20 ns,
   sleeps from 41 ns and is released around the falling edge at 65 ns. The stale count now
   starts at the last bit sampled before release, because the bit sampled at the first falling
   edge after PD rises is still sent.

Sleep bench timed SLEEP from the power-up rise
   Cause: the stopped-clock case measured the first rise of SLEEP, which at tt came at
   15.6 ns from the power-up reset, and printed SLEEP 29.3 ns before PD. Fix: the
   measurement starts at 44 ns, just before PD rises.

Whole macro
-----------

CI took 31.2 minutes once the controller's gates were in every whole-circuit bench
   Cause: the 57 kit-cell transistors of the controller add 625 circuit equations to the
   macro's 1635 and raise the load time of each time point by about 70%, with the same number
   of time points (pattern deck at tt over 60 ns, ngspice's acct figures), so the pattern,
   pulses and wakeup rows took 9 to 12 minutes each. The planted combiner fault reran the
   pattern bench and added 7 minutes of its own (CI run of commit 8f01a5b). Fix: the fault
   moved to the edge combiner's own row, falling_pulses, whose block bench takes seconds
   and reads 1.86 V pulses after a falling launch with the fault in place. CI then took
   28.7 minutes (commit f159ae3), with the wakeup bench last at 9.3 minutes: its four macros
   ran for 121 ns, because the stale-launch pair slept from 51 to 85 ns. That pair now
   sleeps from 31 to 45 ns with the same sequence of data and edges, and the deck stops at
   82 ns. The row ran 319 to 338 s instead of 499 s and read the same figures (first good
   burst 35.41, 35.56 and 35.32 ns, no stale bit; `signoff sim` of the wakeup bench at every
   corner). CI then took 25.9 minutes and 167 CPU minutes (commit 4cc0fff).

Every simulation ran on the Sparse 1.3 solver
   Cause: this ngspice is built with KLU but prints "Using SPARSE 1.3 as Direct Linear
   Solver" unless a deck asks for KLU. Over the eight spectrum decks of the sweep bench at tt,
   factor and solve took 0.30 of the device load time with Sparse and 0.20 with KLU, which
   makes a Newton iteration about 8% cheaper. Fix: the macro's configuration passes ``klu``
   to every simulation. The pulses bench at tt read the same swing and within 0.05 points the
   same half-period error (``signoff sim signoff/barzel.toml pulses --corner tt -j 1`` on
   commit 2288950, then the same row deck with KLU). The sweep bench read the same
   span, largest step and code at every corner. One code's peak moved by one 10 MHz bin at tt
   (code 1, 3.41 to 3.42 GHz) and at slow (code 1, 3.24 to 3.23 GHz). A maximum step of 200
   or 500 ps in the spectrum deck moved code 5 or 7 at tt by a bin, which lifts trim_step at
   tt from 8.86% to 9.09%, so the spectrum deck keeps its 100 ps. The ``bypass=1`` option cut
   the load time of one spectrum deck at tt by a third but moved its peak by a bin, and was
   not kept.

Maximum step of 50 ps between bursts
   Cause: the 50 ps cap kept the step small through the 8 ns between bursts, where nothing
   moves. Over 1061 ns the cap alone forces 21,000 time points, and the pulses row at tt
   accepted 36,000 and rejected 9,300 (ngspice's acct figures with KLU). Fix: the pulses,
   pattern, mismatch, wakeup and entry decks cap the step at 200 ps, and trtol=1 still sets the
   step through each burst. The pattern bench read no bit error at tt, slow and fast, with a
   least swing of 319.4, 280.8 and 342.0 mV and a largest half-period error of 8.49, 10.56 and
   13.09%. The pulses row at tt took 129,400 Newton iterations against 161,500, with a least
   swing of 319.6 against 320.0 mV, a largest half-period error of 8.08 against 7.93% and the
   same supply current and energy to 0.01%. At slow it read 280.8 against 282.3 mV and 10.52
   against 10.60%, and at fast 342.2 mV and 12.87% against 342.5 mV and 12.9% in the CI run of
   commit ec2f067, with no bad cycle at any corner. The ten-pulse deck at slow took 25% fewer
   iterations at 200 ps and 29% at 400 ps, where the half-period error fell steadily with the
   step (10.60, 10.38 and 10.24%), so the cap stays at 200 ps. The row decks are those of
   ``signoff sim signoff/barzel.toml pulses --corner tt|slow -j 1`` on commits 2288950 and
   6ef6645, rerun with each cap by ``tclsh benches/trimmed.tcl DECK --code N bits=100`` (or
   ``bits=10``) on the same header and cells. The wakeup deck, capped at 50 ps as well, took
   23% fewer iterations at 200 ps and read its first good burst after 35.41, 35.57 and 35.31 ns
   at tt, slow and fast (35.41, 35.57 and 35.32 ns in the CI run), with no stale bit. The entry
   deck took 11% fewer iterations at 200 ps than at its 100 ps and read no cut period and 24
   clean bursts at every corner, with a least swing of 319.1, 282.0 and 342.0 mV against 319.3
   mV at 100 ps at tt and 281 and 342 mV in the CI run.

Trim search walked three codes at fast
   Cause: the walk started at code 3 at every process, and fast lands at code 2, so each search
   at fast simulated codes 3, 2 and 1, about 25 s each, in every trimmed bench and at every
   supply and temperature point of the spectrum bench. Fix: the walk starts where each
   process landed (code 3 at tt, 4 at ss, 2 at ff), so it takes two codes at each. The walk
   still ends only after it has simulated both codes beside the target, so the start changes
   the number of simulations and never the code (unit test ``search-start-code``). The sweep
   bench with KLU chose codes 3, 4 and 2 as before.

Spectral peak moved 0.8% with the step capped at 50 ps
   Cause: at 50 ps the burst is interpolated too coarsely onto the 12.2 ps fft grid (spectrum
   deck at code 3 and tt on the first-cut netlists: 3.79
   against 3.76 GHz at 6, 12 and 25 ps). Fix: the spectrum bench keeps the step at the fft
   sample spacing, and the unit test on a synthetic burst reads 3.93 GHz, the value an exact
   transform gives.

Trim sweep stopped at a code with no burst
   Cause: at tt, codes 6 and 7 drive the delay line so fast that the pulses collapse, and
   the search treated the quiet window as an error. Fix in the search: a code with no burst
   is reported and counted as no carrier, so the nearest good code is still chosen. The
   collapse itself is a delay line failure, listed below.

Pattern fails at slow, and 8 of 20 mismatch samples fail at tt
   Cause: the first-cut starving was 3 nfet units against 6 pfet units, behind tap buffers
   whose threshold sat above mid-rail. Over the codes the pulse width (odd stages' fall)
   shrank about 2.5 times while the gap (even stages' rise) moved 1.3 times, so the top codes
   sent one pulse or none, and a mismatch draw could leave no overlap. Fix: four units on
   each side and a mid-rail tap buffer, so rise and fall track over every code (170 and 160 ps
   at code 0, 100 and 97 ps at code 7, tt).

Pulses 12 to 38 ps wider once the line was balanced
   Cause: the pair node rose through one hvt pfet into a heavy NAND3 input, and the NAND3's
   stack charge made the width depend on pulse position. Fix: a lighter NAND3 with pull-ups
   graded by stack position. Cancelling the widening with slow tap-buffer rises made pulses
   vanish at high codes and was not adopted, and hvt NAND3 pull-ups narrowed slow pulses to
   71% of the stage, so standard-vt pull-ups stay at 0.11 uA of leakage.

One lobe a burst at slow with the pattern bench's step capped at 50 ps
   Cause: a 50 ps cap on the transient step to save CI time was too coarse for the stretched
   first lobe at slow, although PULSE itself had three clean pulses. Fix: the cap is back at
   25 ps in the pattern and pulses benches.

One mismatch sample of 20 failed at tt
   Cause: its first gap at ANT was 61 ps against the 62.5 ps limit. The spread of the stage
   delays came mostly from the smallest gates of each stage (keeper nfet 0.063 um2, tap
   buffer nfet 0.15 um2, switch nfet 0.18 um2), not from the starving devices. Fix: keepers
   at L = 1 um (0.42 um2), tap buffer nfets of 2 um (0.3 um2) and switch nfets of 3.6 um
   (0.54 um2). The mismatch bench at tt now gives 0 bad cycles in all 20 samples at code 2,
   with the cycle rate from 3.50 to 4.27 GHz, and ``delay_line_mismatch`` gives a narrowest
   pulse width of 92% and gap of 93% of the stage delay.

Trim span and step both missed
   Cause: with current steps of 14% a code, a stage delay made of a fixed part and a part
   inverse to current cannot give a span of 1.7 with steps of 9% at most (a simple model caps
   the span near 1.65). Turning the keepers into a fixed parallel current evened the steps but
   cut the span to 1.5. Open: the mirror bank's code law must change.
   Fixed for the span by legs sized each for its own step (listed under the mirror bank): the
   sweep bench on commit a14f87b reads spans of 1.76, 1.71 and 1.82 at tt, slow and fast.
   The largest step at fast is still 9.7% (limit 9%).

Span at slow fell to 1.68 on the extracted blocks
   Cause: with the drawn blocks simulated extracted and the pulses merged at the driver's
   output, the sweep bench at slow on commit bf9a834 read
   3.02 to 5.06 GHz, a span of 1.6755 with steps of 7.4 to 8.1%, while tt and fast read
   1.73 and 1.79. The steps are smallest at ss. Fix: legs 2 to 7 widened (0.92, 1.11, 1.30,
   1.57, 2.20 and 3.06 um against 0.89, 1.03, 1.22, 1.46, 1.91 and 2.84 um). Two smaller
   raises read 1.6854 and 1.6954. The sweep bench now reads spans of 1.761, 1.702 and 1.822
   at tt, slow and fast, with the largest steps 8.84% at tt and 8.39% at slow. At fast the
   first step stays 9.36% and the sixth grows to 9.16%, both against 9%: any leg law that
   lifts the span at ss lifts the steps at ff, whose line follows its current more
   closely.

Codes 5 to 7 gave no carrier at tt once the range was centred
   Cause: the range now puts tt at code 2, so codes 5 to 7 run the line at 94 to 80 ps a
   stage. PULSE still carries three pulses (89 and 85 ps wide and apart at code 5 in
   ``delay_line_drift``), but the spectrum bench at tt reads 1.57, 1.68 and 1.85 GHz at
   codes 5, 6 and 7, so the driver merges pulses this short. Open in the driver. The
   spectrum bench's trim_span (0.55) and trim_step (10.1%) at tt count these codes.
   Fixed by the resistor pull-up driver and the tap-buffer pull-up: the sweep bench on
   commit a14f87b sends a clean burst at every code at tt, slow and fast.

Model and controller
--------------------

The model's notes come from the model bench (``benches/model.tcl``) and from the logic bench
around the model (``tests/logic/run.sh``), which runs Icarus alone.

Model hung at time 0 with a parameter missing
   Cause: the driver and bias models stepped in ``always`` loops whose step came from a
   plusarg. When a parameter was missing, ``$fatal`` stopped the reading block before the
   step was set, and the loop then ran at time 0 with a zero delay, so the simulation never
   ended. Shown by the logic bench run without its parameter file (``vvp`` printed the
   fatal message and did not return). Fix: each loop runs in the initial block after the
   parameters are read, and a driver step that is not positive stops the run.

Model burst collapses at code 7, 1.89 V and 70 C
   Cause: the line fit takes each stage delay as a charge over the current plus a fixed part
   from runs at 12, 20 and 32 uA, while code 7 draws 44 to 58 uA, and it keeps the
   combiner's widening of each pulse (comb_fall less comb_rise) constant at about 39 ps. At
   tt, 1.89 V, 70 C and code 7 (55 uA) the model's rising stage is 72 ps, where the line
   deck reads 80 ps at 56 uA, and the line deck's widening falls to 29 ps at 56 uA. The
   model's gap between pulses shrinks to 33 ps, the driver's edge merges the pulses, and
   the model's peak falls to 1.07 GHz, while the transistors' spectrum bench reads 5.84 GHz
   with no bad cycle. ss and ff break alike at 1.89 V and 70 C (0.95 and 1.24 GHz against
   5.43 and 6.40 GHz). Shown by ``make model-sweep`` on commit c3ef9e3. Attempt: the line
   fit at 15, 25, 40 and 60 uA gave 5.73 GHz at that point, but moved the held code's error
   at tt, 1.89 V, 70 C from 1.43% to 2.85%, so it was not adopted. Open: the widening
   needs its own fit against the current before the model can stand for the top codes at
   high supply and temperature. At the held codes the model stays within 2.31% at every
   case of the sweep.

Model half periods split 90 and 143 ps at typical
   Cause: the model's driver switches at the 50% point of each pulse, and each pulse carries
   the combiner's fitted widening of about 40 ps, so at tt, code 3 the model's half periods
   at ANT alternate between about 90 and 143 ps. ``make model-prbs`` on commit b4cf587
   reads a largest half-period error of 28.1% against 125 ps, where the transistors'
   pulses bench reads 8.7% at the same corner and code. The spectral peak still agrees
   within 1.73%, and every half period lies within 50% to 150% of nominal. Open, with the
   widening above.

Model of the balanced burst
   The model was rewritten for the balanced combiner and driver on branch model (commit
   7a6c14a): eight taps, DN and UP edges each fitted as a charge over the starving current
   plus a fixed part, so the widening follows the current, and six coupled parts whose
   pull-down, pull-up, keeper, coupling and node capacitance are read from the driver's
   impedance at ANT (``benches/model/driver.sp`` there). On the balanced blocks of commit
   331fe05 the model bench read a carrier error of 0.98% at tt and 0% at fast, and at fast
   (ff, 1.89 V, 70 C) code 7 peaked at 7.29 GHz with three cycles (``signoff sim
   signoff/barzel.toml model --corner tt -j 1`` and ``--corner fast``), and the logic bench
   read no failure in 2703 checks on a parameter file refitted on that tree. The model's
   amplitude is the ideal parts' (396 mV against 245 mV on the transistors at tt). It lands
   with the balanced blocks, so the two notes above stay open on the first release.

Layout
------

The delay line, edge combiner and driver are drawn by ``layout/*.tcl`` with Magic's sky130
device generators, and ``make layout`` writes ``build/layout/CELL.gds``.

Gate bars spaced 0.165 um from the contact strips (li.3)
   Cause: the generator's gate pads sit exactly 0.17 um from the source and drain strips,
   and a bar drawn across all fingers on a rounded pad position came 5 nm closer. Fix: the
   pad positions are measured on a scratch copy of each device, and the bars are drawn
   10 nm outward of the pads.

Spine met the previous stage's drain (li.c2)
   Cause: the next gate spine was placed from the last source, which on a two-finger
   device is not the last contact. Fix: spacing taken from the last contact of either kind.

Device n-wells closer than 1.27 um (nwell.2a)
   Cause: the generator's n-well reaches 0.5 um below the p-diffusion to cover the gate
   contacts, past the row's own n-well. Fix: the row n-well starts 0.6 um below the pfets.

ANT shorted to the output stage drain (LVS)
   Cause: the MIM generator joins the bottom plate to a metal4 strip on one side, which the
   ANT wire crossed. Fix: the coupling capacitor is mirrored so the strip faces the driver.

Notches between a spine pad and a gate bar (li.3)
   Cause: the contact pad of a gate spine came less than 0.17 um from the bar of the same
   spine. Fix: the gap tracks were moved clear of the bars, and a column whose pfet and nfet
   have different lengths gets one wide joining block in place of two close spines.

Delay line slower than the schematic at the middle code
   Cause: in the first drawing each stage node carried 6.6 fF of extracted wiring against
   the 0.5 fF estimate (the m2 track of 8.4 um to the next stage, the drain strap across the
   gap and the local-interconnect gate spines over the full device heights). The tap
   intervals were 190 ps at tt against about 116 ps on the schematic. With the three
   extracted blocks the spectrum bench at tt ran out of trim (code 7) and peaked at
   2.96 GHz, against 3.92 GHz (code 3) on the schematic without wire loads.
   Fix, in part: the row was redrawn with the pfets below a 1.5 um gap and the nfets above
   it. Every gate is contacted once, at its end in the gap, and the pfet and nfet pads of a
   column are joined straight across. Signal drains have one contact at the gap end and a
   metal1 strap across. The stage runs right to left so that each inverter's drain sits next
   to its tap buffer's gate, the stage columns are 1.05 um to 1.38 um apart (5.9 um a
   stage), and the bias lines run on metal4 over the rows. The stage nodes now carry
   3.05 fF, the tap nodes 1.55 fF and the tap outputs 1.81 fF, and two-stage intervals are
   308 ps at tt (154 ps a stage, against 116 ps on the schematic without wiring). The
   spectrum bench at tt still needs code 7 and peaks at 3.91 GHz. Open: stage 6, which
   drives no next stage, carries 1.52 fF from the contact strips, pads and tap-buffer gate
   alone, and the hop of one stage pitch adds about 1.5 fF. The 122 ps budget needs either
   a shorter stage pitch than five single-finger columns allow or stage sizes that allow for
   about 3 fF of wiring.

Stray devices in the top cell of a drawing
   Cause: after ``magic::gencell`` the new device stays selected, so the next scratch
   measurement read the device as the current cell, loaded it back as the top and drew into
   it (Magic reported circular structures). Fix: the selection is cleared before the
   measurement reads the current cell.

Gate stub overhanging its pad by 5 nm (li.3)
   Cause: the first stubs were drawn as wires, which extend half their width past their end
   points, so local interconnect stuck out of the generator's gate pad next to the contact
   strips. Fix: stubs and gate joins are rectangles that stop at the pad edges.

Notch between a gate stub and its contact pad (li.3)
   Cause: a 0.17 um stub met a 0.33 um contact pad and left a notch under the gate pad.
   Fix: the stub is a block as tall as the contact pad.

Stage-input stub 25 nm below the nfet gate pad (li.3)
   Cause: when the gap was cut to 1.5 um the input block of each inverter, drawn from the
   pfet's pad, came closer to the nfet's pad than 0.17 um. Fix: the input stub is taken
   from the nfet's pad, and a block that would come within 0.17 um of its own pad is
   stretched to meet it.

Driver gate spines on the multi-finger stages
   The generator alternates the gate contacts of a multi-finger device shorter than
   0.26 um between both ends, so every multi-finger device keeps a gate bar at each end and
   a spine that joins them over the device height. After the resize every stage has a
   two- or four-finger pfet, so no driver stage has its pads facing the gap any more. A
   stage whose pfet and nfet differ in fingers or length has both devices placed from the
   same spine x, and its drains meet on an m2 bus in the gap.

Six-interval spread dominated by the last stage
   Cause: stage 6 drives only its tap buffer, so the interval from T5 to T6 is about half
   of the others on the schematic as well (51 ps against 116 ps at tt), and single-stage
   intervals differ by 10 to 25 ps between rising and falling edges. Fix: the delay line's
   row takes the spread of the two-stage intervals T0 to T5, which cancels both.

P-diffusion more than 15 um from the n-tap (LU.3)
   Cause: after the resize the starving pfets are 14.4 um tall and hang from the gap, so
   with the 0.96 um margin above the VDD rail the gap ends of all pfets lay 15.3 um from
   the rail's tap (76 errors in Magic's full rules). Fix: the tallest pfet ends 0.55 um
   above the rail, which keeps the far ends within 15 um and the diffusion 0.34 um from the
   tap.

Two-finger combiner devices
   The resized combiner has two-finger early-tap nfets, late-tap pull-ups, merge pull-ups
   and merge nfets. A generated two-finger device would put one gate pad on the far side of
   its row, so each finger is drawn as its own single-finger column with the pad facing the
   gap, and LVS merges the parallel fingers. A pair is four columns (two early-tap nfets,
   one of them under the holder, the late-tap column, and the second late-tap pull-up) and
   each merge input is two columns. The early and late taps join their fingers on m2 at the
   input track, and the pair output runs on m2 from all five drains to the merge gates.

Extracted wiring after the resize
   The figures below are the wiring capacitance that Magic extracts on each node (every
   capacitor that touches the node, summed), from ``signoff extract``.

   ============================== ============ =================
   Node                           Now (fF)     Before (fF)
   ============================== ============ =================
   delay line stage0 to stage5    4.44         3.05
   delay line stage6              2.63         1.52
   delay line tap0 to tap6        1.85 to 1.96 1.55
   delay line T0 to T6            2.36 to 2.43 1.81
   combiner T0 to T6              1.97 to 2.13 not recorded
   combiner pair0 to pair2        4.97 to 5.24 not recorded
   combiner PULSE                 5.68         not recorded
   driver PULSE                   1.65         not recorded
   driver stage1 to stage4        3.14, 4.19,  6.9 and 11.5
                                  5.87, 10.25  (stage3, stage4)
   driver drive                   24.2         not recorded
   ============================== ============ =================

   Of the 24.2 fF on ``drive``, 11.5 fF is extracted between ``drive`` and ANT around the
   coupling MIM, in parallel with its 0.25 pF, and 12.7 fF is to the supplies.

   The stage nodes grew with the devices. The inverter drain strips are three times as long
   (7.2 um and 3.6 um), the keepers at L = 1 um widen their columns, so the stage pitch grew
   from 5.9 um to 6.89 um, and the drain strips couple more to the virtual rails beside
   them. The tap wires cross the nfet row, which the 9.2 um starving nfets make 5 um
   taller. At the middle code the two-stage intervals are 297 ps at tt (149 ps a stage),
   343 ps at slow and 273 ps at fast, with a spread of 1.0%, 0.7% and 2.2%.

Three drain strips on the driver's output node
   Cause: the finger helper made the outer contacts of every device drains, so the
   four-finger output stage had three drain strips on ``drive`` and two sources, and each
   two-finger pfet two drains. Fix: an even finger count now puts sources on both outer
   contacts. ``drive`` went from 26.4 to 24.2 fF, stage4 from 10.9 to 10.3 fF and stage3
   from 6.7 to 5.9 fF, and the least swing of ``driver_swing`` rose from 371 to 411 mV at
   slow.

Short codes lost in the driver on the extracted blocks
   The whole-macro sweep on the three extracted blocks (``signoff sim signoff/barzel.toml
   sweep spectrum``) gives clean bursts up to code 5 at tt, code 3 at slow and code 2 at
   fast, against codes 5, 5 and 2 on the schematic without wire loads. The spectrum bench
   at slow then finds no burst at 0 C and 1.71 V with code 3. In that run PULSE still
   carries three pulses of about 115 ps and the driver's stage1 follows them, but stage4
   rises to 0.41 V only. The driver's inner nodes carry 3.1 to 10.3 fF of wiring against
   estimates of 1 to 4 fF, most of it to the n-well under the tall pfets. Open: the driver
   stages must be sized for the extracted loads.


Poly pull-up of the resistor driver
   The driver now has two inverters and the 20 um lvt output nfet in one row, with no pfet
   in the output column. The 150 ohm pull-up is Magic's res_generic_po generator at the
   schematic's W = 4 um and L = 12.5 um, drawn without a guard ring, so the extracted
   device carries the same W and L as the schematic. The generator draws the body upright
   from a 2.15 um contact head at each end. The lower head is placed on the drive bus in
   the gap, next to the output drains, and the via to metal3 on that head carries drive to
   the coupling MIM on its right. The upper head reaches the VDD rail over a metal1 strap
   beside the body. The drawing passed DRC (Magic's full rules and the KLayout deck) and
   LVS on its first run.

Driver bench gate out of step with the combiner
   Cause: the NAND3 copy that shapes PULSE in ``driver_swing`` still had the first-cut
   pull-ups (3, 3.1 and 3.4 um). Fix: 3.4, 3.6 and 3.9 um, as in the merge gate. The least
   swing at slow rose from 347 to 361 mV.

Extracted wiring with the final schematics
   The figures below are the wiring capacitance that Magic extracts on each node (every
   capacitor that touches the node, summed), from the sign-off runs of the three blocks.
   The schematic column gives the estimated wire loads that were removed from the
   schematics before LVS.

   ============================== ============ =================
   Node                           Layout (fF)  Schematic (fF)
   ============================== ============ =================
   delay line stage0 to stage5    4.38 to 4.43 3.0
   delay line stage6              2.61         1.5
   delay line tap0 to tap6        1.77 to 1.88 1.5
   delay line T0 to T6            2.36 to 2.43 3.2 (with combiner)
   delay line in_bar              2.11         1.8
   combiner T0 to T6              1.97 to 2.13 in the above
   combiner pair0 to pair2        4.99 to 5.26 1
   combiner PULSE                 5.89         2
   driver PULSE                   1.75         none
   driver stage1                  3.75         1
   driver gate                    4.76         2
   driver drive                   22.0         8
   driver ANT                     12.7         3
   ============================== ============ =================

   Of the 22.0 fF on ``drive``, 11.5 fF lies between ``drive`` and ANT around the coupling
   MIM, in parallel with its 0.25 pF, and 9.8 fF is to VSS from the lower resistor head,
   the metal3 feed and the MIM's bottom plate. The other 1.2 fF on ANT is to the supplies.
   On ``gate``, 2.3 fF is to VSS and 1.6 fF to VDD, most of it on the output device's gate
   bars and spine. On ``stage1``, 1.8 fF is to VDD and 1.2 fF to VSS.

   The block areas are 1461 um2 for the delay line, 254 um2 for the edge combiner and
   1354 um2 for the driver, 0.0031 mm2 together.

Burst lost at slow on the extracted blocks
   The whole-macro benches were run on the three extracted blocks with ``signoff sim
   signoff/barzel.toml sweep spectrum pulses --corner tt,slow,fast``. The sweep bench gives
   these peaks (GHz) for each code, where a dash is a code that sends no burst.

   ====== ====== ====== ====== ====== ====== ====== ====== ====== ===========
   Corner 0      1      2      3      4      5      6      7      Chosen
   ====== ====== ====== ====== ====== ====== ====== ====== ====== ===========
   tt     3.17   3.45   3.74   4.04   4.39   4.76   5.22   \-     3, 4.04 GHz
   slow   3.02   3.27   3.54   3.84   4.00   \-     \-     \-     3, 3.84 GHz
   fast   3.41   3.74   4.07   4.43   4.82   5.24   5.76   \-     2, 4.07 GHz
   ====== ====== ====== ====== ====== ====== ====== ====== ====== ===========

   Every code with a peak is clean except code 6 at tt (two cycles) and code 4 at slow (one
   cycle). The pulses bench reads the following.

   ====== =========== ========== ====================
   Corner bad_cycles  vpp_min_mv half_error_max_pct
   ====== =========== ========== ====================
   tt     0           376        16.0
   slow   201         26         none reported
   fast   0           389        10.4
   ====== =========== ========== ====================

   At slow the spectrum bench finds two bad cycles at code 3 and the pulses bench loses
   every bit, so the macro fails at slow. On the schematics without wire loads the same
   benches at slow choose code 2 (3.97 GHz) with every code clean, no bad cycles and
   340 mV. With the driver taken from its schematic and only the line and combiner
   extracted, the pulses bench at slow still loses every bit (code 4, 211 mV), so the
   driver's wiring is not the only cause. The extracted line is slower (code 3 at 3.84 GHz
   against code 2 at 3.97 GHz on the schematic), and the codes above it break. Open: the
   waveforms of PULSE and of the driver nodes at slow have not been examined yet.

Supply and return
-----------------

Rail bench measured no excursion on its first run
   Cause: the deck saves only v(vdd) and v(vss), and ``meas`` in the control block reads
   saved vectors, so the differential ``v(vdd,vss)`` was no vector and the three rail
   measurements failed. Fix: the deck forms ``rail = v(vdd) - v(vss)`` and measures that.

Sleep current at fast rose 0.15 uA with stage 7 and the dummy stage
   Cause: each added stage has an off switch and off tap-buffer devices with the full supply
   across them. The ``delay_line_sleep`` block bench at fast reads 1.351 uA against
   1.205 uA for the line without the two stages, about 73 nA a stage, and the sleep bench at
   fast reads 1.435 uA for the macro (1.29 uA in the CI run of commit 4cc0fff). The
   decoupling adds nothing in the models: with its devices taken out of the extracted
   netlist (commit cb26ebe) the sleep bench reads 1.440 uA, because the kit's MOS models carry no gate
   tunnelling current (igcmod and igbmod are 0) and the capacitors' diffusions sit at the
   well's own potential. Open: the row holds, but the aim of 0.5 uA is further off.

Largest trim step at tt over 9% with the eight-tap line
   Cause: the sweep bench at tt reads 3.14, 3.41, 3.70, 4.01, 4.37, 4.73, 5.16 and
   5.59 GHz for codes 0 to 7, so the step from code 5 to 6 is 9.09% against 8.84% before
   the new stage. The spectral bins are 10 MHz apart, so one bin at 5 GHz moves a step by
   0.2%. Slow reads 8.66% (code 4 chosen, 4.08 GHz, span 1.72) and fast 9.50% from code 0
   to 1 (code 2 chosen, 4.03 GHz, span 1.85). Open with the fast step, in the bias chain's
   legs (``signoff sim signoff/barzel.toml sweep --corner tt -j 1``, and slow and fast, on
   commits 85bcfd9 and cb26ebe).

Every one sent a fourth cycle at fast in the rail bench
   Cause: with the first release's driver, VDDD and VSSD reach the driver's 1 pF of MIM
   decoupling through 1 nH each, and that supply rings at about 3.5 GHz after each burst.
   The 150 ohm pull-up passes the ring to the output node, so ANT carries about 55 mV of it
   for another 1.5 ns, above the cycle count's threshold of a quarter of the burst's peak.
   ``signoff sim signoff/barzel.toml rail --corner fast -j 1`` on commits 8943c30 and a696cc9
   counted 100 bad cycles in 100 ones (code 2, largest half-period error 37.8%, VDD at the
   line within 0.62% of its mean), against none at tt and slow. The same deck cut to ten ones at fast
   counted ten bad cycles, and none (13.1% half-period error) with the driver's two pins fed
   through 1 ohm alone while the line's pins kept their 1 nH. Open: the balanced driver
   brings its own decoupling between VDDD and VSSD, sized and damped against the bond wire.

Rail bench three to four times dearer than the pulses bench
   Cause: the rail row took 21 to 27 CPU minutes a corner on commit a696cc9 (``signoff sim``
   at tt, slow and fast, one at a time beside other runs, search included: 27.4 at tt,
   21.3 at slow and 25.3 at fast). On the deck cut to ten ones at tt, ngspice took 13442 time points
   with 1 nH on every pin, 6189 with the driver's pins fed through 1 ohm alone, and 5824 with
   no inductance, so nearly all of the extra cost is the driver's supply ring above, and the
   line's own rail with its decoupling adds about 6%. Gear integration took 18566 time points
   and was not kept. Open until the balanced driver and its decoupling land.

Rail bench ran past signoff's 30-minute time-out in CI
   Cause: in the full CI run every corner's rail bench ran beside the other benches and had
   not finished after 30 minutes, so rail_cycles and rail_droop gave no value and the run
   failed. Fix: the bench runs outside CI as ``make rail`` until the balanced driver, whose
   damped decoupling removes the ring that doubles its time points, lands, and its rows stand
   in the pending list.

Decoupling fingers made every time point about 20% dearer
   Cause: the first decoupling was four rows of 14 fingers each, and the extraction turns
   every finger into a device of its own, 56 more BSIM4 instances beside the macro's 372.
   The rail deck cut to ten ones at tt with its inductors removed took 115 s with them and
   93 s without them, at the same 5824 and 5818 time points (two runs side by side on a
   loaded machine). Fix: each row is one finger 60 um by 4 um turned along the row between
   two VDD rails, 11 rows and 11 devices for 2640 um2 of gate against 2688 um2. The same
   pair of runs then took 92.6 s against 88.7 s, and the rail excursion read 0.119% with
   either layout.

Rail bench skipped the power-up reset
   Cause: the rail bench still released PD at 2 ns, before the first falling edge of CLK, as
   every whole-circuit bench did before the power-up reset was added, so the reset never
   raised SLEEP and the trim latches could hold a code from the operating point instead of
   TRIM. Fix: the bench holds PD high until 20 ns and releases it as the pulses bench does.

Rail rows gated nothing while the bench ran outside CI
   Cause: the rail bench took 21 to 27 CPU minutes a corner and had run past signoff's
   30-minute time-out, so it ran only as ``make rail`` and its rows stood in the pending list.
   Fix: with KLU and a 200 ps cap between bursts (under the whole macro above) the bench took
   20.3, 17.6 and 17.2 CPU minutes at tt, slow and fast, search included, and it runs in CI
   again with its rows rail_cycles and rail_droop at every corner and a time-out of 45
   minutes. It read no bad cycle at tt and slow, 100 at fast from the ring described above
   (largest half-period error 37.0%), and a droop of 0.56, 0.47 and 0.61% (``signoff sim
   signoff/barzel.toml rail --corner tt|slow|fast -j 1``, tt and slow on the tree of commit
   f296aad and fast on that of commit 42fec20, each with the rail bench restored). The
   rail_cycles row stands in the pending list at fast. Most of the bench's cost is still the
   ring of the driver's supply, so it stays about three times dearer than the pulses bench
   until the balanced driver's damped decoupling lands.
