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

The figures below come from one run of `signoff run signoff/ellwakerx.toml` on commit 6ca8958
(2026-12-20), from the schematic (every block is hand-written SPICE with estimated wire loads;
nothing is drawn yet). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and
capacitors high) and ff_hot (1.98 V, 85 C, low).

| row | bench | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function: 125 kHz output at -55 dBm (uVp) | chain | at least 113 | 265.9 | 289.1 | 149.9 |
| sensitivity: lowest of 5 mismatch samples (uVp) | chain | at least 113 | 240.9 | 257.5 | 138.1 |
| output at -58 dBm, stretch (uVp) | chain58 | at least 113 | 133.3 | | |
| S11 at 868 MHz (dB) | s11 | at most -6 (-10 at tt, stretch) | -15.31 | -7.14 | -7.33 |
| output noise, 117 to 133 kHz, from .noise (uVrms) | noise | at most 75 | 66.45 | | |
| band-pass loop phase margin (deg) | loop | at least 55 | 68.1 | 75.8 | 62.0 |
| RF amplifier loop phase margin (deg) | rfloop | at least 45 | 87.1 | 86.2 | 87.6 |
| enable to ready (us) | wake | at most 100 | 58.5 | 58.5 | 57.5 |
| output baseline from ready, largest distance from final (uV) | wake | at most 50 | 0.018 | 0.087 | 0.020 |
| supply current when listening, bench reference excluded (uA) | wake | at most 18 | 17.30 | | |
| supply current in power-down, clock running (nA) | pd | at most 100 | | | 41.7 |

The project adds rows of its own, all met in the same run: the switched rail is at 0.998 of vdd
or more and the counter at zero when the synchroniser clear releases; the RF amplifier's current
and its output level stay within 0.0001% of their final values from ready onwards; fs_bias and
fs_bb stay below 1 uV and ready within 1 ppm of vdd in every listening bench; and every poly resistor makes
noise in the noise bench. Each fast-settle release moves det_p - det_n by 6.4 uV or less.

The whole run took 37 minutes on 8 cores, most of it in the 19 chain runs.

Rows that are not met, and the parts not built yet, are listed in `signoff/pending` with their
reasons.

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
