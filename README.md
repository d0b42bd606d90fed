# ellwakerx

ellwakerx is an on-off-keyed wake-up receiver macro for SKY130 with 1.8 V devices, with an
868 MHz and a 433.92 MHz band. A -55 dBm packet keyed on a 125 kHz subcarrier enters the
band's 50 Ohm pin and leaves as at least 113 uVp of 125 kHz baseband for the chip's pattern
correlator (2 MOhm in parallel with 10 pF). The macro runs from 1.62 to 1.98 V over -20 to
85 C, draws under 18 uA when listening in either band, and an enable pin brings it out of
power-down in a defined time. Each band's tank inductor is a board part between two pins of
the macro, and a three-bit trim, set per part and band by the chip, centres the selected
band's tank. A band pin, changed only in power-down, selects the band. The reference current
(1 uA) and the 1 MHz clock come from the chip.

Each band's RF amplifier is a current-reuse pair (stacked NMOS and PMOS common-source devices
sharing one bias current, with resistive feedback) behind an LC match whose inductor sits on
the board. Each band has its own weak-inversion PMOS follower, and the two followers share
det_p, its current source and its capacitor, where the envelope is detected against a
replica. The idle band's amplifier header is off and its follower's gate returns to vdd, which
cuts it off. A two-stage op-amp with indirect (common-gate) compensation in a non-inverting
band-pass amplifies the envelope by about nine, and a bias tree with power-down and
fast-settle switches feeds every block. A synthesised sequencer on a switched rail holds
fast-settle for a counted number of clock cycles after enable and then raises ready.

The detector and the band-pass amplifier are drawn by klayout.db scripts (`layout/`), clean in
the kit's KLayout DRC deck, Magic's full rules and LVS, and every bench of the macro simulates
them from their extracted layout. The match with its pad and ESD estimates and the trim, the
RF amplifier, the bias tree and the always-on control are schematics with estimated wire
loads, and so are the routes between blocks. Every bench puts the board around the RF pins
(`benches/board.inc`): a 50 Ohm source at each band's RF pin, 1 nH of bond and package at
each RF pin, the 38 nH inductor with Q 10 at 868 MHz and the 104 nH inductor with Q 10 at
433.92 MHz.

| wur_det | wur_bbamp |
|---|---|
| ![wur_det layout, 113 by 34 um](doc/pictures/wur_det.png) | ![wur_bbamp layout, 191 by 232 um](doc/pictures/wur_bbamp.png) |

The pictures are made by `make pictures` (`layout/picture.py`) from the built layouts.

A Verilog-A envelope model (`model/ellwakerx_env.va`, compiled by OpenVAF) reproduces the
listening macro's output from the carrier's envelope. Its parameters are fitted at each
corner and band from transistor benches of the whole listening macro, and the sign-off
compares it with the transistor chain at -55 dBm in both bands. The sequencer has a self-checking Icarus testbench and a
reset test, and goes through the stock OpenROAD flow on sky130hd. The datasheet
(`doc/datasheet.rst`) gives the electrical characteristics, the power-down and wake-up
procedure and the model.

