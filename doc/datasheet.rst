ellwakerx datasheet
===================

ellwakerx is an on-off-keyed wake-up receiver macro for SKY130 with 1.8 V devices, with an
868 MHz and a 433.92 MHz band. A -55 dBm packet keyed on a 125 kHz subcarrier enters the
selected band's 50 Ohm pin and leaves as at least 113 uVp of 125 kHz baseband for the chip's
pattern correlator, which loads the output with 2 MOhm in parallel with 10 pF. The macro runs
from 1.62 to 1.98 V over -20 to 85 C, draws under 18 uA when listening in either band and
under 100 nA in power-down, and is ready less than 100 us after its enable rises. Each band's
tank inductor is a board part between two pins, and a three-bit trim, set once per part and
band by the chip, centres the selected band's tank. The band pin selects the band in
power-down. The 1 uA reference current and the 1 MHz clock come from the chip.

Block diagram
-------------

::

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

The match (wur_match) tunes the amplifier's input with a series MIM capacitor and a 38 nH
inductor on the board between the pins ind_tank and ind_cold. ind_tank is the amplifier's
input, and ind_cold sits on a 20 pF capacitor inside the macro that blocks DC, so lna_in keeps
the bias that the amplifier sets. A switched bank of three binary MIM units on ind_tank,
controlled by trim2 to trim0, centres the tank (see Tank trim). Every RF pin carries a pad and
ESD clamps. The RF amplifier (wur_lna) is a current-reuse pair of NMOS and PMOS common-source
devices sharing 6.2 uA at tt, self-biased through 358 kOhm of feedback. Its header is
degenerated, so its current follows the thermal voltage: 5.3 uA at ss_cold and 7.2 uA at
ff_hot, where the carrier is shortest.

The 433 MHz band has a front end of its own: the same match with a larger series capacitor
and trim units and a 104 nH inductor on the pins ind_tank_433 and ind_cold_433, and the same
amplifier at half the header current (3.2 uA at tt), because lna_out's capacitance costs half
the gain at half the carrier. Both trim banks follow trim2 to trim0, so the chip writes the
selected band's code.

The detector (wur_det) takes each band's lna_out through its own Cc and Rg, a 40 MHz
high-pass, onto a weak-inversion PMOS follower. The two followers share det_p, its current
source and its capacitor, and a replica follower on the same bias gives the reference det_n.
The band pin sets which band is live through two static select lines from wur_aon: the live
band's amplifier header takes pb and its follower's Rg returns to vb. The idle band's header
gate is parked at vdd with the pair's source clamped to vss, and its follower's Rg returns to
vdd, which cuts that follower off. Two held-off units on det_n balance the idle follower's
coupling from vdd, so supply ripple still cancels between det_p and det_n. The band-pass amplifier (wur_bbamp) is a two-stage op-amp, compensated through
common-gate buffers so that its output device follows the supply, in a non-inverting
band-pass with a gain of about nine, whose low corner is set by C1 (68 pF). The bias tree
(wur_bias) mirrors the reference into the lines nb, pb and vb, with pb cascoded and fed the
supply's ripple so that it follows vdd. The always-on control
(wur_aon) and the sequencer (wur_seq, sky130_fd_sc_hd cells on the switched rail vdd_seq) run
the power-down and wake-up described below.

wur_det and wur_bbamp are drawn by klayout.db scripts and every bench simulates them from
their extracted layouts. The match, the RF amplifier, the bias tree and the always-on
control are schematics with estimated wire loads, and so are the routes between blocks.
The pads and ESD clamps are estimates (see External parts and pins).

.. list-table::
   :header-rows: 1

   * - wur_det, 113 by 34 um
     - wur_bbamp, 191 by 232 um
   * - .. image:: pictures/wur_det.png
          :width: 320px
          :alt: wur_det layout
     - .. image:: pictures/wur_bbamp.png
          :width: 240px
          :alt: wur_bbamp layout

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - rf_in
     - input
     - 868 MHz from a 50 Ohm source, no DC path to the amplifier
   * - ind_tank
     - analog
     - tank end of the 868 MHz inductor, that amplifier's input
   * - ind_cold
     - analog
     - other end of that inductor, on the 20 pF DC block inside the macro
   * - rf_433
     - input
     - 433.92 MHz from a 50 Ohm source, no DC path to the amplifier
   * - ind_tank_433, ind_cold_433
     - analog
     - the 433 MHz inductor's pins, as ind_tank and ind_cold
   * - band
     - input
     - band select, vdd logic, low for 868 MHz and high for 433.92 MHz. Changed only while en
       is low (see Power-down and wake-up). Characterised with a 1 kOhm source
   * - trim2, trim1, trim0
     - input
     - tank trim code of the selected band, vdd logic, trim2 the most significant, may change
       while en is high. Characterised with a 1 kOhm source on each bit
   * - out
     - output
     - 125 kHz baseband to the correlator, DC level near det_p when listening
   * - en
     - input
     - enable, active high, low for power-down
   * - clk
     - input
     - 1 MHz clock, may run in power-down
   * - iref
     - input
     - 1 uA sunk into the macro, opened in power-down, not counted in the supply current. The
       source's compliance must end at vdd (see External parts and pins)
   * - ready
     - output
     - high once the output baseline has settled, low whenever en is low

External parts and pins
-----------------------

