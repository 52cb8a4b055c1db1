# Garvo

Garvo is a 2 Gb/s NRZ receive slice with a half-rate bang-bang clock and data recovery
loop, for the retimer chip of a short-reach optical module, on IHP SG13G2 at 1.2 V. It
takes a TIA's differential output over a flex-and-package trace and delivers a 16-bit word
at 125 MHz. The analog and clock blocks are hand-written ngspice subcircuits on the kit's
sg13_lv MOS, rsil and cap_cmim devices, except two sg13_hv_nmos devices in the bias
block's drain amplifier. The limiting amplifier cancels each stage's
gate-drain capacitance with cross-coupled negative Miller capacitors. The logic that
calibrates the samplers, closes the CDR loop and builds the word is synthesisable
SystemVerilog, and a Python model of the slice trains it.

```
 far end       flex + package    rx_pad        la                         sampler x4       demux14 x4     rx_logic (RTL)
 TIA 50 ohm -- RLGC ladder ----- pad, ESD ---- term - A1 - A2 - A3 --+-- d0   clk_d  ---- 1:4 --+        2:1, word register
 200 fF pads   3 dB at 1 GHz                  (negative Miller on   +-- e90  clk_e  ---- 1:4 --+- 8+8 -- CDR filter -- code (Gray)
 AC-coupled                                    every stage, offset  +-- d180 clk_db ---- 1:4 --+  @250   offset cal -- trims, cal
                                               loop A3 to A1)       +-- e270 clk_eb ---- 1:4 --+         PRBS7, registers

 bench I, Q 1 GHz --+-- pi (I, Q)  -- c2c -- clk_d, clk_db --+    clkdiv: clk500, clk250, clk125
                    +-- pi (Q, -I) -- c2c -- clk_e, clk_eb --+    from one reset chain
 bias: constant gm on rsil, vcm_ref replica       both pi take the same Gray code on clk125
```

## Results

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives the pins, registers and
operating conditions and every figure of every row at every corner, each marked model,
schematic or extracted with the run that made it. `make datasheet RUN="..."` writes it
from a run's sign-off outputs. The figures below come from the same run, `.ci/run` in a
fresh clone of commit 08f28c2 with an empty HOME: `signoff run signoff/garvo.toml` ended
SIGNOFF OPEN with only the rows of `signoff/pending` open and all five planted faults
caught, `signoff run signoff/la.toml` ended SIGNOFF PASS with its own two faults caught,
and the run took 29 minutes of wall time and 190 CPU minutes on 8 cores. The limiting
amplifier is drawn (`layout/la.py`, 17,434 um2) and every slice bench
simulates its extraction, while the other blocks are schematics with estimated wire loads.

![Amplifier layout](doc/la_layout.png)

| Figure | Limit | tt | slow | fast | View |
|---|---|---|---|---|---|
| Amplifier gain, pad to sampler input (dB) | at least 18 | 18.99 | 19.55 | 18.59 | extracted |
| Amplifier -3 dB bandwidth (GHz) | at least 1.5 (stretch 2.0) | 2.14 | 1.59 | 2.73 | extracted |
| Amplifier peaking (dB) | at most 1.5 | 0.00 | 0.00 | 0.01 | extracted |
| Eye at the data-sampler input, height (mV) and width (UI) | at least 120, 0.6 | 301, 0.95 | 323, 0.94 | 292, 0.95 | schematic, amplifier extracted |
| PRBS7 bit errors (bits compared of 381 sent) | 0 (at least 254) | 0 (311) | 0 (312) | 0 (313) | schematic, amplifier extracted |
| Latency, pad to the 16-bit word, worst bit (UI) | at most 56 | 34.2 | 34.6 | 34.1 | schematic and RTL |
| Energy per bit, every transistor block (pJ/bit) | at most 14 at tt | 7.11 | | | schematic, amplifier extracted |
| Model eye height against transistors (error, %) | at most 20 | 0.2 | 1.6 | 1.2 | model and schematic |
| Sampler offset after trim, worst of 20 samples (mV) | at most 12 | 6.1 | 6.4 | 4.9 | schematic |
| Sampler offset before trim, worst of 20 samples (mV) | printed | 22.6 | 21.1 | 24.1 | schematic |
| Interpolator smallest step and INL (deg) | above 0, at most 15 | 3.91, 5.20 | 4.22, 4.35 | 3.03, 7.20 | schematic |
| CDR estimated error rate at +-300 ppm, and with 0.4 UIpp at 1 MHz | below 1e-12 | met | met | met | model |
| Sinusoidal jitter tolerated at 1 MHz with 300 ppm at 1e-12 (UIpp) | at least 0.4 (own row) | 0.88 | 0.88 | 0.88 | model |
| CDR lock from +-300 ppm and any of 16 phases (word clocks) | at most 2,000 (stretch) | 45 | 43 | 48 | model |
| Bathtub of the bring-up code against the statistical eye at 1e-3 (UI) | within 0.0625 (own row) | 0.908, 0.902 | | | RTL around the model |
| Self-checking logic bench: cases run, failed checks | at least 6, 0 | 18, 0 | | | RTL |
| Logic after routing, worst setup and hold slack with a 5% derate (ns) | at least 0 | | 0.383, 0.073 | 1.438, 0.117 | routed |
| Decision instant from the transistor eye centre (UI) | within 0.025 (own row) | +0.008 | +0.011 | +0.009 | schematic, amplifier extracted |
| Supply current in the first 30 ns, peak and point-to-point rms (mA) | printed | 13.0, 0.024 | 9.3, 0.022 | 17.8, 0.024 | schematic, amplifier extracted |