```
                   board: 38 nH (Q 10)
              ind_tank ---LLL--- ind_cold                       wur_det                      wur_bbamp
                  |                 |
rf_in  --[ wur_match ]-- lna_in --[ wur_lna ]------ lna_out -----Cc--+-- follower 868 --+
          series C, pads,   current reuse,                         Rg to vb or vdd       |
          trim, 20 pF block Rf self-bias                                                 +- det_p --(+)\
rf_433 --[ wur_match ]-- lna_in_433 --[ wur_lna ]-- lna_out_433 -Cc--+-- follower 433 --+             >-- out
          (433 values)  |                                          Rg to vb or vdd                   |
              ind_tank_433 ---LLL--- ind_cold_433    vb -------------+-- replica ------- det_n --R1-C1--(-)/
                   board: 104 nH (Q 10)                                                   R2 from out
trim2..0 --> both matches
iref --[ wur_bias ]-- nb, pb, vb to every block, power-down and fast-settle switches
en ----+-- wur_aon: pd, header, rail_good, clock gate, isolation, band select -----> every block
band --+   sel_868, sel_433: which header and which Rg return are live
clk ---+-- wur_seq on the switched rail ---------------------------------------------> fs_bias, fs_bb, ready
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | input | 868 MHz, 50 Ohm, no DC path to the amplifier |
| ind_tank | analog | tank end of the 868 MHz band's inductor, that amplifier's input |
| ind_cold | analog | other end of that inductor, on the 20 pF DC block inside the macro |
| rf_433 | input | 433.92 MHz, 50 Ohm, no DC path to the amplifier |
| ind_tank_433, ind_cold_433 | analog | the 433 MHz band's inductor, as ind_tank and ind_cold |
| band | input | band select, vdd logic: low selects 868 MHz, high 433 MHz; changed only while en is low |
| trim2, trim1, trim0 | input | tank trim code of the selected band, vdd logic, set per part and band by the chip (trim2 the most significant) |
| out | output | baseband to the correlator, DC level near det_p |
| en | input | enable, active high; low is power-down |
| clk | input | 1 MHz clock, may run in power-down |
| iref | input | 1 uA sunk into the macro from a source whose compliance ends at vdd, opened in power-down, not counted in the supply current |
| ready | output | high once the output baseline has settled, low whenever en is low |

## Results

The extracted figures below come from the CI run of commit 27390f0 (2026-12-23): `.ci/run`
in a clean clone with an empty HOME and a bare environment, restricted to two cores of the
machine (`taskset -c 0,1`), which runs `signoff run` on `signoff/wur_bbamp.toml`,
`signoff/wur_det.toml` and `signoff/ellwakerx.toml` one after another. It ended in SIGNOFF
PASS on the two drawn blocks and in SIGNOFF OPEN on the macro: every row was met but the
project's signal-to-noise row at ff_hot, which stands in `signoff/pending`. In it wur_det and
wur_bbamp are simulated from their extracted layouts (Magic extractions with parallel units
merged, by `layout/extract.py`; wur_bbamp's own configuration uses the sign-off's full
extraction), and every other block from its schematic with estimated wire loads, with the
board of `benches/board.inc` around the RF pins. The schematic figures beside them come from
`signoff sim` with `--schematic` on the same commit (each bench at each corner, no mismatch
samples, and detconv and bbloop from the drawn blocks' own configurations). Corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V,
85 C, low). The model rows compare the envelope model, fitted in the same run, with the
extracted transistor chain of its band; the sequencer's rows come from its RTL in Icarus and
from the routed block.

Commit 27390f0 gave the band-pass amplifier its power-down hold device (design notes,
Power-down entered from listening) and the wake benches their return to power-down; against
the CI run of commit 000b424 before it, the nominal extracted outputs below moved by at most
0.7% (0.06 dB), the lowest mismatch samples by at most 1.2% and the supply rejection by at
most 0.2 dB. In that run the wake benches ended at 185 us, so the window 40 to 60 us after en
fell closed 5 ns early; the 2-core CI run of commit 5f54fe3, whose wake benches run to 186 us,
gave the same extracted power-down figures after listening to the digits printed below
(design notes, Wake bench); the schematic figures of those rows come from runs that ended at
185 us. The signal-to-noise row's limit is 10.74 dB, from the pattern record of commit
2aaa92e.

### 868 MHz band

| row | bench | limit | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 125 kHz output at -55 dBm, uVp | chain | at least 113 | extracted | 245.9 | 281.5 | 186.6 |
| | | | schematic | 327.2 | 380.1 | 244.2 |
| lowest of 5 mismatch samples at -55 dBm, uVp | chain | at least 113 | extracted | 220.9 | 248.7 | 169.3 |
| output noise of the same circuit, uVrms | chain |  | extracted | 67.92 | 62.49 | 73.29 |
| signal-to-noise at -55 dBm, output over its noise, dB | chain | at least 10.74 (project row, pending at ff_hot) | extracted | 11.18 | 13.07 | 8.12 |
| | | | schematic | 13.61 | 15.63 | 10.42 |
| lowest of 5 mismatch samples, signal-to-noise, dB | chain | (the row judges the nominal runs) | extracted | 10.35 | 12.11 | 7.38 |
| output at -58 dBm, uVp, stretch | chain58 | at least 113 | extracted | 123.3 |  |  |
| | | | schematic | 164.1 |  |  |
| S11 at 868 MHz at the searched trim code, dB | s11 | at most -6; -10 at tt (stretch); -10 at every corner (project row) | extracted | -30.5 | -15.5 | -15.7 |
| | | | schematic | -30.7 | -15.6 | -15.7 |
| trim code picked by the search | s11 |  | extracted | 3 | 1 | 5 |
| carrier at the tank pin per volt of source, dB | s11 |  | extracted | 9.91 | 9.93 | 9.72 |
| carrier at lna_out per volt of source, dB | s11 |  | extracted | 10.77 | 10.67 | 10.31 |
| | | | schematic | 11.79 | 11.75 | 11.25 |
| output noise from 117 to 133 kHz, uVrms | noise | at most 75 (tt); at every corner (project row) | extracted | 67.9 | 62.5 | 73.3 |
| | | | schematic | 68.3 | 62.9 | 73.6 |
| supply rejection, vdd to out, worst from 117 to 133 kHz, dB | psrr | at least 40 (project row) | extracted | 55.6 | 53.0 | 53.0 |
| | | | schematic | 57.2 | 56.4 | 57.7 |
| band-pass loop phase margin, deg | loop | at least 55 | extracted | 77.4 | 78.1 | 77.0 |
| | | | schematic | 79.5 | 79.5 | 79.7 |
| band-pass loop phase margin of wur_bbamp alone, deg | bbloop | at least 55 | extracted | 77.9 | 78.6 | 77.5 |
| | | | schematic | 79.5 | 79.5 | 79.7 |
| RF amplifier loop phase margin, deg | rfloop | at least 45 | extracted | 84.7 | 84.1 | 85.1 |
| | | | schematic | 84.9 | 84.2 | 85.3 |
| front-end conversion, drop of det_p against vb at -55 dBm CW, uV | detconv | at least 21 (project row) | extracted | 44.7 | 50.9 | 35.1 |
| | | | schematic | 58.9 | 67.6 | 45.6 |
| enable to ready, us | wake | at most 100 | extracted | 58.5 | 59.5 | 58.5 |
| | | | schematic | 58.5 | 59.5 | 58.5 |
| supply current when listening, bench reference excluded, uA | wake | at most 18 (tt) | extracted | 17.6 | 16.4 | 18.9 |
| | | | schematic | 17.7 | 16.6 | 19.0 |
| supply current in power-down, clock running, nA | pd | at most 100 (ff_hot) | extracted | 0.81 | 0.46 | 42.40 |
| | | | schematic | 0.76 | 0.43 | 42.44 |
| supply current 40 to 60 us after en falls from listening, clock running, nA | wake | at most 100 (ff_hot) | extracted | 6.21 | 8.34 | 45.97 |
| | | | schematic | 5.78 | 7.67 | 45.94 |
| largest voltage across the iref switch, V | pd | at most 1.98 (project rows) | extracted | 1.80 | 1.62 | 1.98 |
| output baseline from ready, largest distance from final, uV | wake | at most 50 | extracted | 0.111 | 0.449 | 0.108 |
| | | | schematic | 0.088 | 0.247 | 0.115 |
| RF amplifier current from ready, largest distance from final, % | wake | at most 5 | extracted | 9.1e-07 | 1.5e-06 | 1.6e-06 |
| | | | schematic | 1e-06 | 1.6e-06 | 1.6e-06 |
| lna_out level from ready, largest distance from final, % | wake | at most 5 | extracted | 2.1e-05 | 1.1e-05 | 0.0082 |
| | | | schematic | 2.4e-05 | 1.3e-05 | 0.0082 |
| band-pass gain at 125 kHz, replica as the source of R1 | bandpass | at least 6.5 (project row) | extracted | 8.93 | 9.09 | 8.56 |
| | | | schematic | 8.92 | 9.09 | 8.55 |
| envelope model minus transistor chain, 125 kHz amplitude at -55 dBm, dB | model | within 1.5 | model against extracted | +0.439 | +0.701 | +0.280 |
| sequencer testbench failures | seqbench | 0 | RTL, Icarus | 0 | | |
| unknown outputs after reset | seqbench | 0 | RTL, Icarus | 0 | | |
| worst setup slack after routing, slow Liberty, 5% derate, ns | seqflow | at least 0 | routed block | 19.43 | | |
| worst hold slack after routing, fast Liberty, 5% derate, ns | seqflow | at least 0 | routed block | 0.217 | | |
| routing DRC violations and unrouted nets | seqflow | 0 | routed block | 0 | | |

### 433.92 MHz band

| row | bench | limit | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 125 kHz output at -55 dBm, uVp | chain433 | at least 113 | extracted | 287.4 | 349.5 | 208.0 |
| | | | schematic | 358.9 | 446.5 | 254.9 |
| S11 at 433.92 MHz at the searched trim code, dB | s11_433 | at most -6; -10 (project row) | extracted | -22.1 | -21.9 | -13.7 |
| | | | schematic | -22.1 | -22.0 | -13.7 |
| trim code picked by the search | s11_433 |  | extracted | 3 | 1 | 5 |
| carrier at lna_out_433 per volt of source, dB | s11_433 |  | extracted | 11.51 | 11.64 | 10.86 |
| | | | schematic | 12.26 | 12.46 | 11.53 |
| output noise from 117 to 133 kHz, uVrms | noise433 | at most 75 | extracted | 67.9 | 62.5 | 73.3 |
| | | | schematic | 68.3 | 62.9 | 73.6 |
| supply rejection, vdd to out, worst from 117 to 133 kHz, dB | psrr433 | at least 40 | extracted | 56.1 | 53.8 | 53.8 |
| | | | schematic | 57.4 | 58.2 | 58.5 |
| RF amplifier loop phase margin, deg | rfloop433 | at least 45 | extracted | 86.6 | 86.1 | 86.8 |
| | | | schematic | 86.7 | 86.2 | 86.9 |
| enable to ready, us | wake433 | at most 100 | extracted | 58.5 | 59.5 | 58.5 |
| | | | schematic | 58.5 | 59.5 | 58.5 |
| supply current when listening, bench reference excluded, uA | wake433 | at most 18 (tt) | extracted | 14.6 | 13.8 | 15.4 |
| | | | schematic | 14.7 | 14.0 | 15.5 |
| supply current in power-down, band high, clock running, nA | pd433 | at most 100 (ff_hot) | extracted | 0.82 | 0.48 | 42.41 |
| | | | schematic | 0.78 | 0.44 | 42.45 |
| supply current 40 to 60 us after en falls from listening, band high, clock running, nA | wake433 | at most 100 (ff_hot) | extracted | 5.69 | 8.17 | 44.36 |
| | | | schematic | 5.26 | 7.50 | 44.32 |
| output baseline from ready, largest distance from final, uV | wake433 | at most 50 | extracted | 0.111 | 0.432 | 0.107 |
| | | | schematic | 0.088 | 0.234 | 0.109 |
| RF amplifier current from ready, largest distance from final, % | wake433 | at most 5 | extracted | 1.8e-06 | 2.6e-06 | 1.2e-06 |
| | | | schematic | 1.9e-06 | 2.9e-06 | 1.4e-06 |
| lna_out_433 level from ready, largest distance from final, % | wake433 | at most 5 | extracted | 2.3e-05 | 1.2e-05 | 0.0066 |
| | | | schematic | 2.6e-05 | 1.4e-05 | 0.0066 |
| idle band amplifier current, either band, uA | bandsel | at most 0.01 (project row) | extracted | 9.4e-11 | 4.3e-14 | 7.4e-08 |
| | | | schematic | 9.4e-11 | 4.3e-14 | 7.4e-08 |
| live band amplifier header current, lower band of the two, uA | bandsel | at least 1 (project row) | extracted | 3.18 | 2.72 | 3.66 |
| | | | schematic | 3.18 | 2.72 | 3.66 |
| det_n - det_p at the operating point, either band, mV | bandsel | at most 5 (project row) | extracted | 5.5e-07 | 7.2e-07 | 7.1e-06 |
| | | | schematic | 5.5e-07 | 6.9e-07 | 7.1e-06 |
| envelope model minus transistor chain, 125 kHz amplitude at -55 dBm, dB | model433 | within 1.5 | model against extracted | +0.486 | +0.686 | +0.367 |

The supply current is bound at tt only; at ff_hot the RF amplifier's header raises its
current with temperature by design (the design notes' section RF pins and tank trim). The
signal-to-noise row is the project's, set 1 dB over the ratio at which the 868 MHz pattern
record decoded; it is met at tt and ss_cold and not at ff_hot (design notes, Signal-to-noise
at 85 C). The project's other rows were all met in the same run, in both bands: the switched
rail is at 0.999 of vdd or more and the counter at zero when the synchroniser clear releases,
fs_bias is held 31.49 us or more from the clear's release (at least 30), the gated clock's
first edge follows the clear's release by 491, 1013 and 776 ns at tt, ss_cold and ff_hot (at
least 20), fs_bias and fs_bb stay below 1 uV and ready within 1 ppm of vdd in every listening
bench, S11 is -13.7 dB or lower in both bands at every corner (at most -10), and every poly
resistor makes noise in both noise benches. The five planted faults are caught: a shared
n-well under the follower row in wur_det's layout script by LVS, a series capacitor in the
match drawn a tenth of its width by the S11 row, R2 of the band-pass a decade short in
schematic and layout by the band-pass gain row, fs_bb released with fs_bias in the RTL by the
sequencer's testbench, and the band select lines swapped by the band selection bench's offset
row.

The 30-sample mismatch record at ff_hot in both bands (lowest sample 169.3 uVp at 868 MHz and
192.3 uVp at 433.92 MHz), the convergence check at every corner, the CPU ledger, the budget of
the RF pins and the signal-to-noise budget are in `doc/design_notes.rst`; the crossings of
both bands and the inductor and pad tolerance record are in `doc/crossings.rst`. At the
crossings the noise at ff_rc_high (83.52 uVrms at 868 MHz, 83.56 uVrms at 433.92 MHz) and
the signal-to-noise at ff_rc_high and ff_hot_lowv miss, listed in `signoff/pending`; every
other row checked there was met but the listening current, which is bound at tt only.
`make pattern` on commit 2aaa92e decodes the 4 kbps wake-up pattern at -55 dBm at every corner in both bands
(doc/datasheet.rst, Pattern result at 4 kbps).

The CI run above took 60.9 minutes on two cores and 119.3 CPU-minutes (`/usr/bin/time`),
while the other six cores of the machine ran the crossings, the schematic record and the
mismatch record. The 2-core CI run of commit 5f54fe3, the same circuits with the wake benches
1 us longer, took 68.0 minutes and 133.6 CPU-minutes with no other runs of the project beside
it; one tt chain run took 3.61 minutes in it, and a chain run 3.86 minutes on average. Its
2-core estimate, half the CPU-minutes plus the longest run (the model bench at ff_hot, 5.85
minutes), is 72.7 minutes on this machine; the CPU ledger in `doc/design_notes.rst` compares
it with the earlier runs.

## Set-up

The tools are ngspice, OpenVAF, Magic, Netgen, KLayout with its Python module, Yosys (with
read_slang), Icarus Verilog, OpenROAD with the OpenROAD flow scripts (`FLOW_HOME` names their
`flow` folder), Python 3 with NumPy, pytest, matplotlib and Pillow (`.ci/run` installs the
Python packages where they are missing), and `signoff`, the project's sign-off command.
Only a `signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the pending list.