.. list-table::
   :header-rows: 1

   * - part
     - value
   * - tank inductor between ind_tank and ind_cold
     - 38 nH, plus or minus 2%, Q at least 10 at 868 MHz (modelled as Q 10, a series loss of
       20.7 Ohm)
   * - tank inductor between ind_tank_433 and ind_cold_433
     - 104 nH, plus or minus 2%, Q at least 10 at 433.92 MHz (modelled as Q 10, a series loss
       of 28.4 Ohm)
   * - bond and package, each RF pin (rf_in, ind_tank, ind_cold and the 433 MHz three)
     - 1 nH assumed in every bench
   * - pad and ESD at rf_in, rf_433, ind_cold and ind_cold_433
     - about 250 fF of junction (estimate)
   * - pad and ESD at ind_tank and ind_tank_433
     - about 50 fF of junction and 32 fF of pad (estimate), plus or minus 20%
   * - reference at iref
     - 1 uA from a source whose compliance ends at vdd, such as a PMOS mirror on vdd. In
       power-down the macro opens the pin and the source pulls it to vdd, so the iref switch
       sees at most vdd (1.98 V). A source that could rise above vdd would overstress it

The tank's ESD clamps keep rf_in's 54 um of junction edge each, in narrow stripes, to leave the
tank as little capacitance as their protection allows: every 100 fF on ind_tank costs about
1 dB of output. The benches put the pads' estimates inside the macro and the source, the
bond wires and the inductor on the board (``benches/board.inc``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typical
     - max
     - unit
   * - supply (vdd)
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - reference current into iref
     -
     - 1
     -
     - uA
   * - clock on clk, 50% duty cycle
     -
     - 1
     -
     - MHz
   * - carrier at rf_in
     -
     - 868
     -
     - MHz
   * - keying subcarrier
     -
     - 125
     -
     - kHz
   * - source resistance at rf_in
     -
     - 50
     -
     - Ohm
   * - load on out
     -
     - 2 MOhm in parallel with 10 pF
     -
     -

The benches drive clk with 10 ns edges through 500 Ohm and en through 1 kOhm. Figures are
simulated at the three corners below.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply (V)
     - temperature (C)
     - resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -20
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low

The three further crossings that the specification's ranges allow are recorded in the
Crossings record.

Electrical characteristics
--------------------------

Each figure is given with its source and its run. An extracted figure simulates wur_det and
wur_bbamp from their merged extractions and every other block from its schematic. A
schematic figure simulates every block from its schematic. Every bench puts the board of
``benches/board.inc`` around the RF pins, and every bench that the carrier reaches searches
the trim code of its band before its own run. A figure is given at the corners where its
bench runs.

.. list-table::
   :header-rows: 1

   * - run
     - what was run
   * - CI 27390f0
     - ``.ci/run`` in a clean clone of commit 27390f0 on two cores, the sign-off of the macro
       and of each drawn block (wur_bbamp's own configuration extracts the cell in full)
   * - CI 5f54fe3
     - ``.ci/run`` in a clean clone of commit 5f54fe3 on two cores, as CI 27390f0, with the wake
       benches run to 186 us; given for the power-down current after listening
   * - record 27390f0
     - ``signoff sim --schematic`` on commit 27390f0, each bench at each corner, no mismatch
       samples; its wake runs ended at 185 us, so their window 40 to 60 us after en fell closed
       5 ns early
   * - datasheet 2aaa92e
     - the ``signoff sim`` runs of ``make datasheet`` on commit 2aaa92e, wur_det and wur_bbamp
       extracted

868 MHz band
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 9 9 9 15

   * - parameter (bench)
     - limit
     - source
     - tt
     - ss_cold
     - ff_hot
     - run
   * - 125 kHz output at -55 dBm, uVp (chain)
     - at least 113
     - extracted
     - 245.9
     - 281.5
     - 186.6
     - CI 27390f0
   * -
     -
     - schematic
     - 327.2
     - 380.1
     - 244.2
     - record 27390f0
   * - lowest of 5 mismatch samples at -55 dBm, uVp (chain)
     - at least 113
     - extracted
     - 220.9
     - 248.7
     - 169.3
     - CI 27390f0
   * - output noise of the same circuit, uVrms (chain)
     -
     - extracted
     - 67.92
     - 62.49
     - 73.29
     - CI 27390f0
   * - signal-to-noise at -55 dBm, output over its noise, dB (chain)
     - at least 10.74 (project row, pending at ff_hot)
     - extracted
     - 11.18
     - 13.07
     - 8.12
     - CI 27390f0
   * -
     -
     - schematic
     - 13.61
     - 15.63
     - 10.42
     - record 27390f0
   * - lowest of 5 mismatch samples, signal-to-noise, dB (chain)
     - (the row judges the nominal runs)
     - extracted
     - 10.35
     - 12.11
     - 7.38
     - CI 27390f0
   * - output at -58 dBm, uVp, stretch (chain58)
     - at least 113
     - extracted
     - 123.3
     -
     -
     - CI 27390f0
   * -
     -
     - schematic
     - 164.1
     -
     -
     - record 27390f0
   * - S11 at 868 MHz at the searched trim code, dB (s11)
     - at most -6; -10 at tt (stretch); -10 at every corner (project row)
     - extracted
     - -30.5
     - -15.5
     - -15.7
     - CI 27390f0
   * -
     -
     - schematic
     - -30.7
     - -15.6
     - -15.7
     - record 27390f0
   * - trim code picked by the search (s11)
     -
     - extracted
     - 3
     - 1
     - 5
     - CI 27390f0
   * - carrier at the tank pin per volt of source, dB (s11)
     -
     - extracted
     - 9.91
     - 9.93
     - 9.72
     - CI 27390f0
   * - carrier at lna_out per volt of source, dB (s11)
     -
     - extracted
     - 10.77
     - 10.67
     - 10.31
     - CI 27390f0
   * -
     -
     - schematic
     - 11.79
     - 11.75
     - 11.25
     - record 27390f0
   * - output noise from 117 to 133 kHz, uVrms (noise)
     - at most 75 (tt); at every corner (project row)
     - extracted
     - 67.9
     - 62.5
     - 73.3
     - CI 27390f0
   * -
     -
     - schematic
     - 68.3
     - 62.9
     - 73.6
     - record 27390f0
   * - supply rejection, vdd to out, worst from 117 to 133 kHz, dB (psrr)
     - at least 40 (project row)
     - extracted
     - 55.6
     - 53.0
     - 53.0
     - CI 27390f0
   * -
     -
     - schematic
     - 57.2
     - 56.4
     - 57.7
     - record 27390f0
   * - band-pass loop phase margin, deg (loop)
     - at least 55
     - extracted
     - 77.4
     - 78.1
     - 77.0
     - CI 27390f0
   * -
     -
     - schematic
     - 79.5
     - 79.5
     - 79.7
     - record 27390f0
   * - band-pass loop phase margin of wur_bbamp alone, deg (bbloop)
     - at least 55
     - extracted
     - 77.9
     - 78.6
     - 77.5
     - CI 27390f0
   * -
     -
     - schematic
     - 79.5
     - 79.5
     - 79.7
     - record 27390f0
   * - RF amplifier loop phase margin, deg (rfloop)
     - at least 45
     - extracted
     - 84.7
     - 84.1
     - 85.1
     - CI 27390f0
   * -
     -
     - schematic
     - 84.9
     - 84.2
     - 85.3
     - record 27390f0
   * - front-end conversion, drop of det_p against vb at -55 dBm CW, uV (detconv)
     - at least 21 (project row)
     - extracted
     - 44.7
     - 50.9
     - 35.1
     - CI 27390f0
   * -
     -
     - schematic
     - 58.9
     - 67.6
     - 45.6
     - record 27390f0
   * - enable to ready, us (wake)
     - at most 100
     - extracted
     - 58.5
     - 59.5
     - 58.5
     - CI 27390f0
   * -
     -
     - schematic
     - 58.5
     - 59.5
     - 58.5
     - record 27390f0
   * - supply current when listening, bench reference excluded, uA (wake)
     - at most 18 (tt)
     - extracted
     - 17.6
     - 16.4
     - 18.9
     - CI 27390f0
   * -
     -
     - schematic
     - 17.7
     - 16.6
     - 19.0
     - record 27390f0
   * - supply current in power-down, clock running, nA (pd)
     - at most 100 (ff_hot)
     - extracted
     - 0.81
     - 0.46
     - 42.40
     - CI 27390f0
   * -
     -
     - schematic
     - 0.76
     - 0.43
     - 42.44
     - record 27390f0
   * - supply current 40 to 60 us after en falls from listening, clock running, nA (wake)
     - at most 100 (ff_hot)
     - extracted
     - 6.21
     - 8.34
     - 45.97
     - CI 5f54fe3
   * -
     -
     - schematic
     - 5.78
     - 7.67
     - 45.94
     - record 27390f0
   * - largest voltage across the iref switch, V (pd)
     - at most 1.98 (project rows)
     - extracted
     - 1.80
     - 1.62
     - 1.98
     - CI 27390f0
   * - output baseline from ready, largest distance from final, uV (wake)
     - at most 50
     - extracted
     - 0.111
     - 0.449
     - 0.108
     - CI 27390f0
   * -
     -
     - schematic
     - 0.088
     - 0.247
     - 0.115
     - record 27390f0
   * - RF amplifier current from ready, largest distance from final, % (wake)
     - at most 5
     - extracted
     - 9.1e-07
     - 1.5e-06
     - 1.6e-06
     - CI 27390f0
   * -
     -
     - schematic
     - 1e-06
     - 1.6e-06
     - 1.6e-06
     - record 27390f0
   * - lna_out level from ready, largest distance from final, % (wake)
     - at most 5
     - extracted
     - 2.1e-05
     - 1.1e-05
     - 0.0082
     - CI 27390f0
   * -
     -
     - schematic
     - 2.4e-05
     - 1.3e-05
     - 0.0082
     - record 27390f0
   * - band-pass gain at 125 kHz, replica as the source of R1 (bandpass)
     - at least 6.5 (project row)
     - extracted
     - 8.93
     - 9.09
     - 8.56
     - CI 27390f0
   * -
     -
     - schematic
     - 8.92
     - 9.09
     - 8.55
     - record 27390f0
   * - envelope model minus transistor chain, 125 kHz amplitude at -55 dBm, dB (model)
     - within 1.5
     - model against extracted
     - +0.439
     - +0.701
     - +0.280
     - CI 27390f0

433.92 MHz band
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 9 9 9 15

   * - parameter (bench)
     - limit
     - source
     - tt
     - ss_cold
     - ff_hot
     - run
   * - 125 kHz output at -55 dBm, uVp (chain433)
     - at least 113
     - extracted
     - 287.4
     - 349.5
     - 208.0
     - CI 27390f0
   * -
     -
     - schematic
     - 358.9
     - 446.5
     - 254.9
     - record 27390f0
   * - S11 at 433.92 MHz at the searched trim code, dB (s11_433)
     - at most -6; -10 (project row)
     - extracted
     - -22.1
     - -21.9
     - -13.7
     - CI 27390f0
   * -
     -
     - schematic
     - -22.1
     - -22.0
     - -13.7
     - record 27390f0
   * - trim code picked by the search (s11_433)
     -
     - extracted
     - 3
     - 1
     - 5
     - CI 27390f0
   * - carrier at lna_out_433 per volt of source, dB (s11_433)
     -
     - extracted
     - 11.51
     - 11.64
     - 10.86
     - CI 27390f0
   * -
     -
     - schematic
     - 12.26
     - 12.46
     - 11.53
     - record 27390f0
   * - output noise from 117 to 133 kHz, uVrms (noise433)
     - at most 75
     - extracted
     - 67.9
     - 62.5
     - 73.3
     - CI 27390f0
   * -
     -
     - schematic
     - 68.3
     - 62.9
     - 73.6
     - record 27390f0
   * - supply rejection, vdd to out, worst from 117 to 133 kHz, dB (psrr433)
     - at least 40
     - extracted
     - 56.1
     - 53.8
     - 53.8
     - CI 27390f0
   * -
     -
     - schematic
     - 57.4
     - 58.2
     - 58.5
     - record 27390f0
   * - RF amplifier loop phase margin, deg (rfloop433)
     - at least 45
     - extracted
     - 86.6
     - 86.1
     - 86.8
     - CI 27390f0
   * -
     -
     - schematic
     - 86.7
     - 86.2
     - 86.9
     - record 27390f0
   * - enable to ready, us (wake433)
     - at most 100
     - extracted
     - 58.5
     - 59.5
     - 58.5
     - CI 27390f0
   * -
     -
     - schematic
     - 58.5
     - 59.5
     - 58.5
     - record 27390f0
   * - supply current when listening, bench reference excluded, uA (wake433)
     - at most 18 (tt)
     - extracted
     - 14.6
     - 13.8
     - 15.4
     - CI 27390f0
   * -
     -
     - schematic
     - 14.7
     - 14.0
     - 15.5
     - record 27390f0
   * - supply current in power-down, band high, clock running, nA (pd433)
     - at most 100 (ff_hot)
     - extracted
     - 0.82
     - 0.48
     - 42.41
     - CI 27390f0
   * -
     -
     - schematic
     - 0.78
     - 0.44
     - 42.45
     - record 27390f0
   * - supply current 40 to 60 us after en falls from listening, band high, clock running, nA (wake433)
     - at most 100 (ff_hot)
     - extracted
     - 5.69
     - 8.17
     - 44.36
     - CI 5f54fe3
   * -
     -
     - schematic
     - 5.26
     - 7.50
     - 44.32
     - record 27390f0
   * - output baseline from ready, largest distance from final, uV (wake433)
     - at most 50
     - extracted
     - 0.111
     - 0.432
     - 0.107
     - CI 27390f0
   * -
     -
     - schematic
     - 0.088
     - 0.234
     - 0.109
     - record 27390f0
   * - RF amplifier current from ready, largest distance from final, % (wake433)
     - at most 5
     - extracted
     - 1.8e-06
     - 2.6e-06
     - 1.2e-06
     - CI 27390f0
   * -
     -
     - schematic
     - 1.9e-06
     - 2.9e-06
     - 1.4e-06
     - record 27390f0
   * - lna_out_433 level from ready, largest distance from final, % (wake433)
     - at most 5
     - extracted
     - 2.3e-05
     - 1.2e-05
     - 0.0066
     - CI 27390f0
   * -
     -
     - schematic
     - 2.6e-05
     - 1.4e-05
     - 0.0066
     - record 27390f0
   * - idle band amplifier current, either band, uA (bandsel)
     - at most 0.01 (project row)
     - extracted
     - 9.4e-11
     - 4.3e-14
     - 7.4e-08
     - CI 27390f0
   * -
     -
     - schematic
     - 9.4e-11
     - 4.3e-14
     - 7.4e-08
     - record 27390f0
   * - live band amplifier header current, lower band of the two, uA (bandsel)
     - at least 1 (project row)
     - extracted
     - 3.18
     - 2.72
     - 3.66
     - CI 27390f0
   * -
     -
     - schematic
     - 3.18
     - 2.72
     - 3.66
     - record 27390f0
   * - det_n - det_p at the operating point, either band, mV (bandsel)
     - at most 5 (project row)
     - extracted
     - 5.5e-07
     - 7.2e-07
     - 7.1e-06
     - CI 27390f0
   * -
     -
     - schematic
     - 5.5e-07
     - 6.9e-07
     - 7.1e-06
     - record 27390f0
   * - envelope model minus transistor chain, 125 kHz amplitude at -55 dBm, dB (model433)
     - within 1.5
     - model against extracted
     - +0.486
     - +0.686
     - +0.367
     - CI 27390f0

The supply current row binds at tt. Away from tt the RF amplifier's current follows the
thermal voltage by design, so the listening current is 18.9 uA at ff_hot at 868 MHz and
15.4 uA at 433.92 MHz, whose amplifier runs at half the header (CI 27390f0, extracted). The
bandsel rows hold in both bands in the same run: the idle band's amplifier draws at most 7.4e-8 uA, and the live band's select pass
carries pb to the header gate within 3e-6 mV.

The signal-to-noise row is the project's: the 125 kHz output at -55 dBm over the output noise
of the same circuit from 117 to 133 kHz, at least 10.74 dB, 1 dB over the ratio at which the
868 MHz pattern record decoded (Pattern result at 4 kbps). It is met at tt and ss_cold and
not at ff_hot (8.12 dB), where it stands in the project's pending list; the schematic reaches
10.42 dB there, and the design notes (section Signal-to-noise at 85 C) give the budget and
what was tried. The 433.92 MHz chain runs no noise analysis; its output over the noise433
figure is 12.5, 15.0 and 9.1 dB at tt, ss_cold and ff_hot, worked from the extracted figures of
the table (CI 27390f0).

In the same runs fs_bias and fs_bb stay below 1 uV and ready within 1 ppm of vdd in every
listening bench. The wake-up times are given under Power-down and wake-up. The chain's output
at ff_hot over 30 mismatch samples in both bands and the convergence of the chain figure are
recorded in the Design notes (sections Mismatch record and Convergence of the chain figure).

.. figure:: pictures/output_55dbm.png
   :alt: output waveform at -55 dBm

   Output at -55 dBm at 868 MHz, tt, extracted (chain, datasheet 2aaa92e). The keying starts
   at 2 us and the amplitude is fitted from 4 to 14 us.

.. figure:: pictures/s11.png
   :alt: S11 against frequency at rf_in

   Input reflection at rf_in from 700 to 1050 MHz at the three corners, each at the trim code
   that its search picked (3, 1 and 5), extracted (s11, datasheet 2aaa92e).

.. figure:: pictures/s11_433.png
   :alt: S11 against frequency at rf_433

   Input reflection at rf_433 from 350 to 525 MHz at the three corners, each at the trim code
   that its search picked (3, 1 and 5), extracted (s11_433, datasheet 2aaa92e).

.. figure:: pictures/noise_density.png
   :alt: output noise density

   Output noise density with rf_in terminated in 50 Ohm, tt, extracted (noise,
   datasheet 2aaa92e). The band of the noise row is shaded.

Tank trim
---------

The tank's centre follows the MIM capacitors (about -11% to +12% between the capacitor
corners), the pad junctions and the inductor's tolerance, so each part is trimmed once. The
code on trim2, trim1 and trim0 (trim2 the most significant) switches 0 to 7 units of about
48 fF onto the tank pin. Code 0 is the least capacitance and the highest centre frequency.

The 433 MHz tank carries about 1.3 pF against about 0.9 pF at 868 MHz, so its trim units are
larger (about 80 fF a code at tt) to cover the same spread. Both banks follow the same three
pins, and each band needs a code of its own.

Per-part procedure, at the chip's production test, once for each band:

1. With en low, set band for the band to be trimmed. Raise en and wait for ready.
2. Apply that band's carrier (868 MHz at rf_in or 433.92 MHz at rf_433), keyed at 125 kHz, at
   -55 dBm or stronger but below -40 dBm, where the detector is still square-law.
3. For each code from 0 to 7, set the code, wait 20 us for the output to settle, and measure
   the 125 kHz amplitude at out with the chip's correlator.
4. Store the code with the largest amplitude for that band, and apply it whenever the macro
   is enabled in that band.

The code may change while en is high. The benches choose the code the same way, on the
carrier at the selected band's lna_out in an AC step at its carrier, which the output follows
as its square. At the sign-off corners they pick codes 3 (tt), 1 (ss_cold) and 5 (ff_hot) in
either band (CI 27390f0); over the 868 MHz inductor's plus and minus 2% and the pads' plus and minus 20%
the codes range from 1 to 6 (Crossings record). The tolerance record was not run in the
433 MHz band.

Power-down and wake-up
----------------------

en low holds the macro in power-down. To wake it, set band and the trim code of that band,
raise en and wait for ready. Raise en only once vdd is steady within 1.62 to 1.98 V, because
ready does not allow for a supply that is still rising. The output carries the received
baseband from ready onwards, with its baseline settled. Lowering en returns the macro to
power-down at once, from any phase. Entered from listening, power-down draws 6.2, 8.3 and
46.0 nA at tt, ss_cold and ff_hot from 40 to 60 us after en falls (5.7, 8.2 and 44.4 nA in
the 433.92 MHz band; wake and wake433, CI 5f54fe3, extracted), against 100 nA at ff_hot.

band may change only while en is low. Its select lines are static logic on vdd and settle
within nanoseconds, and in power-down pb at vdd and vb at vss hold both bands' amplifiers and
followers off whatever band says, so every wake-up starts in the band that it listens in and
runs the same sequence in either band. A change of band while en is high was not simulated:
the newly live amplifier and follower would start without the fast-settle phase, and the
output baseline would step.

In power-down, pd is high and the always-on control holds every other block off:

- The bias tree opens iref and clamps nb to vss, pb to vdd and vb to vss, so every mirror is
  off.
- The header of the switched rail is off, so vdd_seq is unpowered and collapses.
- The clock gate is closed and holds the sequencer's clock low.
- The isolation stage drives fs_bias and fs_bb high and ready low, whatever the unpowered
  sequencer's outputs do.
- The band-pass amplifier's hold device pulls the gate of its output device to vdd, so the
  output stage is off whatever level that gate held when en fell.
- out falls towards vss through the correlator's load. It follows det_n, which C1 and the
  feedback resistors join to it and which discharges more slowly in the cold (the crossings'
  wake deck at ss_rc_low on commit 27390f0, run again with det_n written out: det_n 27 mV and
  out 71 mV 60 us after en falls, from 1.07 V). From 40 to 60 us after en falls from
  listening, out is at most 90, 154 and 44 mV at tt, ss_cold and ff_hot in either band (wake
  and wake433, CI 5f54fe3). Entered from the operating point with en low, as
  the wake bench starts, out is near vss.

The clock may keep running in power-down.

When en rises, the macro wakes in this order:

1. pd falls. The header raises vdd_seq within a few nanoseconds, the bias tree takes the
   reference and charges the mirror gates, fs_bias shorts the resistor of the vb filter, and
   fs_bb holds the band-pass by shorting R1.
2. The rail sense sees vdd_seq at full level and raises rail_good through an RC delay and a
   Schmitt inverter. en AND rail_good releases the sequencer's clear and the isolation
   together. The sequencer leaves its clear with fs_bias and fs_bb high and ready low, the
   levels that the isolation held.
3. The clock gate's enable rises behind a second RC delay, and a latch opens the gate at the
   clock's next low phase, so the gated clock starts with a whole rising edge of clk and no
   clock edge meets the release of the flip-flops' set and reset.
4. After two cycles of its reset synchroniser the sequencer counts 30 clock cycles and
   lowers fs_bias, 6 more and lowers fs_bb, and 20 more and raises ready.

Each time below is taken where a signal crosses half of vdd (the switched rail at 0.9 of
vdd), from en's crossing unless the table names the clear's release. The times come from the
wake bench at 868 MHz, run with wur_det and wur_bbamp extracted (CI 27390f0). The wake433
bench of the same run gives every time within 0.4 ns of these.

.. list-table::
   :header-rows: 1

   * - event
     - bench
     - tt
     - ss_cold
     - ff_hot
     - min
     - max
   * - vdd_seq at 0.9 of vdd, from en (ns)
     - wake
     - 1.41
     - 3.07
     - 0.62
     - 0.62
     - 3.07
   * - clear released (rail_good), from en (us)
     - wake
     - 0.99
     - 1.47
     - 0.71
     - 0.71
     - 1.47
   * - gated clock's first edge, from the clear's release (ns)
     - wake
     - 491.4
     - 1013.0
     - 775.7
     - 491.4
     - 1013.0
   * - fs_bias falls, from the clear's release (us)
     - wake
     - 31.49
     - 32.01
     - 31.78
     - 31.49
     - 32.01
   * - fs_bias falls, from en (us)
     - wake
     - 32.49
     - 33.49
     - 32.49
     - 32.49
     - 33.49
   * - fs_bb falls, from en (us)
     - wake
     - 38.49
     - 39.49
     - 38.49
     - 38.49
     - 39.49
   * - ready rises, from en (us)
     - wake
     - 58.49
     - 59.49
     - 58.49
     - 58.49
     - 59.49

The specification's limit is 100 us from en to ready. The project's own rows hold fs_bias
for at least 30 us from the clear's release and the gated clock's first edge at least 20 ns
after it. The sequence counts whole clock cycles from the first clock edge after the gate
opens, so the time to ready moves by one cycle with the clear's place in the clock period
(59.5 us at ss_cold against 58.5 us at tt and ff_hot in this run).

What en low does depends on the phase that it meets:

.. list-table::
   :header-rows: 1

   * - phase
     - effect of en falling
   * - before the clear's release (rail_good low)
     - pd rises and turns the header and the bias tree off. The clear stays asserted.
   * - fast-settle (fs_bias high), band-pass hold (fs_bb high) or guard (ready low)
     - en AND rail_good falls at once. The clear sets fs_bias and fs_bb and resets the
       counter, and the isolation drives fs_bias and fs_bb high. pd turns the header and the
       bias tree off.
   * - listening (ready high)
     - The isolation lowers ready at once and drives fs_bias and fs_bb high. pd turns the
       header and the bias tree off.

In every phase the clock gate closes behind its RC delay after en falls, while the clear
already holds the flip-flops. en also sits in the rail sense, so rail_good falls one
rail-sense delay after en whether or not the rail has collapsed, and the next rise of en runs
the whole sequence again. Hold en low for at least 2 us, longer than the rail-sense delay
(0.7 to 1.5 us on the rising edge at the three corners) and the clock gate's delay. The
falling delays were not measured, and shorter low pulses were not simulated.

.. figure:: pictures/wake.png
   :alt: wake-up waveform

   Wake-up at tt with no RF input, extracted (wake, datasheet 2aaa92e), the first 100 us of
   the 120 us run. en rises at 5 us. Each logic line is drawn from vss to vdd.

Envelope model
--------------

``model/ellwakerx_env.va`` is a Verilog-A model of the listening macro that works on the
carrier's envelope, so a run takes seconds where the transistor chain takes minutes. It is
compiled by OpenVAF (``make model``, into ``build/model/ellwakerx_env.osdi``) and has three
terminals:

.. list-table::
   :header-rows: 1

   * - terminal
     - description
   * - env
     - input, the carrier's amplitude in volts at the open terminals of a 50 Ohm source
       (1.125 mV for -55 dBm available). It draws no current.
   * - out
     - output, through 100 Ohm, into the correlator's load, which the netlist must supply
   * - vss
     - reference

Its equations, in signal order, are the front end's square law with compression
(drop = k_conv P / (1 + P / p_comp), where P = env^2 / 400 Ohm is the available power), the
detector's first-order low-pass at f_det, the band-pass stage (c1 charging through r1 from
the inverting input, and a gain of 1 + r2 / r1 at mid-band), the loop's second-order high
corner (f_loop, q_loop) and the output level v_out, from which out falls with the detected
carrier. r1 includes the replica's output resistance, and c1 is held at the drawn 68 pF while
r1 and r2 carry the corner's capacitance.

