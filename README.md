# Barzel

Barzel is an impulse-radio UWB transmitter macro on SKY130 for a high-channel-count neural
recording implant. It sends on-off-keyed data at 100 Mb/s. Each one bit launches a single
rising edge down a current-starved delay line, and an edge combiner turns each pair of its
first seven taps into a pulse one stage delay wide, the three pulses two stage delays apart.
The driver has one output nfet for each pulse, and the three pull a shared node against a poly
resistor, so the pulses merge only at the output and each passes two gates after it is formed.
An on-chip MIM capacitor couples that node into the 50 ohm antenna as a three-cycle burst near
4 GHz. The driver runs from its own supply pins (VDDD, VSSD), and the line carries MOS
decoupling between VDD and VSS. The line's eighth tap (T7) and the dummy stage after it are in
place for the balanced, tapered driver of the plan, which is not in the macro yet. There is no
oscillator, so the macro draws only bias current between bursts and leakage in power-down. It
runs from the implant's 1.71 to 1.89 V LDO rail over 0 to 70 C. Power-down entry and release
are both counted in clock edges by the controller, so entry never cuts a burst.

```
                     TRIM[2:0]
                         |
                         v
 PD ----------------->+------+ TRIM_Q, SLEEP +-------------+
           CLK ------>| ctrl |-------------->| mirror_bank |<-----+
                      +------+               +-------------+      | VBN/VBP
                       |    |                  | VSN/VSP    +----------+
                       |    +-- SLEEP ---------|----------->| bias_ref |
                       | EN, SLEEP             |            +----------+
                       v                       v
 DATA -------------->  +----------+ LAUNCH +------------+ T0..T6 +---------------+ PULSE0..2 +--------+  ANT
 CLK --------------->  | launcher |------->| delay_line |------->| edge_combiner |---------->| driver |------> 50 ohm
                       +----------+        +------------+        +---------------+           +--------+
                                                                                          VDDD, VSSD
```

## Results

The datasheet, `doc/datasheet.rst`, gives every row at each corner with its source, and
describes the pins, the power-down sequence and the trim procedure. The figures below come from
the CI run of commit 47b8a44 on 2026-12-21 (`make test` on a clean clone with an empty HOME),
which ran `signoff run` on every configuration. Every whole-circuit bench simulates the delay
line, edge combiner and driver from their extracted layouts (capacitance only), the bias
reference, mirror bank and launcher from their schematics, and the controller as its
gate-level netlist of the kit's standard cells. Each trimmed bench searches the code whose
spectral peak is nearest 4.0 GHz among the codes that send a clean burst, at the corner's
process, 27 C and 1.8 V, and then runs at the corner's own supply and temperature. Typical is
tt, 1.8 V, 27 C; slow is ss, 1.71 V, 0 C with high resistors and capacitors; fast is ff,
1.89 V, 70 C with low ones.

![Burst at ANT at each corner](doc/bursts.png)

The plot shows the first one bit of the pattern at ANT at each corner, drawn by
`make datasheet` from the same run.

| Row of the specification | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Bit errors in the 100-bit pattern | 0 | 0 | 0 | 0 | pattern |
| Trim code chosen | | 3 | 4 | 2 | every trimmed bench |
| Spectral peak at ANT | 3.5 to 4.5 GHz | 4.02 GHz | 3.77 GHz | 4.08 GHz | spectrum |
| -10 dB bandwidth | at least 500 MHz | 2040 MHz | 1920 MHz | 2060 MHz | spectrum |
| Least peak-to-peak swing of 100 pulses | at least 150 mV | 320 mV | 281 mV | 342 mV | pulses |
| Missing or merged cycles in 100 pulses | 0 | 0 | 0 | 0 | pulses |
| Largest half-period error (aim 35%, gates nothing) | | 8.1% | 10.5% | 12.9% | pulses |
| Missing or merged cycles in ten pulses, 20 mismatch samples | 0 in every sample | 0 in all 20 (cycle rate 3.78 to 4.63 GHz, half-period error up to 17.3%) | | | mismatch |
| Power-down release to the first good burst | at most 40 ns | 35.4 ns | 35.6 ns | 35.3 ns | wakeup |
| Reference settling after a supply ramp and release | at most 40 ns | 10.9 ns | 11.2 ns | 7.3 ns | startup |
| Power-down current, clock running and clock stopped | at most 2 uA at fast | | | 1.436 and 1.435 uA | sleep |
| Average supply current, all ones | at most 1.6 mA at typical | 0.55 mA | 0.46 mA | 0.64 mA | pulses |
| Energy per pulse (stretch) | at most 8 pJ at typical | 9.84 pJ (missed) | 7.87 pJ | 12.06 pJ | pulses |
| Output below 960 MHz under the peak (stretch) | at least 25 dB | 9.1 dB (missed) | 9.7 dB | 9.3 dB | spectrum |
| Model carrier against the transistors | within 3% | 1.49% | 2.12% | 0.74% | model |
| Controller testbench around the model | 0 failures | 0 failures in 2770 checks over 296 bits | | | logic |
| Controller outputs unknown after reset | 0 | 0 | | | logic |
| Routed controller | no violation, no negative slack | 0 violations, setup slack 0.150 ns, hold slack 0.135 ns | | | flow |

