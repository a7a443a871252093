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

Whole macro
-----------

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

One mismatch sample of 20 still fails at tt
   Cause: its first gap at ANT is 61 ps against the 62.5 ps limit, from starving-current
   mismatch of about 20 ps a stage (3 sigma) and a first lobe stretched to 146 ps even at
   nominal. Open: larger starving devices with the mirror bank, or less first-lobe stretch in
   the driver.

Trim span and step both missed
   Cause: with current steps of 14% a code, a stage delay made of a fixed part and a part
   inverse to current cannot give a span of 1.7 with steps of 9% at most (a simple model caps
   the span near 1.65). Turning the keepers into a fixed parallel current evened the steps but
   cut the span to 1.5. Open: the mirror bank's code law must change.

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
   The generator alternates the gate contacts of a multi-finger device of 0.15 um length
   between both ends, so the stages with two, three and seven fingers keep a gate bar at
   each end and a spine that joins them over the device height. Their input nodes carry
   6.9 fF (stage3) and 11.5 fF (stage4). Only the single-finger first two stages have their
   pads facing the gap.

Six-interval spread dominated by the last stage
   Cause: stage 6 drives only its tap buffer, so the interval from T5 to T6 is about half
   of the others on the schematic as well (51 ps against 116 ps at tt), and single-stage
   intervals differ by 10 to 25 ps between rising and falling edges. Fix: the delay line's
   row takes the spread of the two-stage intervals T0 to T5, which cancels both.