The parameters are fitted at each corner from two transistor benches of the listening macro
(``model/bench.py``): five carrier bursts from -61 to -37 dBm give k_conv and p_comp, and an AC
bench driven at det_p gives f_det and the band-pass. Each band has its own parameter set,
fitted with that band's front end at its carrier (``model/bench.py --band 433`` for 433.92
MHz). The sign-off's benches ``model`` and ``model433`` then run the model and the transistor
chain of their band with the same keying at -55 dBm and print the difference of their 125 kHz
amplitudes. In the 2-core CI run of commit 27390f0 the model gave 258.7, 305.1 and 192.7 uVp at
tt, ss_cold and ff_hot against the extracted chain's 245.9, 281.5 and 186.6 uVp at 868 MHz
(+0.44, +0.70 and +0.28 dB), and 304.0, 378.2 and 217.0 uVp against 287.4, 349.5 and 208.0 uVp
at 433.92 MHz (+0.49, +0.69 and +0.37 dB), each chain at its searched trim code.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - tt, 868
     - ss_cold, 868
     - ff_hot, 868
     - tt, 433
     - ss_cold, 433
     - ff_hot, 433
   * - k_conv
     - V/W
     - 14471
     - 16773
     - 11250
     - 17011
     - 20792
     - 12670
   * - p_comp
     - W
     - 3.368e-6
     - 2.694e-6
     - 4.678e-6
     - 2.992e-6
     - 2.684e-6
     - 3.960e-6
   * - f_det
     - Hz
     - 1.815e6
     - 1.677e6
     - 1.885e6
     - 1.810e6
     - 1.667e6
     - 1.884e6
   * - r1
     - Ohm
     - 48577
     - 58641
     - 39926
     - 48594
     - 58665
     - 39938
   * - r2
     - Ohm
     - 421114
     - 507017
     - 341683
     - 421129
     - 507043
     - 341692
   * - c1
     - F
     - 7e-11
     - 7e-11
     - 7e-11
     - 7e-11
     - 7e-11
     - 7e-11
   * - f_loop
     - Hz
     - 5.480e10
     - 2.486e13
     - 3.741e10
     - 2.016e11
     - 1.519e13
     - 4.594e15
   * - q_loop
     -
     - 1.322e-5
     - 2.897e-8
     - 1.819e-5
     - 3.595e-6
     - 4.747e-8
     - 1.483e-10
   * - f_loop q_loop
     - Hz
     - 7.24e5
     - 7.2e5
     - 6.81e5
     - 7.25e5
     - 7.21e5
     - 6.81e5
   * - v_out
     - V
     - 0.8285
     - 1.0465
     - 0.5939
     - 0.8285
     - 1.0465
     - 0.5939