Supply current and energy are rows at typical only, and the slow and fast figures are the
pulses bench's own at those corners. The wakeup bench releases PD just before and just after a
falling edge of CLK. The first good burst comes 26.5 to 26.8 ns after the early release and
35.3 to 35.6 ns after the late one, where the plan expects 25 and 35 ns plus the flight through
the line. The sleep bench's second macro has its clock stopped three periods after PD rises.

The spectrum bench also prints the margin under the indoor UWB mask's shape placed at the
peak. These figures gate nothing, and every band below 3.1 GHz is missed by the unipolar
burst of the present driver:

| Band | Mask under the peak | Typical | Slow | Fast |
|---|---|---|---|---|
| 0.96 to 1.61 GHz | 34 dB | -23.2 dB | -21.6 dB | -23.3 dB |
| 1.61 to 1.99 GHz | 12 dB | -3.4 dB | -3.0 dB | -3.2 dB |
| 1.99 to 3.1 GHz | 10 dB | -1.7 dB | -5.5 dB | -1.9 dB |
| above 10.6 GHz | 10 dB | +5.9 dB | +5.3 dB | +7.3 dB |

The configuration adds rows of its own:

| Own row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| trim_span, peak of code 7 over code 0 | at least 1.7 | 1.78 | 1.72 | 1.84 | sweep |
| trim_step, largest step between codes | at most 9% | 8.9% | 8.6% | 9.5% (open) | sweep |
| trim_codes, codes without a clean burst or a rising peak | 0 | 0 | 0 | 0 | sweep |
| trim_headroom, code chosen, one code of room at each end | 1 to 6 | 3 | 4 | 2 | sweep |
| model_trim_headroom, the model's own choice of code | 1 to 6 | 3 | 5 | 2 | model |
| carrier_drift, peak at each supply and temperature extreme against the trim point | at most 6% | 6.2% (open) | 7.8% (open) | 4.2% | spectrum |
| crossing_cycles, bad cycles of one burst at each extreme | 0 | 0 | 0 | 0 | spectrum |
| carrier_sigma, sigma over mean of the cycle rate over the 20 mismatch samples | at most 2.5% | 5.65% (open) | | | mismatch |
| entry_cut, clock periods after PD rises with a cut or stray burst | 0 | 0 | 0 | 0 | entry |
| stale_launch, bursts for a zero after release | 0 | 0 | 0 | 0 | wakeup |

The entry bench read 24 clean bursts after the ten rises of PD at each corner, with a least
swing of 319, 282 and 342 mV, a largest half-period error of 8.3, 10.6 and 12.8% among them,
and SLEEP at most 22.0, 22.8 and 21.5 ns after PD at typical, slow and fast.

carrier_drift is the worst of the four extremes (1.71 or 1.89 V, 0 or 70 C) at each process,
and every miss lies at 1.71 V and 0 C. The open rows stand in `signoff/pending` with their
best figures and reasons, and their attempts are recorded in `doc/failures.rst`, so the verdict
of `signoff/barzel.toml` is SIGNOFF OPEN. The delay line, edge combiner and driver
configurations end SIGNOFF PASS. All six planted faults were caught.

The rail bench (every supply pin through 1 ohm and 1 nH, 100 ones) runs in CI with its rows
rail_cycles and rail_droop, and took 18 minutes a corner, each on one core, with the present
driver in the CI run of commit d1fd2ec, whose circuits and decks are those of 47b8a44.
In the CI run of commit 47b8a44 it read no bad cycle at tt and slow and 100 at fast, where the
driver's 1 pF of decoupling rings against the bond wire after each burst and the pull-up passes
the ring to ANT as a fourth cycle, and a droop of VDD at the line of 0.56, 0.47 and 0.61% of
its mean. rail_cycles waits for the balanced driver (`signoff/pending`).

