# Barzel

Barzel is an impulse-radio UWB transmitter macro on SKY130 for a high-channel-count neural
recording implant. It sends on-off-keyed data at 100 Mb/s. Each one bit launches a single
rising edge down a six-stage current-starved delay line, and an edge combiner turns the taps
into three pulses one stage delay wide and two stage delays apart. A tapered driver sends them
through an on-chip MIM capacitor into the 50 ohm antenna as a three-cycle burst near 4 GHz.
There is no oscillator, so the macro draws only bias current between bursts and leakage in
power-down. It runs from the implant's 1.71 to 1.89 V LDO rail over 0 to 70 C.

```
                                      TRIM[2:0]
                                          |
 PD ---+                                  v
       |      +----------+  VBN/VBP  +-------------+  VSN/VSP
       +----->| bias_ref |---------->| mirror_bank |-----------+
       |      +----------+           +-------------+           |
       |      +------+  EN                                      |
       +----->| ctrl |-------+  (ctrl not built: EN = not PD)   v
 CLK -------->+------+       v
 DATA -------------->  +----------+ LAUNCH +------------+ T0..T6 +---------------+ PULSE +--------+  ANT
 CLK, PD ----------->  | launcher |------->| delay_line |------->| edge_combiner |------>| driver |------> 50 ohm
                       +----------+        +------------+        +---------------+       +--------+
```

## Results at typical

Every figure below comes from the schematic (xschem netlists with estimated wire loads, no
layout), with the trim applied: each bench searches the code whose spectral peak is nearest
4.0 GHz at the corner's process, 27 C and 1.8 V, and then runs at typical. The run is the CI run
of `signoff run signoff/barzel.toml` on 2026-12-20 at commit 95d4d6b (28 minutes on 8 cores),
with the bench named in the last column. Typical is tt, 1.8 V, 27 C, except where the row names
another corner.

![Burst at ANT](doc/burst_tt.png)

The plot shows the first one bit of the pattern at ANT, from the same run (pattern bench at tt,
code 4), drawn by `doc/burst.gp`.

| Row of the specification | Limit | Figure | Bench |
|---|---|---|---|
| Bit errors in the 100-bit pattern | 0 | 0 | pattern |
| Spectral peak at ANT | 3.5 to 4.5 GHz | 4.00 GHz (code 4) | spectrum |
| -10 dB bandwidth | at least 500 MHz | 2050 MHz | spectrum |
| Least peak-to-peak swing of 100 pulses | at least 150 mV | 451 mV | pulses |
| Missing or merged cycles in 100 pulses | 0 | 0 | pulses |
| Missing or merged cycles in ten pulses, 20 mismatch samples | 0 in every sample | 1 bad cycle in sample 7, 0 in the other 19 (cycle rate 3.52 to 4.20 GHz) | mismatch |
| Power-down release to the first good burst | at most 40 ns | 15.6 ns | wakeup |
| Reference settling after a supply ramp and release | at most 40 ns | 11.8 ns | startup |
| Power-down current, fast, 1.89 V, 70 C | at most 2 uA | 0.66 uA at fast | sleep |
| Average supply current, all ones | at most 1.6 mA | 0.316 mA | pulses |
| Energy per pulse (stretch) | at most 8 pJ | 5.69 pJ | pulses |
| Output below 960 MHz under the peak (stretch) | at least 25 dB | 12.4 dB | spectrum |
| Model carrier against the transistors | within 3% | not built | model |
| Controller bench, reset test and flow | 0 failures, no negative slack | not built | logic, flow |

The same run meets the function, carrier, bandwidth, swing, cycle, wake-up and start-up rows at
slow and fast too:

| Row | Slow (ss, 1.71 V, 0 C) | Fast (ff, 1.89 V, 70 C) |
|---|---|---|
| Bit errors in the 100-bit pattern | 0 (code 6) | 0 (code 3) |
| Spectral peak | 3.70 GHz | 4.34 GHz |
| -10 dB bandwidth | 2469 MHz | 2203 MHz |
| Least swing | 353 mV | 527 mV |
| Wake-up | 16.9 ns | 15.4 ns |
| Reference settling | 11.5 ns | 7.6 ns |

At slow the first cycle of each burst is the weakest and longest: its first half period is
185.5 ps against the 187.5 ps limit of the cycle test (pattern bench at slow, CI run at commit
ee7503b), so that margin is about 1%.

The configuration adds three rows of its own. trim_span (the peak of code 7 over code 0, at
least 1.7) reads 1.69, 1.62 and 1.68 at tt, slow and fast, and trim_step (the largest step
between codes, at most 9%) reads 9.8%, 8.7% and 10.4%, so both are open. stale_launch (no burst
for a zero sent after release with DATA high before sleep) is 0 at every corner. The mismatch
row, the trim rows and the parts not built yet stand in `signoff/pending`, so the verdict is
SIGNOFF OPEN.