Open rows (`signoff/pending`, with attempts in `doc/attempts/`). Out of reach after three
or four recorded attempts: clk_d to clk_db reaches 515.4 ps in one cycle after a code step
in the 64-code walk at tt against 510 ps, and a lone sampler whose input crosses within
0.05 ps of its flip point reaches a rail 804 ps after its clock at slow (940 ps at -20 C)
against 450 ps, because the StrongARM regenerates with a time constant of about 84 ps
there. For that reason an edge sampler's output is still between the rails at one of
about 650 retiming edges of the lane at tt and at slow, and every demultiplexer retimes
twice so that the data stay error-free. Unmet and not yet attempted: the decision delay
that the lane's votes imply at slow, where 96% of the votes fall on one side and give only
a bound, and the sampler threshold at code 32 at fast (-0.061 mV against 0). The
interpolator benches' CPU time and the clock spacing at two crossed corners outside CI are
recorded the same way.

![Eye at the data-sampler input, tt](doc/eye_tt.png)

The model states every source of noise and jitter it assumes, each from its own block
decks at the corner (the datasheet has the table): the amplifier's `.noise` (1.90, 2.03
and 1.86 mV rms at tt, slow and fast), the samplers' own noise (0.60, 0.65 and 0.58 mV,
an integration-phase estimate), the interpolator and converter preamplifier (0.51, 0.95
and 0.30 ps rms), the converter's CMOS stages and the sampler clock pins (0.63, 1.11 and
0.45 ps, a `.noise` estimate at each stage's switching point), and the code-step spread
of clk_db and clk_eb as dual-Dirac jitter (up to +19.3 ps). Its error rates are Gaussian
tails far past where they mean anything, so the loop's margin is given as the jitter it
tolerates: 5.6, 2.2, 0.88, 0.63 and 0.56 UIpp at 0.1, 0.3, 1, 3 and 10 MHz at tt, and
0.88 UIpp at 1 MHz at every corner. The logic bench sweeps the RTL loop around the model
the same way at +300 ppm (0.88 UIpp at 1 MHz, no checker error or slip in 39,984 bits a
point, so it bounds no rate below about 2.5e-5).

![Jitter tolerance on the model, tt](doc/jtol_tt.png)

A short run proves no low error rate, and ngspice's devices are noiseless in transient.
The lane sends 381 PRBS7 bits and compares the ones left after the clocks have settled.
Its interpolator code and the four trims come from the logic: the lane characterises the
blocks at its corner for the model, runs `rx_logic` in Icarus around the model until
calibration is done and the loop has locked, and then runs the whole transistor deck with
that code (57, 16 and 3 at tt, slow and fast) and those trims. The transistor half-words
are then replayed through the RTL's 2:1 and word register for the latency. At tt the lane
bench also runs two short lanes 8 codes early and 8 late beside the main lane, and every
Alexander vote (29 each way) and every replayed RTL word has the expected sign.

