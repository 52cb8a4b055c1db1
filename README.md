# Garvo

Garvo is a 2 Gb/s NRZ receive slice with a half-rate bang-bang clock and data recovery
loop, for the retimer chip of a short-reach optical module, on IHP SG13G2 at 1.2 V. It
takes a TIA's differential output over a flex-and-package trace and delivers a 16-bit word
at 125 MHz. The analog and clock blocks are hand-written ngspice subcircuits on the kit's
sg13_lv MOS, rsil and cap_cmim devices. The limiting amplifier cancels each stage's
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

The limiting amplifier is drawn (`layout/la.py`, 13,017 um2) and every bench simulates its
extraction, while the other blocks are schematics with estimated wire loads. Every figure
below comes from `signoff run signoff/garvo.toml` and `signoff run signoff/la.toml` as
`.ci/run` ran them in a fresh clone of commit 3118af1, and every CDR figure from the model.
The last column names the bench of that run. `signoff/pending` lists every row still open.
Energy is held at tt only, so its other columns are printed figures. The sampler's mismatch
run (20 fixed-seed samples) runs at every corner.

![Amplifier layout](doc/la_layout.png)

| Figure | Limit | tt | slow | fast | View | Run |
|---|---|---|---|---|---|---|
| Amplifier gain, pad to sampler input (dB) | at least 18 dB | 22.53 | 22.16 | 22.51 | extracted | la_ac |
| Amplifier -3 dB bandwidth (GHz) | at least 1.5 GHz (stretch 2.0) | 2.36 | 1.72 | 3.05 | extracted | la_ac |
| Amplifier peaking (dB) | at most 1.5 dB | 0.03 | 0.00 | 0.10 | extracted | la_ac |
| Factor by which every Miller capacitor can grow before 3 dB of peaking or ringing, and before 1.5 dB | at least 1.25 at 3 dB (own row) | 1.9, 1.7 | 1.9, 1.6 | 2.0, 1.7 | extracted | la_miller |
| Amplifier output offset with its loop closed, worst of 20 samples a corner (mV) | at most 30 mV (own row) | 4.9 | 7.1 | 3.8 | extracted | la_offset |
| Eye height at the data-sampler input (mV) | at least 120 mV | 447 | 445 | 445 | extracted amplifier, schematic | lane |
| Eye width at the data-sampler input (UI) | at least 0.6 UI | 0.95 | 0.95 | 0.95 | extracted amplifier, schematic | lane |
| PRBS7 bit errors, codes and trims from the logic | 0 | 0 | 0 | 0 | extracted amplifier, schematic | lane |
| PRBS7 bits compared (of 381 sent) | at least 254 | 313 | 314 | 315 | extracted amplifier, schematic | lane |
| Latency, pad to the 16-bit word, worst bit (UI) | at most 56 UI | 24.2 | 24.5 | 24.1 | extracted amplifier, schematic and RTL | lane |
| Energy per bit, every transistor block (pJ/bit) | at most 14 pJ/bit at tt | 7.47 | 4.75 | 11.69 | extracted amplifier, schematic | lane |
| Model eye height against transistors (error, %) | at most 20% | 0.9 | 2.1 | 0.4 | model and transistors | lane |
| clk_d against the transistor eye centre at the trained code (UI) | within 0.05 UI (own row) | -0.045 | -0.038 | -0.016 | extracted amplifier, schematic | lane |
| Decision delay implied by the lane's Alexander votes, less the model's aperture delay (ps) | within 4 ps (own row) | -1.4 | 2.0 | -3.3 | model and transistors | lane |
| Sampler offset after trim, worst of 20 samples (mV) | at most 12 mV | 4.9 | 5.4 | 5.1 | schematic | sampler |
| Sampler offset after trim, mean and sigma of 20 samples (mV) | printed (own rows) | -0.68, 1.81 | -0.73, 2.24 | -0.79, 1.96 | schematic | sampler |
| Sampler offset before trim, worst of 20 samples (mV) | printed | 16.9 | 16.1 | 17.9 | schematic | sampler |
| Sampler offset before trim, mean and sigma of 20 samples (mV) | printed (own rows) | 1.03, 8.99 | 1.08, 8.53 | 0.73, 9.21 | schematic | sampler |
| Trim reach from code 32 to codes 0 and 63, lowest of 20 samples (mV) | at least 60 mV (own rows, out of reach) | 58.6, 58.1 | 59.9, 59.6 | 58.4, 58.1 | schematic | sampler |
| Interpolator smallest step (deg) | above 0 deg | 3.90 | 4.29 | 2.72 | schematic | pi |
| Interpolator INL (deg) | at most 15 deg | 5.20 | 4.28 | 7.41 | schematic | pi |
| CDR error rate at +-300 ppm (log10) | at most -12 | below -12 | below -12 | below -12 | model | model |
| CDR error rate, 0.4 UIpp at 1 MHz and 300 ppm (log10) | at most -12 | below -12 | below -12 | below -12 | model | model |
| CDR lock from +-300 ppm and any of 16 phases (word clocks) | at most 2,000 (stretch) | 45 | 45 | 45 | model | model |
| Self-checking logic bench: cases run, failed checks | at least 6, 0 | 14, 0 | | | RTL | logic |
| Logic reset test: unknown outputs | 0 | 0 | | | RTL | logic |
| Logic after routing, worst setup slack with a 5% derate (ns) | at least 0 | | 0.063 | 1.302 | routed | flow |
| Logic after routing, worst hold slack with a 5% derate (ns) | at least 0 | | 0.324 | 0.118 | routed | flow |
| Logic after routing, route and antenna violations | 0, 0 | 0, 0 | | | routed | flow |