Outside CI, `make crossings` ran every block bench and the trimmed spectrum and pulses benches
at the crossings (`doc/crossings.rst`), and `make samples` ran 200 mismatch samples at tt with
none failing, cycle rate 3.63 to 4.78 GHz (`doc/mismatch.rst`). Both ran on the extracted
blocks of commit 2980f7e, before the controller's gates, the eight-stage line and synchronised
entry, and were not rerun on this tree. The crossings target now adds sf and fs at 27 C and
1.8 V and prints the low-band level and the mask margins.

## Model

The real-number model in `model/` is timed SystemVerilog that runs in Icarus. The bias, delay
line, edge combiner and driver take their parameters from block decks at the corner
(`benches/model/*.sp` and the driver's swing bench), each stage delay as a charge over the
starving current plus a fixed part. The controller's RTL (`rtl/ctrl.sv`) sits inside the model,
so EN, SLEEP and the held trim code come from the real logic. The model's launcher samples DATA
and EN on the falling edge of CLK, is cleared while SLEEP is high, and passes the next high half
of CLK, and the model's bias is off while SLEEP is high.
The model bench (`benches/model.tcl`) fits the model at each corner, reads its spectral peak by
the spectrum bench's method at the code that the transistors' trim search chose, and compares
it with the transistors' peak.

| Model bench figure | Typical | Slow | Fast |
|---|---|---|---|
| Trim code of the transistors' search | 3 | 4 | 2 |
| Model carrier at that code | 3.96 GHz | 3.69 GHz | 4.05 GHz |
| Transistors' carrier | 4.02 GHz | 3.77 GHz | 4.08 GHz |
| carrier_error_pct (row model_carrier, at most 3%) | 1.49% | 2.12% | 0.74% |
| Model swing | 319 mV | 278 mV | 343 mV |
| Model wake-up, later release phase | 35.3 ns | 35.4 ns | 35.3 ns |
| Model's own choice of code (row model_trim_headroom) | 3 | 5 | 2 |

These come from the CI run of commit 47b8a44. Both carriers are read by the spectrum deck's
own ngspice lines: the model's ANT window is played back as a PWL source through
`benches/spectrum_measure.spice`. The model also reads its own carrier at every code and picks
the code nearest 4.0 GHz as the search does. At slow it picks code 5, one above the
transistors, because its carrier lies 2.1% low. The planted fault
`tests/faults/mirror_width.patch` draws the mirror bank's VSP unit diode twice as wide, which
halves the starving current. With it the transistors' search at typical moves to code 7, which
still peaks at 4.13 GHz, and the model follows within 1.45% and picks code 7 too, so
model_trim_headroom fails (`signoff sim signoff/barzel.toml model --corner tt` on a copy of
commit d5a6848 with the patch applied). In the CI run the fault's model bench chose code 7 at
two corners and code 6 at the third, so the row failed and the fault was caught.

The logic bench (`tests/logic/ctrl_tb.sv`, run by `tests/logic/run.sh`) drives the model with
its typical parameters from `tests/cases/model_tt.args`, which `make model-args` writes from the
extracted blocks. It powers up with PD high for three clock periods, sends PRBS7 data that runs
in power-down too, releases PD at ten phases of CLK and raises it again at ten phases, writes a
new TRIM code 0.2 ns after each rise of PD and changes TRIM at random while the macro is awake.
Every half period of CLK is judged at ANT: a one sampled at the third falling edge after release
or later, up to the first falling edge after PD rises, must give exactly three cycles in the
high half that follows, each half period within 50% to 150% of the nominal half period of the
held code, and every other half period must be quiet, in power-down and before the first launch
allowed after release as well. Each burst, those sampled after PD rose included, must keep the
mean half period of the first burst of its wake within 4%, so a new code that reached a burst
still to come fails, and each new code must change the mean half period by the ratio of the
fitted stage delays within 2%. The controller's own checks cover EN at release and entry, SLEEP
after the second falling edge after PD rises, while CLK is low, and at once low when PD falls,
TRIM_Q changing only while SLEEP is high, and no clocked toggle while SLEEP is high. On commit
31720a2 (`signoff sim signoff/barzel.toml logic`) it made 2770 checks over 296 judged bits, 9 of
them ones sampled after PD rose (entry_ones), with no failure, and the reset test read no
unknown output over 20 samples taken after the three periods of the power-up reset. With the
planted fault `tests/faults/synchroniser_short.patch` applied to a copy of that tree, the bench
reads 13 failures: EN high after the first falling edge at each of the ten releases, and a burst
before the first allowed launch at three of them. With `tests/faults/sleep_raw_pd.patch`
applied, it reads 48 failures. The parameter file is not refitted in CI, so run `make
model-args` and commit the file after a change to the blocks or the fit.

Outside CI, `make model-prbs` sent 1000 bits of PRBS7 through the model fitted at typical on
commit b4cf587 with no bit error and a least swing of 316 mV (`doc/model_prbs.rst`). Its largest
half-period error is 28.1% against 8.7% on the transistors, an open fault of the model listed in
`doc/failures.rst`. `make model-sweep` on commit c3ef9e3 fitted the model at each process with
the four supply and temperature extremes and at the search point, and read its carrier at every
trim code (`doc/model_sweep.rst`). At the held code the model lies within 0.73 to 2.31% of the
transistors at all 15 cases, whose transistor peaks are those of `doc/crossings.rst`, and at the
search point it follows the transistors' sweep within 2.73% at every code. At 1.89 V and 70 C
the model's burst at code 7 collapses to a peak near 1 GHz at every process, while the
transistors read 5.43 to 6.40 GHz there with no bad cycle, so the record lists three misses.
The cause is listed in `doc/failures.rst` and stays open.

## Layout

The delay line, edge combiner and driver are drawn by Magic Tcl scripts in `layout/`, which
`make layout` runs. Each ends SIGNOFF PASS in its own configuration of kind analog, with zero
DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match in netgen, and its own
row on the extracted netlist (capacitance only) at tt, slow and fast:

| Block | Own row | Limit | Typical | Slow | Fast | Area |
|---|---|---|---|---|---|---|
| delay_line | tap_spread, spread of the two-stage tap intervals | at most 3% | 1.57% | 1.80% | 1.32% | 6401 um2 |
| edge_combiner | falling_pulses, pulses after a falling launch | 0 | 0 | 0 | 0 | 315 um2 |
| driver | swing into 50 ohm and 0.1 pF from three 125 ps pulses | at least 150 mV | 307 mV | 266 mV | 334 mV | 1414 um2 |

The three blocks take 0.0081 mm2 together, most of it the line's 20 pF of MOS decoupling. The
areas come from the CI run of commit ec2f067, the delay line's row from `signoff run
signoff/delay_line.toml` on commit a696cc9, and the combiner's and driver's rows, whose blocks
did not change, from the signoff runs of commit 83007b0. The delay line's row takes the
intervals over two stages, because each single interval alternates between a rising and a
falling edge. A dummy stage after stage 7 gives the last tap the same load as the others, and
the row covers every two-stage interval from T0 to T7. The planted fault
`tests/faults/tap_long_way.patch` routes T3 round the block and fails tap_spread at every
corner (24.4 to 24.7%).

![Drawn core](doc/layout.png)

Every whole-circuit bench simulates these three blocks from their extracted layouts, through
their layout keys in `signoff/barzel.toml`. Their schematics carry no estimated wire loads.

## Getting started

On a fresh machine of the project's kind, two commands do all the set-up:

```
bash .ci/setup && make     # install the packages and run the main job
bash .ci/run               # install the packages and pass the tests (make test)
```

`make` sends the 100-bit pattern through the whole macro at typical (tt, 1.8 V, 27 C), with
the delay line, edge combiner and driver extracted from their layouts, prints the bit errors
and writes a plot of one burst at ANT to `build/burst_tt.png`. `make test` runs the unit tests
of the project's measurement code, draws the layouts, synthesises the controller, runs
`signoff run` on every configuration in `signoff/` and writes the datasheet's tables and curves
from that run into `build/datasheet/`, which is what CI runs. On a clean clone of commit
47b8a44 with an empty HOME, `.ci/run` was green in 37.5 minutes and 175 CPU minutes (user
time) on 8 cores, the rail bench at every corner included, over the 30 minutes and 150 CPU
minutes aimed at (`signoff/pending`). The run of commit ec2f067, without the rail bench, had
taken 40.2 minutes and 242 CPU minutes. The saving comes from the KLU solver, a 200 ps
maximum step between bursts and a trim search that starts at each process's usual code.

Longer runs are make targets whose results are recorded in `doc/`, and the model's parameters
for the logic bench in `tests/cases/`:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | Every block bench and the trimmed spectrum and pulses benches at each process with the four supply and temperature extremes, at ss with low and ff with high passives, and at sf and fs, 27 C and 1.8 V | `doc/crossings.rst` |
| `make rail` | The rail bench at typical: 100 ones with every supply pin through 1 ohm and 1 nH | printed |
| `make samples` | 200 mismatch samples of the ten-pulse bench at typical (`COUNT=N` for fewer) | `doc/mismatch.rst` |
| `make layout-png` | The picture of the drawn blocks | `doc/layout.png` |
| `make datasheet` | The datasheet's tables and curves from the last `make signoff` in `build/signoff`, named by `RUN="..."` | `doc/datasheet.rst`, `doc/bursts.png`, `doc/spectrum.png`, `doc/trim.png` |
| `make model-args` | The model fit at typical, written as plusargs for the logic bench | `tests/cases/model_tt.args` |
| `make model-prbs` | `BITS` bits of PRBS7 (default 1000) through the model fitted at typical | `doc/model_prbs.rst` |
| `make model-sweep` | The model fitted at each process with the four supply and temperature extremes and at the search point, its carrier at every trim code, beside the transistors' sweep at the search point and their spectrum at the held code | `doc/model_sweep.rst` |

The crossings, samples and model targets simulate the delay line, edge combiner and driver from
their extracted layouts (`make extracted` runs `signoff extract` on them). The crossings and
samples targets run `JOBS` simulations at once, four at most (default 4), and `make model-sweep`
runs `MODEL_JOBS` (default 2). `make crossings CROSSINGS="--case ss-high-1.71V-0C --bench spectrum"` runs the
named cases and benches alone and prints their figures without touching `doc/crossings.rst`.

The project needs the sign-off command `signoff`, which is installed on the machine and is not
part of this repository. It simulates the project's benches at the corners of the locked
specification rows and judges each figure. Only its last line `SIGNOFF PASS` means signed off.
While any item stands in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | LDO rail, 1.71 to 1.89 V, for bias, line, combiner and logic |
| VSS | ground | |
| VDDD, VSSD | supply | Driver supply and return, the same rail, bonded separately |
| CLK | input | 100 MHz bit clock |
| DATA | input | One bit per clock period, changing just after CLK rises |
| PD | input | Power-down, high is asleep, sampled on the falling edge of CLK. Must be high at power-up and while TRIM changes, with CLK running for three periods after it rises. TRIM is taken only after those periods |
| TRIM2, TRIM1, TRIM0 | input | Carrier trim code TRIM[2:0], binary, decoded to seven thermometer legs |
| ANT | output | Burst after the coupling capacitor, into the 50 ohm antenna |

The launcher samples DATA on the falling edge of CLK and passes the next high half of CLK to
the delay line, so a one bit launches its burst on the rising edge half a period later. The
controller turns PD into SLEEP, which stops CLK at a static gate before any flip-flop, both in
the launcher and in the controller, clamps the bias and clears the launcher's flip-flop. The
first burst after release therefore always comes from a bit sampled after release.

The controller raises EN at the second falling CLK edge after release, and the launcher samples
it at the third, so the first burst leaves on the rising edge after the third falling edge: 25 ns
after release at the earliest phase and 35 ns at the latest. Bits sampled at the first two
falling edges send nothing. SLEEP falls at once when PD falls.

Entry is synchronised in the same way, so that it never cuts a burst. EN drops at the first
falling edge after PD rises, after the launcher has sampled it, so a one sampled at that edge
still sends its whole burst. SLEEP rises in the low half after the next falling edge, so the
clock gates cannot glitch. Its rise is delayed by three kit delay buffers, because the last
burst's line resets on that same edge, and clamping the bias under the travelling edge makes a
pulse at ANT. A PD edge within the setup time of a falling edge is taken one edge late, and
SLEEP then comes at the third falling edge after PD rises. You must therefore keep CLK running
for three periods after PD rises. Without them the bias stays on and the latches never take
TRIM.

TRIM passes through latches that are transparent only while SLEEP is high and hold the code
while the macro is awake. A code written just after PD rises never reaches a burst still to
come, and you must hold TRIM steady from the end of the three periods until release.

At power-up the controller's flip-flops start in any state, and the running clock resets them.
With PD high before the first falling edge, SLEEP rises just after the second falling edge, and
until then the bias may be on and a one on DATA may send a burst, so keep DATA low for the first
three periods. Every whole-circuit bench holds PD high for at least the first 20 ns for this
reset. With this timing the pattern bench at typical read no bit error over 105 judged bits, a
least swing of 318 mV and a largest half-period error of 8.3%, and the spectrum bench at typical
a peak of 4.05 GHz and a -10 dB bandwidth of 2056 MHz (`signoff sim signoff/barzel.toml pattern
--corner tt -j 1` and `spectrum --corner tt -j 1` on commits f97aaa2 and f5af7f2).

The sleep bench runs a second macro that wakes at 20 ns, takes PD 0.1 ns before a falling edge
and has CLK stopped low three periods later. At fast it draws 1.436 uA with the clock running
and 1.435 uA with it stopped, and the row takes the worse (the CI run of commit 47b8a44).

The trim code is chosen once for each die at 27 C and 1.8 V as the code whose spectral peak at
ANT is nearest 4.0 GHz among the codes that send a clean three-cycle burst, and it is then held
over supply and temperature. The benches do the same search at every corner with
`benches/trimmed.tcl`, walking toward 4.0 GHz from the code where each process landed (3 at
tt, 4 at ss, 2 at ff) until the peak passes it, which takes two simulations at the corners.

## Blocks

| Block | Source | Function |
|---|---|---|
| bias_ref | `xschem/bias_ref.sch` | Constant-gm beta multiplier with res_high_po, start-up kick, power-down clamps |
| mirror_bank | `xschem/mirror_bank.sch` | Starving biases VSN and VSP; TRIM decoded to seven legs, each sized for an even carrier step |
| delay_line | `xschem/delay_line.sch` | Input buffer, eight separate starved stages with buffered taps T0 to T7, a dummy stage after T7, and 11 rows of pfet MOS decoupling between VDD and VSS |
| edge_combiner | `xschem/edge_combiner.sch` | Three NAND2 on tap pairs, each with its own output inverter (PULSE0, PULSE1, PULSE2), and a dummy NAND2 on T6 |
| driver | `xschem/driver.sch` | Three lvt output nfets, one on each PULSE input, sharing the output node against a 150 ohm poly pull-up, 0.25 pF cap_mim_m3_1 coupling, 1 pF MIM decoupling |
| launcher | `xschem/launcher.sch` | SLEEP clock gate, falling-edge flip-flop cleared by SLEEP, launch gate |
| ctrl | `rtl/ctrl.sv` | Controller: clock gate on SLEEP, two-flop falling-edge synchroniser that drops EN at the first falling edge after PD rises and raises it at the second after release, SLEEP flip-flop set one falling edge after EN drops and cleared while PD is low, its rise delayed by three buffers, TRIM latches transparent while SLEEP is high. Synthesised onto sky130_fd_sc_hd cells by `make ctrl` |
| barzel_tx | `spice/barzel_tx.spice` | Top level |

Each analog leaf cell is an xschem schematic whose devices carry the reason for their size.
Every MOS has junction areas and perimeters. The schematics of the blocks not yet drawn carry
estimated wire loads, marked as such. The delay line, edge combiner and driver carry none,
because every whole-circuit bench simulates their extracted layouts. The netlists are written by xschem
during the build, once for simulation and, for the three drawn blocks, once more for LVS.

The controller is simulated as gates. `make ctrl` synthesises `rtl/ctrl.sv` with Yosys onto
the kit's sky130_fd_sc_hd cells (typical Liberty) into `build/ctrl/ctrl.v`, and
`flow/ctrl_spice.tcl` turns that netlist into `build/ctrl/ctrl.spice`, the subcircuit
`ctrl VDD VSS CLK PD TRIM2 TRIM1 TRIM0 EN SLEEP TRIM_Q2 TRIM_Q1 TRIM_Q0` followed by the kit's own
transistor netlists of the cells used. The kit's cell netlists carry no junction areas, so the
converter adds them to every MOS by the formulas of the kit's xschem MOS symbols, and it puts an
estimated wire load of 2 fF on every net a cell drives. The build stops when a generic cell is
left unmapped or when the clock path is not the one described below.

| Cell | Count | Use |
|---|---|---|
| sky130_fd_sc_hd__and2b_1 | 1 | Clock gate, CLK and not SLEEP |
| sky130_fd_sc_hd__dfrtn_1 | 3 | Falling-edge synchroniser of two stages, reset by SLEEP, and the SLEEP flip-flop, reset while PD is low |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | 3 | Delay of the SLEEP flip-flop's rise, instantiated in the RTL |
| sky130_fd_sc_hd__and2_0 | 1 | SLEEP, the flip-flop and its delayed copy |
| sky130_fd_sc_hd__nand2_1 | 1 | SLEEP inverted for the synchroniser's RESET_B |
| sky130_fd_sc_hd__clkinv_1 | 2 | PD inverted for the first stage's D, EN inverted for the SLEEP flip-flop's D |
| sky130_fd_sc_hd__nor2b_1 | 1 | Second stage's D, the first stage and not PD |
| sky130_fd_sc_hd__dlxtp_1 | 3 | TRIM latches, transparent while SLEEP is high |

The clock gate is mapped to and2b_1 by hand with SLEEP on A_N and CLK on B, the bottom of its
NAND stack. abc would choose nor2b_1, whose input inverter sits on CLK and would draw current on
every clock edge in sleep (`doc/failures.rst`). The build also checks that PD reaches the SLEEP
flip-flop's reset and no clock gate, clock pin or latch gate, that the three delay buffers are
there, and that SLEEP alone opens the latches. The flow marks the delay buffers dont_touch
(`flow/dont_touch.tcl`), because its resizer removes them as plain buffers otherwise. The stock
flow in `flow/` places and routes this same netlist (`build/ctrl/ctrl_flow.v`, the same cells
with TRIM and TRIM_Q kept as buses), so it skips its own synthesis, which had picked nor2b_1.
Placement and routing add three clkbuf_8 after the clock gate, hold buffers and buffers on PD,
TRIM, EN, SLEEP and TRIM_Q, never on CLK. The transistor benches simulate the netlist without
those buffers. The SDC asks SLEEP to settle within the low half of CLK after the falling edge
that launches it, because it gates the launcher's clock, and that path through the delay buffers
is the routed controller's worst setup path. `flow/run.sh` on the tree of commit 747e652 routed
it with 0 violations, a setup slack of 0.150 ns at the slow corner on that path and a hold slack
of 0.135 ns at the fast corner.

The block bench `ctrl_inverter` checks that the kit's cell netlists read right under the device
models, whose scale of 1u turns w=650000u into 0.65 um. At tt a clkinv_1 with a fan-out of four
switches in 63 ps falling and 69 ps rising. The block bench `ctrl_power` runs the controller and
the launcher on their own supplies. PD is released at 20 ns, after the power-up reset, and
raised again at 307 ns, 2 ns into the low half of CLK, with all ones on DATA and CLK and DATA
running throughout. The bench counts the edges of the controller's gated clock, its flip-flop
outputs (SLEEP's own included) and the launcher's gated clock from 1 ns after SLEEP rises, and
over the awake window the same count finds the gated clock's 40 edges. The trim code is checked
from 21 ns on, 1 ns after release, once SLEEP has opened the latches at power-up.

| ctrl_power figure | Budget | Typical | Slow | Fast |
|---|---|---|---|---|
| Controller awake (uA) | | 5.28 | 4.89 | 5.91 |
| Launcher awake (uA) | | 5.27 | 4.94 | 6.02 |
| Both awake (mA) | 0.03 at typical | 0.0105 | 0.0098 | 0.0119 |
| Controller asleep (uA) | | 0.0026 | 0.0022 | 0.0048 |
| Launcher asleep (uA) | | 0.0049 | 0.0027 | 0.135 |
| Both asleep (uA) | 0.3 at fast | 0.0075 | 0.0049 | 0.139 |
| Edges asleep: gated clock, flip-flops, launcher clock | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Release to EN, at the falling edge at 35 ns (ns) | | 15.46 | 15.67 | 15.37 |
| PD to EN low, at the falling edge at 315 ns (ns) | | 8.42 | 8.61 | 8.33 |
| PD to SLEEP, after the falling edge at 325 ns (ns) | | 20.01 | 20.81 | 19.60 |
| CLK when SLEEP rises (V) | | 0.000 | 0.000 | 0.000 |
| TRIM_Q differing from TRIM[2:0] = 5 | 0 | 0 | 0 | 0 |

SLEEP therefore rises 2.0, 2.8 and 1.6 ns after the falling edge at typical, slow and fast. The
ctrl_power figures come from `make block BENCH=ctrl_power CORNER=tt|slow|fast` on the tree of
commit 11fa0f4, and the ctrl_inverter figures from `make block BENCH=ctrl_inverter CORNER=tt` on
the tree of commit b68beab.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| pattern | PRBS7 pattern of 100 bits through the whole macro, trimmed | bit_errors |
| pulses | 100 consecutive ones, trimmed | bad_cycles, half_error_max_pct, vpp_min_mv, idd_avg_ma, energy_pj |
| spectrum | One isolated burst, trimmed. The deck pads its 10 ns window with zeros to 100 ns, transforms it with ngspice's `spec` at 10 MHz steps (no window function) and measures the figures with `meas` (`benches/spectrum_measure.spice`) | peak_ghz, bw10_mhz, below_960mhz_db, the mask margins, drift_pct, burst_bad_cycles |
| sweep | Every trim code at the search conditions | trim_code, trim_span, trim_step_max_pct, broken_codes |
| mismatch | Ten ones, 20 fixed-seed mismatch samples at typical, trimmed | bad_cycles, cycle_ghz, half_error_max_pct |
| wakeup | Release just before and just after a falling CLK edge; DATA high before sleep with a zero first after release | first_pulse_ns, wake_bit_errors, stale_bit_errors |
| entry | Ones on DATA, PD raised at ten phases of a one bit's period after the launch of the first burst of ten wakes, trimmed | cut_bursts, entry_bursts, entry_vpp_min_mv, entry_half_error_max_pct, sleep_delay_max_ns |
| startup | Supply ramped from 0 V in 10 us with PD high, then released | settle_ns |
| sleep | PD high with CLK and DATA running, and a second macro with CLK stopped three periods after PD rises, at fast | idd_ua (the worse of the two), idd_running_ua, idd_stopped_ua, stopped_sleep_ns |
| rail | 100 consecutive ones, trimmed, with every supply pin fed through 1 ohm and 1 nH | bad_cycles, rail_droop_pct |
| model | The model fitted from block decks at the corner and run in Icarus, against the transistors' spectral peak at the searched code, and the model's carrier at every code | carrier_error_pct, model_carrier_ghz, model_swing_mv, model_wakeup_ns, model_trim_code |
| logic | Reset test of `rtl/ctrl.sv`, and a self-checking testbench of ctrl inside the model in Icarus (`make logic`) | reset_unknowns, failures, checks, bits |
| flow | The stock OpenROAD flow on ctrl for sky130hd, timed alone at ss 100 C 1.60 V and ff -40 C 1.95 V with a 5% derate (`make flow`) | violations, setup_slack_ns, hold_slack_ns |

Every bench feeds VDD and VDDD through 1 ohm each from one source (the rail bench adds 1 nH
to every supply pin), drives CLK, DATA, PD and TRIM through 200 ohm with 100 ps
edges, and loads ANT with 50 ohm and 0.1 pF. Cycles are counted at ANT by `benches/burst.tcl`:
a one must give exactly three cycles in the high half of CLK after its launch, each half period
within 50% to 150% of 125 ps, the low half after it must be quiet, and a zero gives nothing.
The entry bench judges each clock period from the one in which PD rises until the next release
by the same test, and a period whose high half holds neither a clean three-cycle burst nor
nothing, or whose low half is not quiet, counts in cut_bursts (own row entry_cut, at most 0).
The bench fails when SLEEP does not rise after an entry, because that entry would go untested.
With the planted fault `tests/faults/sleep_raw_pd.patch` applied to a copy of commit 747e652,
the entry bench at typical reads one cut period, where PD rose 0.3 ns after the launching edge
(`signoff sim signoff/barzel.toml entry --corner tt -j 1`).
Block benches for each cell are in `benches/blocks` and run with
`make block BENCH=NAME CORNER=tt|slow|fast`.

Six planted faults are patches in `tests/faults/`, each applied by `signoff run` to a copy of
the tree, whose first lines say that it is a deliberate test bug:

| Fault | Slip | Row that must fail |
|---|---|---|
| `combiner_tap_late.patch` | The combiner pairs wired a tap late, in the schematic and the layout, so pulses answer a falling launch | falling_pulses (`signoff/edge_combiner.toml`) |
| `startup_leg_dead.patch` | The reference's start-up leg never conducts | reference_startup |
| `synchroniser_short.patch` | The controller's synchroniser one flop short | logic_bench |
| `sleep_raw_pd.patch` | SLEEP taken from the PD pin as well as from its flip-flop, so entry clamps the bias and clears the launcher at once | entry_cut |
| `mirror_width.patch` | The mirror bank's VSP unit diode drawn twice as wide, which halves the starving current; the trim hides it at typical, where code 7 still peaks at 4.1 GHz | model_trim_headroom |
| `tap_long_way.patch` | Tap T3 routed the long way round the drawn delay line | tap_spread (`signoff/delay_line.toml`) |

## Documents

- `doc/datasheet.rst`: the datasheet, a user guide with the figures of every row at each
  corner; its tables and curves are generated by `make datasheet` from a signoff run.
- `doc/design_review.rst`: the findings of the design reviews and the test that covers each.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/crossings.rst`: the table of the crossing runs, generated by `make crossings`.
- `doc/mismatch.rst`: the 200 mismatch samples, generated by `make samples`.
- `doc/model_prbs.rst`: the long PRBS run on the model, generated by `make model-prbs`.
- `doc/model_sweep.rst`: the model's carrier at every trim code over supply and temperature,
  generated by `make model-sweep`.
- `signoff/pending`: every row not yet met and every part not yet built, with the reason.
