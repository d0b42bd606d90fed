# ellwakerx

ellwakerx is an 868 MHz on-off-keyed wake-up receiver macro for SKY130 with 1.8 V devices. A
-55 dBm packet keyed on a 125 kHz subcarrier enters a 50 Ohm pin and leaves as at least
113 uVp of 125 kHz baseband for the chip's pattern correlator (2 MOhm in parallel with 10 pF).
The macro runs from 1.62 to 1.98 V over -20 to 85 C, draws under 18 uA when listening, and an
enable pin brings it out of power-down in a defined time. The reference current (1 uA) and the
1 MHz clock come from the chip.

The RF amplifier is a current-reuse pair (stacked NMOS and PMOS common-source devices sharing
one bias current, with resistive feedback) behind an LC match with an off-core inductor. A
weak-inversion PMOS follower detects the envelope against a replica, a two-stage Miller op-amp
in a non-inverting band-pass amplifies it by about ten, and a bias tree with power-down and
fast-settle switches feeds every block. A synthesised sequencer on a switched rail holds
fast-settle for a counted number of clock cycles after enable and then raises ready.

The detector and the band-pass amplifier are drawn by klayout.db scripts (`layout/`), clean in
the kit's KLayout DRC deck, Magic's full rules and LVS, and every bench of the macro simulates
them from their extracted layout. The match, the RF amplifier, the bias tree and the
always-on control are schematics with estimated wire loads, and so are the routes between
blocks.

| wur_det | wur_bbamp |
|---|---|
| ![wur_det layout, 101 by 34 um](doc/pictures/wur_det.png) | ![wur_bbamp layout, 191 by 237 um](doc/pictures/wur_bbamp.png) |

The pictures are made by `make pictures` (`layout/picture.py`) from the built layouts.

```
          56 nH (Q 10)                                wur_det                      wur_bbamp
rf_in --[ wur_match ]-- lna_in --[ wur_lna ]-- lna_out --Cc--+-- detector --- det_p ----(+)\
          series C,         current reuse,                    Rg                             >-- out
          tank to DC block  Rf self-bias           vb -------+-- replica ---- det_n --R1-C1--(-)/
                                                                                  R2 from out
iref --[ wur_bias ]-- nb, pb, vb to every block, power-down and fast-settle switches
en ----+-- wur_aon: pd, header, rail_good, clock gate, isolation ------------> every block
clk ---+-- wur_seq on the switched rail ---------------------------------------> fs_bias, fs_bb, ready
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | input | 868 MHz, 50 Ohm, no DC path to the amplifier |
| out | output | baseband to the correlator, DC level near det_p |
| en | input | enable, active high; low is power-down |
| clk | input | 1 MHz clock, may run in power-down |
| iref | input | 1 uA sunk into the macro, opened in power-down, not counted in the supply current |
| ready | output | high once the output baseline has settled, low whenever en is low |

## Results

The extracted figures below come from the CI run of commit 19c6e61 (2026-12-21): `.ci/run`
in a clean clone, which runs `signoff run` on `signoff/ellwakerx.toml`, `signoff/wur_det.toml`
and `signoff/wur_bbamp.toml`. In them wur_det and wur_bbamp are simulated from their extracted
layouts (Magic extractions with parallel units merged, by `layout/extract.py`; wur_bbamp's own
configuration uses the sign-off's full extraction), and every other block from its
schematic with estimated wire loads. The schematic figures beside them come from
`signoff sim` with `--schematic` on the same circuits and benches (commit 19c6e61; benches
at each corner, no mismatch samples). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors
high) and ff_hot (1.98 V, 85 C, low).

| row | bench | limit | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| function: 125 kHz output at -55 dBm (uVp) | chain | at least 113 | extracted | 319.7 | 346.9 | 183.6 |
| | | | schematic | 415.1 | 453.4 | 235.3 |
| sensitivity: lowest of 5 mismatch samples (uVp) | chain | at least 113 | extracted | 287.4 | 307.1 | 167.3 |
| output at -58 dBm, stretch (uVp) | chain58 | at least 113 | extracted | 160.3 |  |  |
| | | | schematic | 208.2 |  |  |
| S11 at 868 MHz (dB) | s11 | at most -6 (-10 at tt, stretch) | extracted | -15.4 | -7.16 | -7.33 |
| | | | schematic | -15.5 | -7.19 | -7.34 |
| output noise, 117 to 133 kHz, from .noise (uVrms) | noise | at most 75 | extracted | 68.6 |  |  |
| | | | schematic | 68.6 |  |  |
| band-pass loop phase margin (deg) | loop | at least 55 | extracted | 67.1 | 74.8 | 60.9 |
| | | | schematic | 68.5 | 76.3 | 62.5 |
| band-pass loop phase margin, wur_bbamp alone (deg) | bbloop | at least 55 | extracted | 67.4 | 75.2 | 61.2 |
| | | | schematic | 68.5 | 76.3 | 62.5 |
| RF amplifier loop phase margin (deg) | rfloop | at least 45 | extracted | 86.7 | 85.9 | 87.3 |
| | | | schematic | 87.0 | 86.2 | 87.6 |
| front-end conversion, det_p - det_n drop (uV) | detconv | at least 20 | extracted | 53.4 | 59.1 | 30.5 |
| | | | schematic | 69.2 | 77.0 | 39.2 |
| enable to ready (us) | wake | at most 100 | extracted | 58.5 | 58.5 | 57.5 |
| | | | schematic | 58.5 | 58.5 | 57.5 |
| output baseline from ready, largest distance from final (uV) | wake | at most 50 | extracted | 0.0652 | 0.417 | 0.0319 |
| | | | schematic | 0.0177 | 0.21 | 0.0207 |
| RF amplifier current from ready, largest distance from final (%) | wake | at most 5 | extracted | 7.9e-05 | 4.8e-05 | 8.8e-05 |
| | | | schematic | 8e-05 | 4.9e-05 | 8.8e-05 |
| lna_out level from ready, largest distance from final (%) | wake | at most 5 | extracted | 2.1e-05 | 1.1e-05 | 3.5e-05 |
| | | | schematic | 2.4e-05 | 1.3e-05 | 4e-05 |
| supply current when listening, bench reference excluded (uA) | wake | at most 18 | extracted | 17.3 |  |  |
| | | | schematic | 17.3 |  |  |
| supply current in power-down, clock running (nA) | pd | at most 100 | extracted |  |  | 41.8 |
| | | | schematic |  |  | 41.8 |

The project adds rows of its own, all met in the same run: the switched rail is at 0.999 of vdd
or more and the counter at zero when the synchroniser clear releases, fs_bias is held 30.8 us or
more from the clear's release (at least 30, the sequencer's count), fs_bias and fs_bb stay
below 1 uV and ready within 1 ppm of vdd in every listening bench, and every poly resistor
makes noise in the noise bench. The row added after that run, the clock gate's enable at
least 20 ns after the clear's release, read 44.3, 60.1 and 36.3 ns at tt, ss_cold and ff_hot
in the CI run of commit 3bc88b1 (35 minutes, exit 0). The planted faults (a shared n-well under the follower row
in wur_det's layout script, and a series capacitor in the match drawn a tenth of its width)
are caught by LVS and by the S11 row.

The 30-sample mismatch record at ff_hot, the convergence check at every corner and the
crossings are in `doc/design_notes.rst` and `doc/crossings.rst`. Every row is met at the
crossings; the wake bench's miss at ff devices, 1.62 V and 85 C was mended in the clock gate
of wur_aon (review case S3).

The CI run took 34 minutes on 8 cores and 223 CPU-minutes (`/usr/bin/time`). The 19 chain
runs (14 us at a 60 ps step) took 8.5 to 9.6 minutes each, eight at a time in three waves
beside wur_det's three detconv runs (12 to 13 minutes each), and the three wake runs, 14.5 to
15 minutes each, started with the third wave and ended the run. The time is discussed in
`doc/design_notes.rst`.

## Set-up

The tools are ngspice, Magic, Netgen, KLayout with its Python module, Yosys (with read_slang),
Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command.
Only a `signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the pending list.

