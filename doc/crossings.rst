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

The three crossings were run by ``make crossings`` on the circuits of commit b3e237e, with
wur_det and wur_bbamp simulated from their merged extractions and every other block from
its schematic. The run took 37 minutes on 4 of 8 cores (129 CPU-minutes) beside other work.
The wake run at ff_hot_lowv failed there, and the clock gate was changed (commit 723d984,
see below). The wake and pd rows were then run again at the three crossings
(``signoff sim crossings/ellwakerx_crossings.toml wake`` and ``pd`` with
``--corner ff_hot_lowv,ss_rc_low,ff_rc_high``): pd on commit bbe09e1, and wake on commit
19c6e61, the circuits and bench of the CI run named in the README. Their columns below come
from those runs. The other rows were not run again: the change holds the clock gate's enable static in
the listening state, and the chain bench has since been cut from 30 to 14 us (refitted over
the new window, the CI run of 28194b6's waveforms moved by at most 0.3%) and runs at 60 ps
instead of 40 (at most 0.07 dB apart in the convergence runs). The ss_cold column is from
the CI run of commit 28194b6 for the listening rows and from the CI run of commit 19c6e61 for
the wake rows. pd runs at
ff_hot in the sign-off and was not run at ss_cold, where leakage is lowest.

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
     - 349.5
     - 170.1
     - 301.7
     - 192.6
   * - S11, dB (s11)
     - at most -6
     - -7.16
     - -7.31
     - -6.77
     - -6.72
   * - band-pass loop margin, deg (loop)
     - at least 55
     - 74.8
     - 61.0
     - 63.5
     - 72.2
   * - RF loop margin, deg (rfloop)
     - at least 45
     - 85.9
     - 87.4
     - 87.3
     - 86.2
   * - front-end conversion, uV (detconv)
     - at least 20
     - 59.1
     - 28.6
     - 55.6
     - 30.8
   * - enable to ready, us (wake)
     - at most 100
     - 58.5
     - 58.5
     - 57.5
     - 58.5
   * - fs_bias held from the clear, us (wake)
     - at least 30
     - 31.0
     - 31.7
     - 30.6
     - 31.3
   * - output baseline from ready, uV (wake)
     - at most 50
     - 0.42
     - 0.024
     - 0.015
     - 0.31
   * - listening supply current, uA (wake)
     - at most 18 at tt
     - 16.79
     - 17.50
     - 17.35
     - 17.28
   * - power-down current, nA (pd)
     - at most 100 at ff_hot
     - not run
     - 23.1
     - 0.40
     - 41.8

Every other row of the macro's configuration (the listening checks, the switched rail and
counter at the clear, and the RF amplifier's start-up) held at every crossing.

S11 keeps 0.7 dB of margin at the two passive crossings, against 1.1 dB at the sign-off
corners. The tank capacitance is shared between the series MIM and the transistors and pad,
so a crossing that moves them in opposite directions detunes it most.

The wake run at ff_hot_lowv failed on the circuits of commit b3e237e. fs_bias and fs_bb
were low from the moment rail_good rose, so the sequence skipped its fast-settle phases and
raised ready after the guard count alone, 22.5 us after en, with the gate lines far from
final (pb 691 mV, vb 423 mV) and the output baseline 168.3 uV from its final value (limit
50). At this corner rail_good rose while the clock was high, so the clock gate opened and
gave the flip-flops a rising edge at the same instant as their asynchronous set and reset
released. A run of the first 8 us of the same deck with a 1 ns largest step kept fs_bias
and fs_bb high, while the bench's 20 ns largest step let ngspice resolve both flip-flops
low. A clock edge on the release of an asynchronous set is a recovery violation in silicon
as well, so the fix is in the circuit: the clock gate's enable now lags the clear's release
by 43 ns at this corner (75 ns at ss_cold), through an RC and a Schmitt inverter in wur_aon.
Rerun on commit 19c6e61, ready rises 58.5 us after en with fs_bias held 31.7 us from the
release, and the baseline is 0.024 uV from final. Runs on commits 723d984 and bbe09e1 gave 57.5 us
and 30.8 us. At this corner the delayed enable rises while clk is high, so the gate makes an
edge 43 ns after the release, between the bench's clock-edge points; whether the
synchroniser's first flip-flop takes that edge differs from run to run, and the sequence
runs whole either way, one cycle apart. A latch in the clock gate would make every first edge
a clock edge; it is not built. The case is kept as the row
``wake_fast_settle_held`` of the macro's configuration, which the crossings configuration
includes.