Build the sequencer's netlists, the two drawn blocks with their merged extractions, and the
envelope model:

    make seq layout model

Run the chain at tt and print its 125 kHz amplitude (`vout_uvp`):

    make chain

Run the tests of the measurement and extraction scripts:

    python3 -m pytest -q tests

`make signoff` runs the macro's sign-off. `.ci/run` builds everything and runs the sign-off
of every configuration in `signoff/`, one after another with a job for every core; its CPU
budget for a 2-core machine is the CPU ledger in `doc/design_notes.rst`. `make seqbench` and `make seqflow` run the sequencer's
Icarus benches and its OpenROAD flow by themselves. The longer records are make targets
outside CI, each written up in `doc/` with the run that made it:

| target | what it runs |
|---|---|
| `make converge` | the chain and chain433 at tt, ss_cold and ff_hot against half the time step and reltol ten times tighter; fails if the amplitude moves by 0.3 dB or more |
| `make crossings` | s11, rfloop, loop, psrr, wake, pd, detconv and chain, and s11_433, rfloop433, psrr433, wake433, pd433, noise433 and chain433, at the crossings of the specification's ranges (`crossings/ellwakerx_crossings.toml`); the slow and cold crossing is ss_cold, which the sign-off runs |
| `make mismatch` | the chain, chain433 and the loop bench at ff_hot with 30 fixed-seed mismatch samples (`mismatch/ellwakerx_mismatch.toml`) |
| `make tolerance` | s11 and the chain with the 868 MHz inductor at plus and minus 2% and the pads at plus and minus 20% about tt, ss_cold and ff_hot (`tolerance/ellwakerx_tolerance.toml`), recorded in `doc/crossings.rst`; not run in the 433 MHz band |
| `make modelfit` | the envelope model's fit at tt, ss_cold and ff_hot in both bands without the chain (`model/ellwakerx_model.toml`), into `build/modelfit` |
| `make transfer` | the model's 125 kHz output from -70 to -30 dBm at each corner's parameters, into `build/model/transfer.txt` and, for 433 MHz, `transfer_433.txt` |
| `make pattern` | a 4 kbps Manchester wake-up pattern on the model at each corner's parameters, with the noise bench's (or noise433's) output noise at that corner and a plain correlator stand-in, into `build/model/pattern.txt` and `pattern_433.txt` |
| `make datasheet` | the s11, s11_433, noise, chain and wake benches for the datasheet's plots, and the plots in `doc/pictures` (S11 and transfer for each band) |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `ellwakerx.spice` |
| `layout/` | the klayout.db scripts of wur_det and wur_bbamp, the merged extraction and the layout picture |
| `rtl/` | the sequencer in SystemVerilog, and its Icarus testbenches in `rtl/tb/` |
| `flow/` | the sequencer's OpenROAD flow configuration and the script that runs it |
| `model/` | the Verilog-A envelope model, its fit, its command bench and the transfer and pattern records |
| `synth/` | Yosys scripts and the scripts that turn their output into SPICE and XSPICE netlists |
| `benches/` | ngspice decks, one a bench, with the board around the RF pins (`board.inc`), the band choice (`band.inc`) and the trim search (`trim.inc`) that they include; a bench that runs in both bands is an include with a deck for each band (`s11.inc` with `s11.sp` and `s11_433.sp`) |
| `analysis/` | amplitude fit (and the signal-to-noise ratio), settling fit, noise listing, noise budget by source, convergence check and the datasheet's plots |
| `tests/` | pytest cases; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations (the macro, and each drawn block), the specification's limits and the pending list |
| `crossings/`, `mismatch/`, `tolerance/` | configurations of the records outside CI, which include the macro's |
| `doc/` | datasheet, design review, design notes, crossings record and pictures |

The listening benches (chain, chain433, chain58, s11, s11_433, noise, noise433, loop, rfloop,
rfloop433, psrr, psrr433, bandsel, detconv, bbloop, bandpass and the model's transistor decks) replace the sequencer's
standard cells by an event-driven XSPICE model of the same RTL with its flip-flops preset to the
listening state (`build/seq/wur_seq_listening.spice`, made by `make seq`). The wake and
power-down benches (wake, wake433, pd and pd433) simulate the synthesised standard cells.
