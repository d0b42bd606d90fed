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

The extracted figures below come from the CI run of commit f8e1003 (2026-12-22): `.ci/run`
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
samples, and detconv and bbloop from the drawn blocks' own configurations). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors
high) and ff_hot (1.98 V, 85 C, low). The model row compares the envelope model, fitted in the
same run, with the extracted transistor chain; the sequencer's rows come from its RTL in
Icarus and from the routed block.

| row | bench | limit | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 125 kHz output at -55 dBm, uVp | chain | at least 113 | extracted | 248.3 | 284.8 | 188.0 |
| | | | schematic | 326.4 | 378.4 | 243.2 |
| lowest of 5 mismatch samples at -55 dBm, uVp | chain | at least 113 | extracted | 242.3 | 276.5 | 183.9 |
| output noise of the same circuit, uVrms | chain | | extracted | 67.85 | 62.35 | 73.25 |
| signal-to-noise at -55 dBm, output over its noise, dB | chain | at least 10.66 (project row, pending at ff_hot) | extracted | 11.27 | 13.19 | 8.19 |
| | | | schematic | 13.60 | 15.61 | 10.39 |
| lowest of 5 mismatch samples, signal-to-noise, dB | chain | (the row judges the nominal runs) | extracted | 11.06 | 12.94 | 8.00 |
| output at -58 dBm, uVp, stretch | chain58 | at least 113 | extracted | 124.5 | | |
| | | | schematic | 163.7 | 189.7 | 121.9 |
| S11 at 868 MHz at the searched trim code, dB | s11 | at most -6; -10 at tt (stretch); -10 at every corner (project row) | extracted | -30.3 | -15.4 | -15.7 |
| | | | schematic | -30.5 | -15.5 | -15.7 |
| trim code picked by the search | s11 and every carrier deck | | extracted | 3 | 1 | 5 |
| carrier at the tank pin per volt of source, dB | s11 | | extracted | 9.92 | 9.94 | 9.72 |
| carrier at lna_out per volt of source, dB | s11 | | extracted | 10.80 | 10.70 | 10.33 |
| | | | schematic | 11.78 | 11.72 | 11.23 |
| output noise from 117 to 133 kHz, uVrms | noise | at most 75 (tt); at every corner (project row) | extracted | 67.9 | 62.4 | 73.2 |
| | | | schematic | 68.2 | 62.7 | 73.5 |
| supply rejection, vdd to out, worst from 117 to 133 kHz, dB | psrr | at least 40 (project row) | extracted | 55.6 | 49.7 | 53.2 |
| | | | schematic | 61.5 | 51.4 | 61.2 |
| band-pass loop phase margin, deg | loop | at least 55 | extracted | 77.7 | 78.3 | 77.3 |
| | | | schematic | 79.7 | 79.7 | 80.0 |
| band-pass loop phase margin of wur_bbamp alone, deg | bbloop | at least 55 | extracted | 78.1 | 78.8 | 77.8 |
| | | | schematic | 79.7 | 79.7 | 80.0 |
| RF amplifier loop phase margin, deg | rfloop | at least 45 | extracted | 84.7 | 84.1 | 85.1 |
| | | | schematic | 84.9 | 84.2 | 85.3 |
| front-end conversion, drop of det_p against vb at -55 dBm CW, uV | detconv | at least 21 (project row) | extracted | 45.0 | 51.2 | 35.3 |
| | | | schematic | 58.7 | 67.1 | 45.4 |
| enable to ready, us | wake | at most 100 | extracted | 58.5 | 59.5 | 58.5 |
| | | | schematic | 58.5 | 59.5 | 58.5 |
| supply current when listening, bench reference excluded, uA | wake | at most 18 (tt) | extracted | 17.6 | 16.4 | 18.9 |
| | | | schematic | 17.7 | 16.6 | 19.0 |
| supply current in power-down, clock running, nA | pd | at most 100 (ff_hot) | extracted | 0.73 | 0.40 | 42.07 |
| | | | schematic | 0.70 | 0.37 | 42.12 |
| largest voltage across the iref switch, V | pd and wake | at most 1.98 (project rows) | extracted | 1.8 | 1.62 | 1.98 |
| output baseline from ready, largest distance from final, uV | wake | at most 50 | extracted | 0.110 | 0.444 | 0.105 |
| | | | schematic | 0.088 | 0.241 | 0.114 |
| RF amplifier current from ready, largest distance from final, % | wake | at most 5 | extracted | 1.2e-05 | 6.9e-06 | 1.5e-05 |
| | | | schematic | 1.2e-05 | 7.3e-06 | 1.5e-05 |
| lna_out level from ready, largest distance from final, % | wake | at most 5 | extracted | 2.2e-05 | 1.2e-05 | 0.0082 |
| | | | schematic | 2.5e-05 | 1.4e-05 | 0.0082 |
| band-pass gain at 125 kHz, replica as the source of R1 | bandpass | at least 6.5 (project row) | extracted | 8.93 | 9.09 | 8.56 |
| | | | schematic | 8.92 | 9.09 | 8.55 |
| envelope model minus transistor chain, 125 kHz amplitude at -55 dBm, dB | model | within 1.5 | model against extracted | +0.415 | +0.659 | +0.267 |
| sequencer testbench failures | seqbench | 0 | RTL, Icarus | 0 | | |
| unknown outputs after reset | seqbench | 0 | RTL, Icarus | 0 | | |
| worst setup slack after routing, slow Liberty, 5% derate, ns | seqflow | at least 0 | routed block | 19.43 | | |
| worst hold slack after routing, fast Liberty, 5% derate, ns | seqflow | at least 0 | routed block | 0.217 | | |
| routing DRC violations and unrouted nets | seqflow | 0 | routed block | 0 | | |