The amplifier's locked limits also hold two crossings of the slow process at 1.14 V, -20 C
with wcs passives and 110 C with bcs passives. There the extracted amplifier gives 20.71 and
18.72 dB, 2.31 and 1.92 GHz and at most 0.02 dB of peaking, and `signoff/la.toml` meets
every row at all five corners. The amplifier takes 1.4 times the bias core's current,
because the core's gm*R falls at those crossings (`doc/design_notes.rst`).

The model's error rates are Gaussian tails (printed as -1082, -1213 and -865 at 300 ppm)
far past where they mean anything, so we only claim that they lie below 1e-12. They
assume the voltage noise of a `.noise` run of the amplifier and its sources (2.87, 2.73
and 3.03 mV rms at the sampler input at tt, slow and fast) and the random jitter of the
interpolator and its converter's preamplifier (0.51, 1.00 and 0.28 ps rms), with each
sampler's threshold off by the sampler bench's trimmed sigma (1.81, 2.24 and 1.96 mV) and
each sampler deciding the model's aperture delay after its clock crossing (19.9, 22.1 and
15.1 ps, from the model's own sampler deck, timed at the sampler pins). Since commit
3ccc973 the model also carries the samplers' own noise, the jitter of the converter's CMOS
stages and the code-step jitter of clk_db and clk_eb, which bring the printed rates at 300
ppm to -1011, -1007 and -819 (model bench at tt, slow and fast on that commit, budget in
the design notes under "Noise and jitter budget in the model"). The model's loop dithers
0.16 to 0.19 UIpp with a peak phase error of 0.12 to 0.14 UI. At the trained code the
lane's transistor samplers cast 163 Alexander votes, 21%, 77% and 58% of them late, and
the decision delay that best separates them lies within 3.4 ps of the model's aperture
delay.