The parameters come from ``make modelfit`` on commit 2aaa92e (wur_det and wur_bbamp
extracted, the front end at each corner's searched trim code), which writes them to
``build/modelfit/spec/modelfit/CORNER/model_parameters.txt`` and, for 433.92 MHz,
``build/modelfit/spec/modelfit433/CORNER/model_parameters.txt``. They were not fitted again
by ``make modelfit`` after wur_bbamp gained its power-down hold device; the model benches of
the CI run of commit 27390f0, which fit them anew at each corner and band, gave every
parameter within 0.15% of the table (f_loop and q_loop through their product), and the
transfer and pattern records below stand from commit 2aaa92e. The band-pass parameters
agree between the bands, because everything from det_p on is shared; the 433 MHz front end
converts about 18% more power into drop at tt. Since the op-amp's common-gate compensation, the
band-pass stage's high side is one real pole: the fit drives q_loop towards zero and f_loop
upwards, and only their product, the pole at 0.68 to 0.73 MHz, carries meaning (with q_loop
far below 0.5 the second-order corner is a pole at f_loop q_loop and a second pole at
f_loop / q_loop, out of reach). The fit's rms error in the complex log of the gain is 0.005
to 0.009. The two parameters are kept so that one model serves a loop with a complex pair.
In ngspice the model is used as follows (868 MHz, tt)::

   .control
   pre_osdi build/model/ellwakerx_env.osdi
   .endc
   .model envelope ellwakerx_env (k_conv=14471 p_comp=3.368e-6 f_det=1.815e6 r1=48577
   + r2=421114 c1=68e-12 f_loop=5.480e10 q_loop=1.322e-5 v_out=0.8285)
   nwakeup env out 0 envelope
   rload out 0 2meg
   cload out 0 10p

The model holds only the listening state. It has no noise, no carrier, no input match and no
power-down or wake-up, and its output has no swing limit. Its conversion is fitted up to
-37 dBm, so it extrapolates above that power.

.. figure:: pictures/transfer.png
   :alt: output amplitude against input power at 868 MHz

   125 kHz output amplitude against available power at rf_in on the model, at the three
   corners' 868 MHz parameters (``make transfer`` on commit 2aaa92e). Above -37 dBm the model
   extrapolates its fitted compression.

.. figure:: pictures/transfer_433.png
   :alt: output amplitude against input power at 433.92 MHz

   The same at rf_433 with the 433.92 MHz parameters (``make transfer`` on commit 2aaa92e).

.. list-table::
   :header-rows: 1

   * - input (dBm)
     - tt, 868 (uVp)
     - ss_cold, 868 (uVp)
     - ff_hot, 868 (uVp)
     - tt, 433 (uVp)
     - ss_cold, 433 (uVp)
     - ff_hot, 433 (uVp)
   * - -70
     - 8.186
     - 9.659
     - 6.096
     - 9.621
     - 11.97
     - 6.864
   * - -60
     - 81.84
     - 96.56
     - 60.95
     - 96.18
     - 119.7
     - 68.63
   * - -58
     - 129.7
     - 153
     - 96.59
     - 152.4
     - 189.6
     - 108.8
   * - -56
     - 205.5
     - 242.4
     - 153.1
     - 241.5
     - 300.4
     - 172.3
   * - -50
     - 816.2
     - 962.4
     - 608.4
     - 958.9
     - 1193
     - 684.7
   * - -40
     - 7951
     - 9315
     - 5969
     - 9310
     - 11542
     - 6696
   * - -30
     - 63151
     - 70491
     - 50244
     - 72147
     - 87271
     - 54827

``make transfer`` writes every point from -70 to -30 dBm in 2 dB steps to
``build/model/transfer.txt`` and ``build/model/transfer_433.txt``. The model gives 113 uVp at
about -58.6, -59.3 and -57.3 dBm at tt, ss_cold and ff_hot at 868 MHz, and at about -59.3,
-60.2 and -57.8 dBm at 433.92 MHz (interpolated in dB between the record's points), with the
front end at each corner's searched trim code.

Pattern result at 4 kbps
------------------------

``make pattern`` sends a wake-up pattern through the model at each corner's parameters, in
each band. The pattern is 32 bits at 4 kbps, an 8-bit preamble (10101010) and a 24-bit word
(110100111000101101100101), Manchester coded as a keyed chip then a quiet chip for a 1. Each
keyed chip is 125 us of carrier keyed by the 125 kHz subcarrier with 50 ns edges. A plain
stand-in for the correlator takes the 125 kHz amplitude of each chip from I and Q over its
middle 100 us and decides each bit by the larger of its two chips. The model is silent, so
noise with the output noise density of the band's noise bench at the same corner is added to
its output from a fixed seed. That density gives 67.92, 62.49 and 73.28 uVrms from 117 to
133 kHz at tt, ss_cold and ff_hot at 868 MHz, and 67.94, 62.52 and 73.30 uVrms at 433.92 MHz
(the noise runs of ``make pattern`` on commit 2aaa92e, wur_det and wur_bbamp extracted, each
corner at its searched trim code). The smallest bit amplitude is taken from the noiseless
output.

The record starts at -55 dBm and steps down by 1 dB until the first bit error; where -55 dBm
does not decode, it steps up until the pattern does.

.. list-table::
   :header-rows: 1

   * - band, corner
     - smallest bit at -55 dBm (uVp)
     - bit errors at -55 dBm
     - weakest power with no bit error (dBm)
     - smallest bit there (uVp)
     - that over the noise
   * - 868 MHz, tt
     - 257.7
     - 0
     - -56
     - 204.7
     - 3.01
   * - 868 MHz, ss_cold
     - 303.8
     - 0
     - -57
     - 191.8
     - 3.07
   * - 868 MHz, ff_hot
     - 192.0
     - 0
     - -55
     - 192.0
     - 2.62
   * - 433.92 MHz, tt
     - 302.8
     - 0
     - -57
     - 191.1
     - 2.81
   * - 433.92 MHz, ss_cold
     - 376.5
     - 0
     - -58
     - 188.8
     - 3.02
   * - 433.92 MHz, ff_hot
     - 216.1
     - 0
     - -55
     - 216.1
     - 2.95

The pattern decodes without error at -55 dBm at every corner in both bands, at ff_hot with
no step to spare. The stand-in decides each bit on its own two chips, whereas a correlator
matched to the whole pattern gains from all of them; the result is a record of the model's
output through a simple decoder with one noise draw, and not the macro's sensitivity, which
the specification gives as the 125 kHz amplitude (met at every corner). The largest ratio of
smallest bit to noise at a weakest decoding power at 868 MHz, 3.07 at ss_cold, sets the
project's signal-to-noise row at 1 dB over it, 10.74 dB (see Electrical characteristics); the
433.92 MHz record's largest is 3.02. The record was made by ``make pattern`` on commit
2aaa92e and is written to ``build/model/pattern.txt`` and ``build/model/pattern_433.txt``.
The record of commit e8a2daf, before the second band, gave 3.04 at tt and set the row at
10.66 dB. Before the feedback resistor's change (commit 4a9c73d) the stand-in made 1 bit error
in 32 at ff_hot at -55 dBm.

Plots
-----

The plots are drawn from the runs of ``make datasheet``, which runs ``make transfer`` and the
benches s11, s11_433, noise, chain and wake of the sign-off configuration with ``signoff sim``
into ``build/datasheet``, and then draws every plot into ``doc/pictures``::

   make datasheet

The plot step alone is::

   python3 analysis/datasheet_plots.py --runs build/datasheet --out doc/pictures \
      --transfer build/model/transfer.txt --transfer-433 build/model/transfer_433.txt

The wake run's ``signoff sim`` exits with 1, because the active current, which the
specification binds at tt only, reads 18.9 uA at ff_hot; make goes on past it. The plot step
needs matplotlib and Pillow, stops with an error when a run, a figure or a named transfer file
is missing, and prints the wake-up times over the three corners. Without ``--transfer`` or
``--transfer-433`` that band's transfer plot is not drawn. The layout pictures are made by
``make pictures``.