The supply current is bound at tt only; at ff_hot the RF amplifier's header raises its
current with temperature by design (the design notes' section RF pins and tank trim). The
signal-to-noise row is the project's, set 1 dB over the ratio at which the pattern record
decoded; it is met at tt and ss_cold and not at ff_hot (design notes, Signal-to-noise at 85 C).
The project's other rows were all met in the same run: the switched rail is at 0.999 of vdd
or more and the counter at zero when the synchroniser clear releases, fs_bias is held 31.49 us
or more from the clear's release (at least 30), the gated clock's first edge follows the
clear's release by 491, 1013 and 776 ns at tt, ss_cold and ff_hot (at least 20), fs_bias and fs_bb
stay below 1 uV and ready within 1 ppm of vdd in every listening bench, and every poly
resistor makes noise in the noise bench. The four planted faults are caught: a shared n-well
under the follower row in wur_det's layout script by LVS, a series capacitor in the match
drawn a tenth of its width by the S11 row, R2 of the band-pass a decade short in schematic and
layout by the band-pass gain row, and fs_bb released with fs_bias in the RTL by the
sequencer's testbench.

The 30-sample mismatch record at ff_hot (lowest sample 175.0 uVp, signal-to-noise 7.61 to
8.93 dB), the convergence check at every corner, the CPU ledger, the budget of the RF pins and
the signal-to-noise budget are in `doc/design_notes.rst`; the crossings and the inductor and
pad tolerance record are in `doc/crossings.rst`. At the crossings the noise at ff_rc_high
(83.45 uVrms) and the signal-to-noise at ff_rc_high and ff_hot_lowv miss, listed in
`signoff/pending`; every other row checked there was met. `make pattern` decodes the 4 kbps
wake-up pattern at -55 dBm at every corner (doc/datasheet.rst, Pattern result at 4 kbps).

The CI run above took 44.6 minutes on two cores and 85.5 CPU-minutes (`/usr/bin/time`), with
nothing else running on the machine. One tt chain run took 3.0 minutes in it. The ledger's
2-core estimate, half the CPU-minutes plus the longest run (a model bench, 4.5 minutes), is
47.2 minutes on this machine and about 80 minutes scaled to the slower machine of the
earlier ledgers, whose tt chain run took 5.1 minutes.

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