The project's own rows in the same run hold the clock path: clk_d to clk_e is 250.0 ps at
every corner in the lane, and with the code stepping every word clock (`pi_step`) clk_d
runs within 2% of 50% duty 1.4, 2.7 and 1.3 ns after the first bench clock edge, the worst
duty error of the four clocks is 0.9, 0.9 and 0.7%, clk_d to clk_db stays within 490.6 to
509.9 ps and clk_d to clk_e within 243.1 to 252.7 ps. At the slow corner moved to -20 C
(ss, 1.14 V) clk_d runs within 2% from 2.7 ns with a duty error of 1.0%. The 64-code walk
(`pi`) sees clk_d to clk_db at 515.4 ps in one cycle after a code step at tt, against 510
ps. That row stays pending as out of reach, with its three attempts in `doc/attempts/`.
The sampler trim reaches -62.1 / +61.8 mV or beyond at every corner and -61.7 / +61.1 mV
at the slow corner moved to -20 C (`sampler_codes`, with the bias block and the
amplifier's own common mode), the divider's 8 start states give the same word order at
every corner (`divider_states`), and the edge-vote runs, 8 codes early and 8 late at
tt, give every Alexander vote (30 each way) and every RTL word the expected sign. Runs
outside CI gave the same at slow and fast (`doc/design_review.rst`, L11). In the same run
signoff's fault runs caught all five planted faults in `tests/faults`. Two are slips in
the amplifier's layout script, each drawn again in the copy: swapped input labels fail
the model's error-rate rows, and stage 3's Miller capacitors on their own side fail the
bandwidth row in `signoff/garvo.toml` and LVS in `signoff/la.toml`. Trim bits 4 and 5
crossed at a sampler's steering switches put code 31 at +28 mV and fail `trim_code31`. A
turned Alexander vote fails the logic bench's failures row. That `.ci/run` took 35 minutes of wall time and
194 CPU minutes on 8 cores (29 and 166 in the run on 01b5b29, before the sampler's larger
mismatch bench, its planted fault and the lane's vote measurement). A second fresh-clone
run on 741466a, whose only change to a bench is a shared helper in `garvo/pi_phase.py`,
gave the same verdicts in 34 minutes and 205 CPU minutes, over the 200 CPU minutes that
CI may take, so the budget stands in `signoff/pending` (`ci_time`). The model and lane
benches each simulate their own block decks in their own folder and print each deck's CPU
seconds (about 180 to 300 a corner). At tt the lane bench also runs the two short
edge-vote lanes beside its main lane, on its own blocks and training.

Besides LOCK, the logic's STATUS register reports loss of lock, a dead input and each
sampler's calibration failure (`doc/registers.rst`). A slip
detector counts slip pairs (two equal data bits around an edge bit of the other value) and
sets the sticky LOSS_OF_LOCK bit, which drops LOCK, and LOCK needs two good windows in a
row. A window with fewer than 16 words carrying a data transition sets NO_TRANSITIONS.
Each calibration step ends on a clear majority of its decisions or is extended, and a
search that runs into the 2048-word time-out sets its sampler's CAL_FAIL bit. In the same
run the logic bench saw LOSS_OF_LOCK 320 word clocks into 1.2 UIpp at 1 MHz and 32 word
clocks into +5000 ppm and NO_TRANSITIONS with the far end silent, and a sampler deciding
at random timed out alone while the other three calibrated. Calibration took 1816 word
clocks in the plain calibration case, and the in-range cases ended locked with no slip
pair counted.

The logic goes through the kit's stock OpenROAD flow (`flow/run.py`, `make flow`) with
CORNERS slow and fast and a 5% derate, clk125 at 8 ns and the demultiplexer half-words
given 2 ns of setup and hold about clk125's edges. In that run it placed 5,788 cells in a
core of 180,656 um2 (die 218,411 um2) in 345 s of wall time and 560 CPU seconds on 4 cores.

![Routed logic](doc/flow_layout.png)

A short run proves no low error rate, and ngspice's devices are noiseless in transient.
The lane sends 381 PRBS7 bits and compares the ones left after the clocks have settled.
Its interpolator code and the four trims come from the logic: the lane characterises the
blocks at its corner for the model, runs `rx_logic` in Icarus around the model until
calibration is done and the loop has locked, and then runs the whole transistor deck with
that code (56, 15 and 3 at tt, slow and fast) and those trims (31 on every sampler, which
carry no mismatch in the lane). The transistor half-words are then replayed through the
RTL's 2:1 and word register for the latency.

Outside CI, `make corners` runs each block's shortest bench at four crossed corners
(slow and cold, fast and hot at the low supply, and passives against transistors both
ways). `doc/corners.rst` has the table. The converter and the trim DAC were mended for
ss, 1.14 V and -20 C, where the converter did not start and the trim range fell to +-53
mV, and rows at the slow corner moved to -20 C now hold both. The amplifier's gain was
mended there and at ss with low passives (20.71 and 18.72 dB). clk_d to clk_db leaves 490
to 510 ps on a code step at those two crossings, which stands out of reach with three
attempts in `doc/attempts/`. Under mismatch the trim reaches 58.1 mV at worst from code
32 against the 60 mV of its own rows, because the DAC reference copies the bias core and
iref into every sampler. Three attempts did not close it, and both cases are listed in
`signoff/pending`. `make code_steps` steps both interpolators through every code up and
down with skewed code pins (outside CI, about 22 CPU minutes a corner). It holds the
largest phase step in one cycle to 7.6, 7.7 and 9.1 degrees for clk_d at tt, slow and fast
and counts exactly 8 clk_d edges in every clk125 period (`doc/design_notes.rst`).

![Eye at the data-sampler input, tt](doc/eye_tt.png)
![Training trace at tt, from the logic bench](doc/training_tt.png)
![Channel loss](doc/channel_loss.png)

The eye plot is from an earlier lane run at tt (commit 21b9c87, schematic). The training
trace is `benches/logic.py train` on the committed typical-corner model parameters
(`model/params_tt.json`, written by `make params` on commit e0cd648 with the extracted
amplifier), drawn by `benches/plot_training.py` on commit f221f75: code and trims against
word clocks, RTL in Icarus around the model. The routed logic is drawn by `flow/plot.py`
from `make flow` on commit 6fb0439, whose figures equal those of the run above.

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
stdin, which is how the bringup bench serves it on the RTL. `bringup run` calibrates, locks,
freezes the loop and sweeps the interpolator one UI each side of the locked code, printing
a line a code on stderr. `bringup read ADDRESS` and `bringup write ADDRESS VALUE` make one
access.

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
| 9 | Shim protocol error |
| 10 | Lock lost after LOCK was read |
| 11 | The sweep stalled (CODE or the bit counter) |

![Bathtub of the bring-up tool against the statistical eye, tt](doc/bathtub_tt.png)

The bathtub is from `signoff sim signoff/garvo.toml bringup --corner tt` on commit 2c0249d
(RTL in Icarus around the model at the committed typical-corner parameters), drawn by
`benches/plot_bathtub.py` from the bench's `bathtub.json`. At 1e-3, with at least 10176
bits a code, the bathtub is 0.928 UI wide against 0.938 UI for the statistical eye at the
thresholds that calibration left. The four failure runs ended with statuses 3, 5, 7 and 8.
The bench took 58 CPU seconds.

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
| `doc/` | Design review, design notes, register map, crossed corners, attempts and plots |