Build the sequencer's netlists, the two drawn blocks and their merged extractions:

    make seq layout

Run the chain at tt and print its 125 kHz amplitude (`vout_uvp`):

    make chain

Run the tests of the measurement and extraction scripts:

    python3 -m pytest -q tests

`make signoff` runs the macro's sign-off. `.ci/run` builds everything and runs the sign-off
of every configuration in `signoff/`. Three longer records are make targets outside CI, each
written up in `doc/` with the run that made it:

| target | what it runs |
|---|---|
| `make converge` | the chain at tt, ss_cold and ff_hot against half the time step and reltol ten times tighter; fails if the amplitude moves by 0.3 dB or more |
| `make crossings` | s11, rfloop, loop, wake, pd, detconv and chain at the crossings of the specification's ranges (`crossings/ellwakerx_crossings.toml`); the slow and cold crossing is ss_cold, which the sign-off runs |
| `make mismatch` | the chain and the loop bench at ff_hot with 30 fixed-seed mismatch samples (`mismatch/ellwakerx_mismatch.toml`) |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `ellwakerx.spice` |
| `layout/` | the klayout.db scripts of wur_det and wur_bbamp, the merged extraction and the layout picture |
| `rtl/` | the sequencer in SystemVerilog |
| `synth/` | Yosys scripts and the scripts that turn their output into SPICE and XSPICE netlists |
| `benches/` | ngspice decks, one a bench |
| `analysis/` | amplitude fit, settling fit, noise listing and convergence check |
| `tests/` | pytest cases; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations (the macro, and each drawn block), the specification's limits and the pending list |
| `crossings/`, `mismatch/` | configurations of the records outside CI, which include the macro's |
| `doc/` | design review, design notes, crossings record and layout pictures |

The listening benches (chain, chain58, s11, noise, loop, rfloop, detconv, bbloop) replace the sequencer's
standard cells by an event-driven XSPICE model of the same RTL with its flip-flops preset to the
listening state (`build/seq/wur_seq_listening.spice`, made by `make seq`). The wake and
power-down benches simulate the synthesised standard cells.
