Crossings
=========

The sign-off corners pair slow devices with high resistors and capacitors, cold and low
supply (ss_cold), and fast devices with low passives, hot and high supply (ff_hot). The
specification's ranges allow three more crossings, which ``make crossings`` runs once
outside CI with every block's shortest bench and one chain run
(``crossings/ellwakerx_crossings.toml``). The slow and cold crossing is ss_cold itself,
whose figures come from the sign-off.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply (V)
     - temperature (C)
     - resistors and capacitors
   * - ff_hot_lowv
     - ff
     - 1.62
     - 85
     - low
   * - ss_rc_low
     - ss
     - 1.62
     - -20
     - low
   * - ff_rc_high
     - ff
     - 1.98
     - 85
     - high

The three crossings were run by ``make crossings`` on commit 9eb0b74 (the RF pins, the tank
trim and the supply-rejection changes), with wur_det and wur_bbamp simulated from their merged
extractions and every other block from its schematic, on 6 of the machine's 8 cores beside a
CI run. The ss_cold column is from the CI run of the same commit. Every deck that the carrier
reaches searched its trim code at each crossing; the codes picked were 5, 5 and 1 at
ff_hot_lowv, ss_rc_low and ff_rc_high.

.. list-table::
   :header-rows: 1

   * - row (bench)
     - limit
     - ss_cold
     - ff_hot_lowv
     - ss_rc_low
     - ff_rc_high
   * - output at -55 dBm, uVp (chain)
     - at least 113
     - 260.0
     - 172.5
     - 295.2
     - 153.1
   * - S11 at the searched code, dB (s11)
     - at most -6 (-10, project row)
     - -15.3
     - -15.6
     - -15.9
     - -14.5
   * - band-pass loop margin, deg (loop)
     - at least 55
     - 78.3
     - 77.1
     - 73.4
     - 82.2
   * - RF loop margin, deg (rfloop)
     - at least 45
     - 86.7
     - 87.3
     - 87.4
     - 86.7
   * - supply rejection, dB (psrr)
     - at least 40
     - 50.8
     - 50.7
     - 47.4
     - 62.7
   * - front-end conversion, uV (detconv)
     - at least 21
     - 45.8
     - 32.0
     - 57.2
     - 26.5
   * - enable to ready, us (wake)
     - at most 100
     - 58.5
     - 57.5
     - 57.5
     - 58.5
   * - fs_bias held from the clear, us (wake)
     - at least 30
     - 31.0
     - 30.8
     - 30.6
     - 31.3
   * - output baseline from ready, uV (wake)
     - at most 50
     - 0.52
     - 0.087
     - 0.047
     - 0.38
   * - listening supply current, uA (wake)
     - at most 18 at tt
     - 16.44
     - 18.77
     - 18.20
     - 16.95
   * - iref switch, V (pd and wake)
     - at most 1.98
     - 1.62
     - 1.62
     - 1.62
     - 1.98
   * - power-down current, nA (pd)
     - at most 100 at ff_hot
     - 0.40
     - 23.3
     - 0.40
     - 42.1

Every other row of the macro's configuration (the listening checks, the switched rail and
counter at the clear, the clock gate's lag and the RF amplifier's start-up) held at every
crossing. The supply current row binds at tt only; at the hot crossings the RF amplifier's
current rises with temperature by design.

ff_rc_high, with fast devices at 85 C and the capacitors high, gives the least output
(153.1 uVp) and the least conversion (26.5 uV), because the tank's capacitors sit at their
high corner while the RF amplifier's gain is at its lowest, and S11 its least margin. The
search picks code 1 there.

Wake-up with the latched clock gate, commit f086bbc
---------------------------------------------------