## Getting started

On a fresh machine of the project's kind, two commands do all the set-up:

```
bash .ci/setup && make     # install the packages and run the main job
bash .ci/run               # install the packages and pass the tests (make test)
```

`make` sends the 100-bit pattern through the whole macro at typical (tt, 1.8 V, 27 C), prints
the bit errors and writes a plot of one burst at ANT to `build/burst_tt.png`. `make test` runs
the unit tests of the project's measurement code and then `signoff run` on every configuration
in `signoff/`, which is what CI runs.

The project needs the sign-off command `signoff`, which is installed on the machine and is not
part of this repository. It simulates the project's benches at the corners of the locked
specification rows and judges each figure. Only its last line `SIGNOFF PASS` means signed off.
While any item stands in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | LDO rail, 1.71 to 1.89 V |
| VSS | ground | |
| CLK | input | 100 MHz bit clock |
| DATA | input | One bit per clock period, changing just after CLK rises |
| PD | input | Power-down, high is asleep. Must be high at power-up and while TRIM changes |
| TRIM2, TRIM1, TRIM0 | input | Carrier trim code TRIM[2:0], binary, decoded to seven thermometer legs |
| ANT | output | Burst after the coupling capacitor, into the 50 ohm antenna |

The launcher samples DATA on the falling edge of CLK and passes the next high half of CLK to
the delay line, so a one bit launches its burst on the rising edge half a period later. CLK is
stopped at a static gate on PD before any flip-flop. The launcher's flip-flop is cleared while
PD is high, so the first burst after release always comes from a bit sampled after release.

The trim code is chosen once for each die at 27 C and 1.8 V as the code whose spectral peak at
ANT is nearest 4.0 GHz, and it is then held over supply and temperature. The benches do the
same search at every corner with `benches/trimmed.tcl`.

## Blocks

| Block | Source | Function |
|---|---|---|
| bias_ref | `xschem/bias_ref.sch` | Constant-gm beta multiplier with res_high_po, start-up kick, power-down clamps |
| mirror_bank | `xschem/mirror_bank.sch` | Starving biases VSN and VSP; TRIM decoded to seven legs of geometric weight |
| delay_line | `xschem/delay_line.sch` | Input buffer, starved stage 0 and six separate starved stages with buffered taps |
| edge_combiner | `xschem/edge_combiner.sch` | Three NAND2 on tap pairs, dummy NAND2 on T6, NAND3 merge to PULSE |
| driver | `xschem/driver.sch` | Two inverters into an lvt nfet against a 150 ohm poly pull-up, 0.25 pF cap_mim_m3_1 coupling, 1 pF MIM decoupling |
| launcher | `xschem/launcher.sch` | PD clock gate, falling-edge flip-flop cleared by PD, launch gate |
| barzel_tx | `spice/barzel_tx.spice` | Top level, with EN made from PD until the controller exists |

Each leaf cell is an xschem schematic whose devices carry the reason for their size. Every MOS
has junction areas and perimeters, and each schematic carries estimated wire loads, marked as
such, until the block is drawn. The netlists are written by xschem during the build.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| pattern | PRBS7 pattern of 100 bits through the whole macro, trimmed | bit_errors |
| pulses | 100 consecutive ones, trimmed | bad_cycles, vpp_min_mv, idd_avg_ma, energy_pj |
| spectrum | One isolated burst, fft of a 100 ns window (10 MHz bins), every trim code swept | peak_ghz, bw10_mhz, below_960mhz_db, trim_span, trim_step_max_pct |
| mismatch | Ten ones, 20 fixed-seed mismatch samples at typical, trimmed | bad_cycles, cycle_ghz |
| wakeup | Release just before and just after a falling CLK edge; DATA high before sleep with a zero first after release | first_pulse_ns, wake_bit_errors, stale_bit_errors |
| startup | Supply ramped from 0 V in 10 us with PD high, then released | settle_ns |
| sleep | PD high with CLK and DATA running, at fast | idd_ua |

Every bench feeds VDD through 1 ohm, drives CLK, DATA, PD and TRIM through 200 ohm with 100 ps
edges, and loads ANT with 50 ohm and 0.1 pF. Cycles are counted at ANT by `benches/burst.tcl`:
a one must give exactly three cycles in the high half of CLK after its launch, each half period
within 50% to 150% of 125 ps, the low half after it must be quiet, and a zero gives nothing.
Block benches for each cell are in `benches/blocks` and run with
`make block BENCH=NAME CORNER=tt|slow|fast`.

## Documents

- `doc/design_review.rst`: the findings of the design reviews and the test that covers each.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `signoff/pending`: every row not yet met and every part not yet built, with the reason.