![Training trace at tt, from the lane bench's training run](doc/training_tt.png)

Besides LOCK, the logic's STATUS register reports loss of lock, a dead input, whether the
integral has taken up most of the frequency offset (SETTLED) and each sampler's
calibration failure (`doc/registers.rst`). LOCK needs two windows of 256 word clocks in a
row, each with at least 128 voting words and fewer than two slip pairs. The vote sum is no
part of it, because the votes stay one-sided for a whole window while the loop tracks slow
jitter without error. A slip detector counts slip pairs
(two equal data bits around an edge bit of the other value) and sets the sticky
LOSS_OF_LOCK bit, which drops LOCK. A window with fewer than 16 words carrying a data
transition sets NO_TRANSITIONS. Each calibration step ends on a clear majority of its
decisions or is extended, and a search that runs into the 2048-word time-out sets its
sampler's CAL_FAIL bit.

There are six planted faults in `tests/faults`, each a patch that signoff applies to a
copy. In the amplifier's own configuration a bias start-up switch that watches the wrong
node leaves the block at a few microamperes after power-up at three of five corners. In the
slice's: swapped input labels in the amplifier's layout script fail the model's error-rate
row at tt, stage 3's Miller capacitors on their own side fail the bandwidth row and LVS,
trim bits 4 and 5 crossed at a sampler's steering switches put code 31 at +28 mV, Gray
bits 0 and 2 crossed at the interpolator's code registers fail the model's tracking row at
tt (10^-1.4 against 10^-12 in a model run on commit 57a12ed), and a turned Alexander vote
fails the logic bench.

The logic goes through the kit's stock OpenROAD flow (`flow/run.py`, `make flow`) with
CORNERS slow and fast and a 5% derate, clk125 at 8 ns and the demultiplexer half-words
given 2 ns of setup and hold about clk125's edges. The word leaves a rising-edge register
after the generator's multiplexer, and every output has its own output delay in
`flow/constraint.sdc` (Logic registers, Pin timing).

![Routed logic](doc/flow_layout.png)

Outside CI, `make corners` runs each block's shortest bench at four crossed corners
(`doc/corners.rst`), and `make code_steps` steps both interpolators through every code up
and down with skewed code pins (about 22 CPU minutes a corner), holding the largest phase
step in one cycle to 7.6, 7.7 and 9.1 degrees for clk_d at tt, slow and fast.

![Channel loss](doc/channel_loss.png)

## Using it

The project needs these tools on the path: `signoff` (the sign-off command, see below),
ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout (the amplifier's layout
script), Magic and Netgen (which signoff runs for LVS and extraction), Icarus Verilog,
Verilator, Yosys (with `read_slang`), OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (the logic's flow), make, and Python 3.11 with numpy, scipy, matplotlib,
pytest, scikit-rf and cocotb (`requirements.txt`, with scikit-rf and cocotb pinned).

From a fresh clone:

```
make lane     # amplifier layout, block decks, model, logic and the whole lane at the typical corner
make test     # the Python tests: channel, PRBS, measurements, model, logic, flow reports, lane on stand-ins
```

`make lane` installs the Python packages, draws the amplifier into `build/layout/la.gds`
(every bench simulates its extraction), and ends with exit 0 when every lane row is met.
In a fresh clone of commit 0e8c9ae with an empty HOME it took 21 minutes of wall time and
23 CPU minutes at tt, on an 8-core machine shared with other runs, and ended with every
lane row met.
`make model` stops after the model. `make la_ac`, `make la_compression`, `make
sampler_codes`, `make divider_states`, `make pi` and `make pi_step` run one bench
(`CORNER=slow` or `CORNER=fast` picks another corner), drawing the amplifier first.
`LANE_EDGE_VOTES=1 make lane CORNER=slow` adds the edge-vote lanes to the lane at
another corner. `make rtl-lint`, `make rtl-synth` (which fails on any latch) and `make rtl-reset`
check the logic, and `make flow` takes it through the kit's OpenROAD flow into
`build/flow` and draws `doc/flow_layout.png`. `make params` writes `model/params_tt.json`
again from the extracted amplifier, `make corners` runs the crossed corners, `make
code_steps` the code-step deck, `make channel`
writes `channel/channel.sp` again from its generator, and `make plots` the channel's loss
plot.

## Bring-up

`make firmware` builds the C bring-up tool into `build/firmware/bringup` (C11, `-O2 -Wall
-Wextra -Werror`). It reaches the registers through a shim (`firmware/shim.h`), and every
access first passes the register map of `firmware/regmap.h`. The shim in
`firmware/shim_stdio.c` sends one text line an access on stdout and reads the reply on
stdin, which is how the bringup bench serves it on the RTL, and gives up on a reply after
500 ms. `bringup run` calibrates, locks, measures the far end's drift with the loop tracking,
and then sweeps the interpolator one UI each side of the loop's code. Every code is counted
in a frozen interval of its own, after which the loop follows the far end again, and the
tool refuses a sweep that drifts more than half a code an interval (Logic registers,
Bring-up sweep). It prints a line a code and the measured drift on stderr. `bringup read
ADDRESS` and `bringup write ADDRESS VALUE` make one access.

| Exit status | Meaning |
|---|---|
| 0 | Done |
| 2 | Command line not understood |
| 3 | Access outside the register map, refused before the bus |
| 4 | Bus error |
| 5 | Calibration time-out (STATUS polls, or CAL_TIMEOUT) |
| 6 | Calibration failure, a sampler beyond the trim range |
| 7 | Lock time-out |
| 8 | Dead input (NO_TRANSITIONS, random data at the lock time-out, or no error-free code) |
| 9 | Shim protocol error, or no reply within 500 ms |
| 10 | Lock lost after LOCK was read |
| 11 | The sweep stalled (CODE or the bit counter) |
| 12 | The far end drifts too far for the bathtub |

![Bathtub of the bring-up tool against the statistical eye, tt](doc/bathtub_tt.png)

The bathtub is from the bringup bench in the fresh-clone CI run on commit 08f28c2 (RTL in
Icarus around the model at the committed typical-corner parameters), drawn by
`benches/plot_bathtub.py` from the bench's `bathtub.json`. At 1e-3, with at least 10176
bits a code, the bathtub is 0.908 UI wide against 0.902 UI for the statistical eye at the
thresholds that calibration left. With the far end at +0.1 and +1 ppm the tool measured
0.13 and 1.01 ppm of drift and widths 0.020 and 0.021 UI from the statistical eye, and at
+100 ppm it refused the sweep with status 12 from its tracking probe (102.5 ppm). The four
failure runs ended with statuses 3, 5, 7 and 8. The bench took 154 CPU seconds.

## Sign-off

`signoff` judges the project against the specification's locked limits. `signoff run
signoff/garvo.toml` runs every bench at the typical, slow and fast corners and prints a
verdict as its last line. `signoff run signoff/la.toml` checks the drawn amplifier alone:
DRC, LVS, its extraction and its rows at the same corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending` with its reason. CI
(`.ci/run`) installs what it uses, runs `make test`, lints and synthesises the logic,
draws the amplifier (`make layout`), runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on `SIGNOFF FAIL` or
`SIGNOFF ERROR`.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One leaf block a file, and `rx_slice.sp`, which joins them |
| `layout/` | The amplifier's layout script (KLayout, the kit's PCells) |
| `rtl/` | `rx_logic` and its modules in SystemVerilog |
| `firmware/` | The C bring-up tool, its register map and its shim |
| `flow/` | The logic's OpenROAD flow script, its configuration and constraints, and its report reader |
| `model/` | Channel fit, statistical eye, bang-bang loop, half-word slice and the block decks that give its parameters |
| `benches/` | ngspice decks, the model and lane script (which also runs the edge-vote lanes), the logic bench, and plots |
| `channel/` | The channel generator and its generated ladder |
| `garvo/` | Measurements: PRBS stimulus, waveform reader, eye, bit alignment, energy, interpolator phase, Miller margin |
| `corners/` | The crossed corners, outside CI |
| `tests/` | pytest cases with inputs in `tests/cases/`, the cocotb bench in `tests/logic/`, planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations of the slice and of the drawn amplifier, the locked limits and the pending list |
| `doc/` | Datasheet and its generator, design review, design notes, register map, crossed corners, attempts and plots |
