# Garvo

Garvo is a 2 Gb/s NRZ receive slice with a half-rate bang-bang clock and data recovery
loop, for the retimer chip of a short-reach optical module, on IHP SG13G2 at 1.2 V. It
takes a TIA's differential output over a flex-and-package trace and delivers a 16-bit word
at 125 MHz. The analog and clock blocks are hand-written ngspice subcircuits on the kit's
sg13_lv MOS, rsil and cap_cmim devices. The limiting amplifier cancels each stage's
gate-drain capacitance with cross-coupled negative Miller capacitors.

```
 far end       flex + package    rx_pad        la                         sampler x4       demux14 x4
 TIA 50 ohm -- RLGC ladder ----- pad, ESD ---- term - A1 - A2 - A3 --+-- d0   clk_d  ---- 1:4 --+
 200 fF pads   3 dB at 1 GHz                  (negative Miller on   +-- e90  clk_e  ---- 1:4 --+-- 16 bits
 AC-coupled                                    every stage, offset  +-- d180 clk_db ---- 1:4 --+   at 250 MHz
                                               loop A3 to A1)       +-- e270 clk_eb ---- 1:4 --+   (to the logic)

 bench I, Q 1 GHz --+-- pi (I, Q)  -- c2c -- clk_d, clk_db --+    clkdiv: clk500, clk250, clk125
                    +-- pi (Q, -I) -- c2c -- clk_e, clk_eb --+    from one reset chain
 bias: constant gm on rsil, vcm_ref replica       both pi take the same Gray code on clk125
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads, no
extraction), from `signoff run signoff/garvo.toml` as `.ci/run` ran it in a fresh clone
of commit 21b9c87. The last column names the bench of that run. Nothing is drawn yet, and the logic and the model are
not built, so no figure comes from an extracted layout or the model. `signoff/pending`
lists every row still open. Energy is held at tt only, and the divider sweep runs at tt
only, so their other columns are printed figures or runs outside CI.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Amplifier gain, pad to sampler input (dB) | at least 18 dB | 18.69 | 18.43 | 19.12 | la_ac |
| Amplifier -3 dB bandwidth (GHz) | at least 1.5 GHz (stretch 2.0) | 2.26 | 1.73 | 2.80 | la_ac |
| Amplifier peaking (dB) | at most 1.5 dB | 0.0 | 0.0 | 0.0 | la_ac |
| Amplifier compression at 100 mVppd input (dB) | printed | 1.67 | 1.72 | 1.41 | la_compression |
| Eye height at the data-sampler input (mV) | at least 120 mV | 289 | 278 | 318 | lane |
| Eye width at the data-sampler input (UI) | at least 0.6 UI | 0.97 | 0.95 | 0.97 | lane |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | lane |
| PRBS7 bits compared (of 381 sent) | at least 254 | 314 | 313 | 315 | lane |
| Energy per bit, every transistor block (pJ/bit) | at most 14 pJ/bit at tt | 6.28 | 4.05 | 9.94 | lane |
| clk_d to clk_e delay at the sampler pins (ps) | 250 ps +- 10 ps | 246.6 | 244.4 | 247.6 | lane |
| Interpolator smallest step (deg) | above 0 deg | 4.06 | 4.37 | 3.76 | pi |
| Interpolator INL (deg) | at most 15 deg | 4.28 | 3.73 | 5.48 | pi |
| Sampler threshold, trim code 0 / 63 (mV) | -60 / +60 mV or beyond | -61.3 / +61.0 | -61.8 / +62.3 | -64.6 / +63.5 | sampler_codes |
| Divider start states with a different word order (8 starts) | 0 | 0 | not in CI | not in CI | divider_states |

The lane sends 381 PRBS7 bits and compares the ones left after 64 settling bits and the
bits still in flight. A short run proves no low error rate, and ngspice's devices are
noiseless in transient. Until the logic exists, the lane's interpolator code comes from
its own search on transistors (the phase of every code at the data-sampler pin against
the centre of the data eye), and the four sampler trims sit at their centre code 32. In
that run the search chose codes 20, 40 and 61 at tt, slow and fast, and the data clock
landed within 0.03 UI of the eye centre at every corner.

![Eye at the data-sampler input, tt](doc/eye_tt.png)
![Channel loss](doc/channel_loss.png)

## Using it

The project needs these tools on the path: `signoff` (the sign-off command, see below),
ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, make, and Python 3.11 with numpy,
matplotlib and pytest (`requirements.txt`).

From a fresh clone:

```
make lane     # the whole lane at the typical corner, through signoff sim (about 25 min)
make test     # the Python tests: channel, PRBS, measurements and the lane bench on stand-ins
```

`make la_ac`, `make la_compression`, `make sampler_codes`, `make divider_states` and
`make pi` run one bench (`CORNER=slow` or `CORNER=fast` picks another corner).
`make channel` writes `channel/channel.sp` again from its generator, and `make plots` the
channel's loss plot.

## Sign-off

`signoff` judges the project against the specification's locked limits. `signoff run
signoff/garvo.toml` runs every bench at the typical, slow and fast corners and prints a
verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending` with its reason. CI
(`.ci/run`) installs what it uses, runs `make test`, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending`, and fails on `SIGNOFF FAIL` or
`SIGNOFF ERROR`.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One leaf block a file, and `rx_slice.sp`, which joins them |
| `benches/` | ngspice decks, the lane bench (`lane.py`) and the eye plot |
| `channel/` | The channel generator and its generated ladder |
| `garvo/` | Measurements: PRBS stimulus, waveform reader, eye, bit alignment, energy, interpolator phase |
| `tests/` | pytest cases, with inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design notes and plots |