The wake bench alone was run at the three crossings on commit f086bbc, after the clock gate
gained its latch, with ``signoff sim crossings/ellwakerx_crossings.toml wake --corner
ff_hot_lowv,ss_rc_low,ff_rc_high --samples 0``, wur_det and wur_bbamp extracted. Every row
of the macro's wake checks held at all three; the listening current row binds at tt only.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_lowv
     - ss_rc_low
     - ff_rc_high
   * - enable to ready, us
     - at most 100
     - 58.49
     - 58.49
     - 58.49
   * - fs_bias held from the clear, us
     - at least 30
     - 31.75
     - 31.59
     - 31.27
   * - gated clock's first edge from the clear, ns
     - at least 20
     - 748.1
     - 589.4
     - 272.0
   * - output baseline from ready, uV
     - at most 50
     - 0.087
     - 0.047
     - 0.375
   * - listening supply current, uA
     - at most 18 at tt
     - 18.77
     - 18.20
     - 16.95
   * - switched rail at the clear, fraction of vdd
     - at least 0.95
     - 0.9988
     - 1.0000
     - 0.9995

Chain and noise at the crossings, commit e8a2daf
------------------------------------------------

With the feedback resistor's change and the chain's own noise analysis, the crossings' chain
and noise benches were run again on commit e8a2daf (``signoff sim`` of
``crossings/ellwakerx_crossings.toml`` with ``chain noise``, no mismatch samples, wur_det and
wur_bbamp extracted, on 2 cores beside the 30-sample mismatch record on 6). The ss_cold column
is from ``signoff sim`` of the sign-off configuration on the same commit.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - limit
     - ss_cold
     - ff_hot_lowv
     - ss_rc_low
     - ff_rc_high
   * - output at -55 dBm, uVp (chain)
     - at least 113
     - 284.8
     - 184.3
     - 317.6
     - 166.2
   * - output noise, 117 to 133 kHz, uVrms (noise, and the chain's own)
     - at most 75 (tt; every sign-off corner, project row)
     - 62.35
     - 73.22
     - 53.83
     - 83.45
   * - signal-to-noise, dB (chain)
     - at least 10.66 (project row, pending at ff_hot)
     - 13.19
     - 8.02
     - 15.42
     - 5.99
   * - trim code picked by the search
     -
     - 1
     - 5
     - 5
     - 1

Two misses, listed in signoff/pending as the project's own row ``crossing_noise``:

- The noise at ff_rc_high is 83.45 uVrms, above the 75 uVrms that the specification binds at
  tt and the project at the three sign-off corners. Every source in the listing grows there
  (grouped by ``analysis/noise_budget.py``): the detector follower from 33.7 to 38.9, Rg from
  20.0 to 25.1 and R1 from 18.7 to 23.8 uVrms against ff_hot. The high resistors lower the
  degenerated detector and replica currents and raise every resistor's own noise, while the
  fast devices and 85 C leave the conversion at its lowest. Not mended.
- The signal-to-noise at ff_rc_high is 5.99 dB and at ff_hot_lowv 8.02 dB, below the project's
  10.66 dB, as at ff_hot (the design notes' section Signal-to-noise at 85 C).

Both bands at the crossings, commit 27390f0
-------------------------------------------

The crossings were run again on commit 27390f0 (the band-pass amplifier's power-down hold,
and the wake benches' return to power-down 60 us after ready) by ``make crossings``, wur_det
and wur_bbamp extracted, no mismatch samples, on 3 of the machine's 8 cores beside a 2-core CI
run and the schematic record. The 433 MHz benches are chain433, s11_433, rfloop433, psrr433,
wake433, pd433 and noise433. Each band searched its own trim code at each crossing, and both
picked the same codes.

.. list-table::
   :header-rows: 1

   * - row (bench)
     - limit
     - ff_hot_lowv
     - ss_rc_low
     - ff_rc_high
   * - output at -55 dBm, 868 MHz, uVp (chain)
     - at least 113
     - 183.1
     - 318.1
     - 164.0
   * - output at -55 dBm, 433.92 MHz, uVp (chain433)
     - at least 113
     - 205.2
     - 336.4
     - 213.3
   * - trim code picked, both bands
     -
     - 5
     - 5
     - 1
   * - output noise of the chain, 868 MHz, uVrms (chain)
     - at most 75 (project, sign-off corners)
     - 73.30
     - 53.96
     - 83.52
   * - output noise, 433.92 MHz, uVrms (noise433)
     - at most 75
     - 73.32
     - 53.97
     - 83.56
   * - signal-to-noise at -55 dBm, 868 MHz, dB (chain)
     - at least 10.74 (project)
     - 7.95
     - 15.41
     - 5.86
   * - S11 at 868 MHz, dB (s11)
     - at most -6 (-10, project row)
     - -15.8
     - -16.2
     - -14.6
   * - S11 at 433.92 MHz, dB (s11_433)
     - at most -6 (-10, project row)
     - -13.6
     - -13.7
     - -20.0
   * - band-pass loop margin, deg (loop)
     - at least 55
     - 76.9
     - 73.2
     - 81.9
   * - RF loop margin, 868 MHz, deg (rfloop)
     - at least 45
     - 85.1
     - 84.5
     - 84.9
   * - RF loop margin, 433.92 MHz, deg (rfloop433)
     - at least 45
     - 86.8
     - 86.8
     - 86.2
   * - supply rejection, 868 MHz, dB (psrr)
     - at least 40
     - 50.2
     - 48.1
     - 54.3
   * - supply rejection, 433.92 MHz, dB (psrr433)
     - at least 40
     - 50.8
     - 48.5
     - 54.1
   * - front-end conversion, uV (detconv)
     - at least 21
     - 34.5
     - 62.2
     - 29.1
   * - enable to ready, both bands, us (wake, wake433)
     - at most 100
     - 58.5
     - 58.5
     - 58.5
   * - listening current, 868 MHz, uA (wake)
     - at most 18 (tt)
     - 18.77
     - 18.20
     - 16.95
   * - listening current, 433.92 MHz, uA (wake433)
     - at most 18 (tt)
     - 15.29
     - 15.05
     - 14.07
   * - power-down current, band low, nA (pd)
     - at most 100
     - 23.56
     - 0.46
     - 42.39
   * - power-down current, band high, nA (pd433)
     - at most 100
     - 23.56
     - 0.48
     - 42.41
   * - power-down current 40 to 60 us after en falls from listening, 868 MHz, nA (wake)
     - at most 100 (ff_hot)
     - 26.28
     - 6.95
     - 46.43
   * - the same, 433.92 MHz, nA (wake433)
     - at most 100 (ff_hot)
     - 25.33
     - 6.79
     - 44.82
   * - out, most from 40 to 60 us after en falls, both bands, mV (wake, wake433)
     -
     - 44.3
     - 145.3
     - 35.9

The misses are those of the earlier records, in both bands alike. The noise at ff_rc_high is
83.52 uVrms at 868 MHz and 83.56 uVrms at 433.92 MHz, and the signal-to-noise at 868 MHz is
5.86 dB at ff_rc_high and 7.95 dB at ff_hot_lowv; both stand in signoff/pending
(``crossing_noise``). The listening current reads 18.77 uA at ff_hot_lowv and 18.20 uA at
ss_rc_low at 868 MHz, above the 18 uA that the specification binds at tt only. Every other
row of the configuration held at every crossing in both bands, among them the listening
checks, the switched rail and counter at the clear, the clock gate lag and the RF amplifiers'
start-up. The power-down rows bind at ff_hot only; entered from listening, power-down stays
under 47 nA at every crossing. These runs ended at 185 us, so their window after en fell
closed at 185.000 us instead of 185.005 us (design notes, Wake bench). At ss_rc_low out falls
with det_n, which discharges more slowly in the cold (the datasheet's Power-down and wake-up). The 433 MHz band's signal-to-noise was
not run, because chain433 has no noise analysis; its peak output over the noise433 figure
gives about 8.1 dB at ff_rc_high and 8.9 dB at ff_hot_lowv, worked from the table.

The record of commit 000b424, before the hold device, gave figures within 0.6% of output and
0.3 dB of supply rejection of these at every crossing (868 MHz output 183.3, 318.5 and
164.7 uVp, 433.92 MHz output 204.1, 336.6 and 212.2 uVp, signal-to-noise 7.96, 15.42 and
5.90 dB) and ran no return to power-down.

Earlier history of this record
------------------------------

The first run of the crossings (circuits of commit b3e237e, the inductor on the core's own
node) found the wake bench failing at ff_hot_lowv: fs_bias and fs_bb were low from the moment
rail_good rose, so the sequence skipped its fast-settle phases and raised ready 22.5 us after
en with the output baseline 168.3 uV from its final value. rail_good rose while the clock was
high, so the clock gate opened and gave the flip-flops a rising edge at the same instant as
their asynchronous set and reset released, a recovery violation in silicon as well. The
clock gate's enable now lags the clear's release through an RC and a Schmitt inverter in
wur_aon (36 ns at ff_hot, 60 ns at ss_cold in the CI run of commit 9eb0b74). At ff_hot_lowv
the delayed enable rose while clk was high, so the gate made an edge between the bench's
clock-edge points, and whether the synchroniser's first flip-flop took that edge differed
from run to run; the sequence ran whole either way, one cycle apart. The CI run of commit
46e3479 then lost fs_bias at such an edge at ff_hot, and a latch in the clock gate now makes
every first edge a clock edge (commit f086bbc, section below). The case is kept as the
row ``wake_fast_settle_held`` of the macro's configuration, which the crossings configuration
includes. In that first run S11 kept only 0.7 dB of margin at the two passive crossings,
which the tank trim has since removed as a concern.

Tolerance record
----------------

The inductor's plus and minus 2% and the pads' plus and minus 20% (every RF pin's pad and ESD
estimate, the ``pad_scale`` parameter) were run about each sign-off corner by
``make tolerance`` (``tolerance/ellwakerx_tolerance.toml``) on commit 9eb0b74: the s11 bench
and one chain run at each of the four combinations, each with its own trim search, extracted
core, 6 of the 8 cores, 13 minutes. No row is missed.

.. list-table::
   :header-rows: 1

   * - corner
     - L, pads
     - code
     - S11 (dB)
     - output at -55 dBm (uVp)
   * - tt
     - +2%, +20%
     - 2
     - -17.3
     - 237.3
   * - tt
     - +2%, -20%
     - 3
     - -30.0
     - 233.2
   * - tt
     - -2%, +20%
     - 3
     - -24.6
     - 226.4
   * - tt
     - -2%, -20%
     - 4
     - -22.8
     - 218.4
   * - ss_cold
     - +2%, +20%
     - 1
     - -15.4
     - 260.4
   * - ss_cold
     - +2%, -20%
     - 1
     - -15.3
     - 263.7
   * - ss_cold
     - -2%, +20%
     - 1
     - -15.1
     - 255.9
   * - ss_cold
     - -2%, -20%
     - 2
     - -16.8
     - 247.6
   * - ff_hot
     - +2%, +20%
     - 5
     - -18.9
     - 177.1
   * - ff_hot
     - +2%, -20%
     - 5
     - -17.2
     - 179.8
   * - ff_hot
     - -2%, +20%
     - 6
     - -16.6
     - 166.4
   * - ff_hot
     - -2%, -20%
     - 6
     - -17.2
     - 170.5

The codes move by at most one from those of the sign-off corners (3, 1 and 5), and codes 0
and 7 stay unused, so the trim's range covers the capacitor corners and these tolerances
together. The worst S11 is -15.1 dB and the least output 166.4 uVp, at ff_hot with the
inductor low and the pads high.
