Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding
below is a failing case worked by hand from the plan, with the fix that was taken into the
design and the bench or run that covers it. Benches are the decks in ``benches/``, run by
``signoff run signoff/ellwakerx.toml``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - The replica follower's output resistance (about 48 kOhm at 0.75 uA) sits in series with
       R1, so the band-pass gain at 125 kHz drops to about 5 and the feedback factor rises,
       leaving 30 to 40 degrees of phase margin.
     - serious
     - The replica runs at twice the detector's current and width. Its output resistance is
       counted as part of R1 and of the feedback factor at -20 and 85 C.
     - ``loop`` at every corner (row ``loop_phase_margin``); ``chain`` at every corner;
       ``bandpass``, the band-pass gain at 125 kHz driven at det_p with the replica as the
       source of R1, at every corner (row ``bandpass_gain``, at least 6.5)
   * - R2
     - The RF amplifier is diode-connected at baseband through Rf, so its flicker noise and
       Rf's thermal noise reached det_p one for one (about 134 uVrms at the output).
     - serious
     - The detector gate takes lna_out through Cc and sits on vb through Rg (high-pass near
       40 MHz). The replica gate sits on vb. Op-amp input devices are at least 50 um2.
     - ``noise`` at tt (row ``noise``); the run keeps ``noise_top5.txt``, the five largest
       contributors
   * - R3
     - The sequencer's rail comes up as the synchroniser clear releases, so the flip-flops
       start in random states and ready can rise about 1 us after en.
     - serious
     - rail_good senses the switched rail. The clear, the clock gate and the isolation use en
       AND rail_good, and the rising edge of rail_good is delayed by about 1 us. The clock
       gate takes it a further 43 to 75 ns later (S3).
     - ``wake`` at every corner prints the rail voltage and the counter at the clear's release
       (rows ``wake_rail_at_clear`` and ``wake_count_at_clear``); ``seqbench`` starts the RTL
       from unknown and from seeded random registers with rail_good low (row
       ``logic_reset``)
   * - R4
     - Releasing fast-settle shortly before ready leaves the band-pass recovering, and switch
       charge injection on a 1 pF node shows as about 1 mV at the output.
     - serious
     - fs_bias is released first and fs_bb later. Switches on high-impedance nodes carry
       dummies. The final value comes from a fit of the tail.
     - ``wake`` at every corner (row ``wake_baseline``), which also prints each release step
   * - R5
     - Benches that start from an operating point can leave the flip-flops metastable, with
       the bypass switches half on.
     - serious
     - Every listening bench sets the flip-flops with ``.ic`` (``.nodeset`` for AC and noise)
       and prints the sequencer's outputs.
     - rows ``listen_*`` on every listening bench at every corner
   * - R6
     - Gate lines parked at the rails take about 53 us to charge from 1 uA at ss_cold.
     - serious
     - Mirror levels are sized to charge in 10 us or less at ss_cold. The PMOS line runs at
       1 uA at all times, through a diode of four units, and has no fast-settle boost,
       because the end of a boost stepped det_p - det_n by 0.5 to 0.9 mV.
     - ``wake`` prints each gate line's distance from final when fs_bias falls
       (at most 0.003 mV on nb and pb and 0.33 mV on vb at every corner, schematic record of
       commit 28194b6's circuits; the extracted figures are in the README's run)
   * - R7
     - A model built from linear amplifier gain and a detector coefficient misses the
       amplifier's own rectification.
     - serious
     - The model takes the front end's conversion from one bench of the whole listening
       macro (match, amplifier and detector together, with their loads) at five powers.
     - ``model`` at every corner (row ``model_agreement``, within 1.5 dB of the transistor
       chain)
   * - R8
     - The chain bench costs 4 to 6 minutes a run, and the sequencer's cells could multiply
       it.
     - moderate
     - One tt chain run was timed with and without the cells (see the design notes).
       The convergence check is ``make converge``.
     - ``make converge``; timing in the design notes
   * - R9
     - The MIM capacitance spreads -11% to +12% at the cap corners, and a match tuned for the
       largest step-up gave -3.9 dB.
     - moderate
     - The first landing's match used 56 nH, centred by the series capacitor between the
       capacitor corners. The inductor now sits off chip on its own pins (38 nH) and a tank
       trim centres the tank at each corner (R17, R21).
     - ``s11`` at every corner (rows ``s11`` and ``s11_trimmed``)
   * - R10
     - In power-down iref was diverted to vss, and an ideal reference into an opened pin has
       no operating point. A latch clock gate leaks.
     - moderate
     - iref is opened by a series switch and the bench reference has a compliance clamp. The
       clock gate's latch (S3) is a static NOR pair that gate_en_n holds cleared in
       power-down, with its set stack cut there, so it adds only the leakage of its devices:
       42.07 nA at ff_hot with it (pd, extracted, CI run of commit f8e1003) against 42.05 nA
       without it (pd, extracted, CI run of commit aa6e051).
     - ``pd`` at ff_hot (row ``powerdown_current``)

Second review
-------------

A second reading of the plan and the specification, with nothing simulated, raised two more
cases (S1 and S2). Each was run as the shortest bench that shows it. S3 came later, from the
crossings run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - S1
     - A plain inverter pair senses the switched rail and trips near 0.8 V, where the standard
       cells are not characterised. At ss_cold the clear could end before the flip-flops have
       taken it, and a counter that starts at a random count can raise ready at once.
     - serious
     - rail_good rises through an RC of about 1 us and a Schmitt inverter, so the clear and
       the isolation hold until the rail is full. A falling en acts at once through en AND
       rail_good.
     - ``wake`` at every corner: rows ``wake_rail_at_clear`` (at least 0.95 of vdd) and
       ``wake_count_at_clear`` (zero)
   * - S2
     - No bench shows that the RF amplifier is biased when ready rises. A slow filter on its
       header line would leave it short of current for milliseconds while every row passes,
       because Cc and Rg hide its bias from the output.
     - serious
     - The RF amplifier's header line has no filter and settles with the other PMOS mirrors.
       The wake bench holds its current and the lna_out level to their fitted final values
       from ready onwards.
     - ``wake`` at every corner: rows ``lna_startup_current`` and ``lna_startup_level`` (within
       5%), now among the specification's rows
   * - S3
     - The clock gate opened on the same en AND rail_good that releases the sequencer's clear,
       so a rail_good rising while clk was high gave every flip-flop a clock edge at the
       release of its set or reset. Found by the crossings run (ff devices, 1.62 V, 85 C):
       fs_bias and fs_bb resolved low, ready rose 22.5 us after en and the baseline was
       168 uV from final.
     - serious
     - The gate's enable is en AND rail_good through about 112 kOhm and 0.45 pF and a Schmitt
       inverter, and a latch opens the gate only while clk is low, so the first edge is a whole
       clock edge: 776 ns after the release at ff_hot (wake, extracted, CI run of commit
       f8e1003) and 272 ns at ff_rc_high (wake, extracted, the crossings record's run of commit
       f086bbc). The enable alone, opening while clk was high, started the clock with the
       Schmitt's edge 36 ns after the release, and the CI run of commit 46e3479 lost fs_bias
       there.
     - ``wake`` at every corner and at the crossings (``make crossings``): row
       ``wake_fast_settle_held`` (fs_bias held at least 30 us from the release) and
       ``wake_clock_gate_lag`` (the gated clock's first edge at least 20 ns after the release)

Review of the drawn core
------------------------

A reading of the plan for the drawn core and of the first landing's circuits and benches, with
nothing simulated, raised six more cases. R15 and R16 are errors in this project's own
documents.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R11
     - Carrier lost to capacitance on lna_out and the detector gate. Each femtofarad on
       lna_out costs about 0.3 dB of output, and Cc's bottom plate with the gate route was
       estimated at 1.5 to 1.9 dB against 1.7 dB of margin at ff_hot. Removing the top-level
       estimate on lna_out would hide the route.
     - serious
     - A budget before drawing (1 fF on lna_out in the cell, 3 fF on the gate with Cc's
       plate), Cc over the gate with Rg beside it. The gate reached 4.6 fF, most of it Cc's
       own plate, and cost 1.86 dB at tt, so the followers were narrowed from 20 to 10 um,
       which halves their own gate capacitance. The top level keeps every route estimate.
     - ``chain`` at every corner over mismatch on the extracted core (row
       ``sensitivity``); ``make mismatch`` at ff_hot; the capacitances in the design notes
   * - R12
     - Trapezoidal integration overstates the drive where the tank is off resonance, so a
       convergence check at tt alone cannot see the error at ff_hot.
     - serious
     - ``make converge`` runs tt, ss_cold and ff_hot, each against half the step and reltol
       1e-5. 40, 50 and 60 ps all pass on the extracted core; the chain runs at 60 ps, the
       coarsest run (70 ps was not). The model's front-end bench runs at the same 60 ps.
     - ``make converge``, recorded in the design notes
   * - R13
     - An extraction with every current-source unit and dummy as its own device triples the
       chain's run time, and CI would not close.
     - serious
     - The models configuration simulates Magic extractions with parallel units merged
       (``layout/extract.py``, the cells' ``extracted`` key). Shorted dummies are dropped from
       it, as LVS drops them. The model bench runs its chain beside its fit. The model fault
       (R2 a decade short) is aimed at the AC band-pass bench, not at the chain.
     - timed runs and CI time in the design notes; the fault's row ``bandpass_gain``
   * - R14
     - The loop bench opened the band-pass inside wur_bbamp through its inner subcircuits,
       which the sign-off does not replace, so it would keep simulating the schematic
       op-amp once the cell is drawn.
     - moderate
     - R2's top end is the port fb of wur_bbamp, joined to out at the top level. The loop
       benches open the loop between out and fb.
     - ``loop`` (row ``loop_phase_margin``) and wur_bbamp's own ``bbloop`` (row
       ``bbamp_loop_phase_margin``) on the extracted cell
   * - R15
     - The design notes gave C1 as 185 pF and 190 pF. The netlist's C1 is 185 by 185 um of
       MIM, about 68 pF.
     - moderate
     - Notes corrected. C1 is drawn as 25 units of 37 by 37 um, the netlist's total.
     - LVS of wur_bbamp
   * - R16
     - Row R6 above said that fs_bias doubles the PMOS line's charging current. That boost
       was removed in the first landing.
     - moderate
     - R6 now states the circuit as built.
     - ``wake`` at every corner, gate-line distances at the fs_bias release

Review of the RF pins, the second band and CI
---------------------------------------------

Two readers who had no part in the design read the landed macro (commit 4d05509) and the plan
for the RF pins, the 433 MHz band and CI, by hand calculation, with nothing simulated. R23
comes from a timed CI run of commit 4d05509 and R26 from transient runs of the chain deck with
ripple on vdd. R24 (signal-to-noise at 85 C) was taken up by work of its own after the others
and is listed with its runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R17
     - The off-core inductor hung on lna_in, a node with no pin, pad, ESD or bond wire. A pad
       on it would take 11 to 14 dB of output and S11 out of its limit at the capacitor-high
       corner.
     - serious
     - The inductor is a board part between the pins ind_tank and ind_cold. Every RF pin has
       a pad and ESD estimate that follows the FET corner and 1 nH of bond and package
       (``benches/board.inc``). The tank pin's clamps keep rf_in's junction edge in narrow
       stripes (about 50 fF of junction and 32 fF of pad), the tank is re-centred at 38 nH,
       and the RF amplifier's header is degenerated so that its current rises at 85 C.
     - ``chain`` over mismatch and ``s11`` at every corner (rows ``sensitivity``, ``function``,
       ``s11``, ``s11_trimmed``); ``make crossings``; the carrier per stage in the design
       notes (RF pins and tank trim)
   * - R18
     - S11's margin was smaller than the part's spread: plus and minus 2% in L and 20% in the
       pad each move S11 by about 1 to 2 dB.
     - moderate
     - The tank trim (R21) is sized for the MIM corners, the pad's spread and the inductor's
       tolerance together.
     - ``make tolerance``: s11 and the chain at L plus and minus 2% and the pads plus and
       minus 20% at each sign-off corner, in the Crossings record
   * - R19
     - The benches clamped the opened iref pin with a diode to vdd, so it sat 0.34 to 0.59 V
       above vdd and the iref switch saw 2.2 to 2.3 V in power-down.
     - moderate
     - The benches model the chip's reference as a PMOS mirror whose compliance ends at vdd.
       The switch's gate edge then lifted the pin 5 mV above vdd as en rose, so a half-size
       dummy on pd at the pin takes the feedthrough back.
     - ``pd`` and ``wake`` at every corner (rows ``iref_switch_pd`` and ``iref_switch_wake``,
       at most 1.98 V)
   * - R20
     - Documents and comments disagreed with the netlists: the inductor's value, a sink's
       width, the rail's droop at a clock edge, the clock gate's lag and resistor values
       taken at 1 kOhm per um.
     - low
     - Corrected to the netlists and the runs (resistors at 1112 Ohm per um plus 590 Ohm).
     - none needed
   * - R21
     - No fixed mix of parts centres the tank, because the pad junction moves with the MIM
       corner and gate oxide barely moves.
     - serious
     - Three binary MIM units of about 48 fF on the tank pin, each switched to vss by an NMOS,
       with its own capacitance (34 fF with every switch open) and its switches' loss (Q 33 to
       47 at 868 MHz at the codes used) counted in the tank. The code is a pin per bit, set
       per part by the chip.
     - ``s11`` and ``chain`` at every corner at the searched code; ``make tolerance``
   * - R22
     - A code chosen by one bench cannot reach the others, and a typed-in code would hide the
       trim from CI.
     - moderate
     - ``benches/trim.inc`` searches the code in every deck that the carrier reaches (chain,
       chain58, s11, noise, rfloop, detconv, and the model's front-end and chain decks) and
       prints it as ``trim_code``. The datasheet gives the same search as a per-part
       procedure.
     - the printed code in each of those benches; ``tests/test_trim.py`` runs the search on a
       tank whose best code is known, in both orders, and on decks where it must fail
   * - R23
     - CI did not fit a 2-core machine: about 126 to 146 minutes there, with up to six
       simulations sharing two cores.
     - serious
     - The configurations run one after another with a job per core. The wake bench runs
       120 us, detconv 4 us at the chain's step, the model bench one ngspice at a time with a
       7 us front end, the flow on one core, and the listening decks keep ngspice's default
       trtol beside the event-driven sequencer. The chain's window and step are unchanged.
     - the CPU ledger in the design notes, with a ``.ci/run`` restricted to two cores
   * - R24
     - The signal-to-noise at ff_hot was short before the pins cost anything: 176 to 184 uVp
       against 75.6 uVrms, and the pattern record made 2 bit errors in 32 there at -55 dBm. A
       detector gain that rises at 85 C scales every noise source after the RF amplifier with
       the signal and buys nothing.
     - serious
     - Budgeted as its own figure, counting only carrier-side and noise-side levers (design
       notes, Signal-to-noise at 85 C). The feedback resistor Rf is four segments at twice the
       value, which takes 0.57 dB of output at ff_hot for no noise; the pattern now decodes at
       -55 dBm at every corner. The project's signal-to-noise row (at least 10.66 dB, 1 dB over
       the ratio at which the pattern record decoded) reads 8.19 dB at ff_hot and stands in
       signoff/pending with three recorded attempts; the rest needs the 10 fF wiring estimate
       on lna_out gone, that is the RF amplifier drawn beside the detector.
     - ``noise`` at every corner (row ``noise_every_corner``), ``chain`` with its own .noise
       (row ``snr``, pending at ff_hot), ``make pattern`` at every corner with each corner's
       noise, ``make mismatch`` at ff_hot
   * - R25
     - A DC block on the board would charge through Rf from the amplifier's header, and
       lna_out would still be far from final at ready.
     - moderate
     - The 20 pF DC block stays on chip under ind_cold.
     - ``wake`` at every corner (rows ``lna_startup_current``, ``lna_startup_level``)
   * - R26
     - 5 mVp of 125 kHz ripple on vdd gave about 1.5 mVp at out, thirteen times the
       correlator's threshold: about 10.5 dB of rejection.
     - serious
     - The op-amp's Miller capacitor returns through common-gate buffers, the pb line is
       cascoded with a ripple feed, vb's source is degenerated and cascoded, and wur_det's
       output buses are shielded from the source buses (design notes, Supply rejection).
     - ``psrr`` at every corner (row ``psrr``, at least 40 dB from 117 to 133 kHz)

Review of the 433 MHz front end
-------------------------------

One reader who had no part in the change worked the plan of the second band (its match,
amplifier, band switches, the idle path on the 868 MHz path and the CPU count) before the
layout was drawn. The reader ran small ngspice decks of the kit's devices and of the circuits
of commit 717a005 with the extracted core (the band switch at ss_cold, the idle follower's
capacitance, the pull-ups' leakage, the 433 MHz match by AC) and timed 2.5 us of the tt chain
deck with and without the idle path. The band logic, the Rg-return pass (0.51 to 1.25 kOhm,
3 to 6% of Rg, noise at ff_hot within 0.05 uVrms), det_p's added capacitance and the match
held in that work. Four findings:

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R27
     - The header gate's pass was a pfet with its well on vdd. pb sits at 0.50 V at ss_cold,
       so the pass is in deep subthreshold. After power-down the 868 MHz header gate was
       still 153 mV above pb at ready, with the amplifier at 24.6% of its current, and came
       within 5% only 2.65 ms after en. At the operating point the pull-up's leakage held the
       gate 4 mV above pb, 0.39 dB of 868 MHz output at ss_cold.
     - serious
     - An nfet pass with its gate on the band's select line (1.1 V of gate drive at ss_cold).
     - ``wake`` and ``wake433`` at every corner (rows ``lna_startup_current`` and
       ``lna_startup_level`` in both bands); ``bandsel`` prints the live header gate against
       pb (row ``band_header_gate``, at most 1 mV)
   * - R28
     - The idle follower's gate at vdd over its well on det_p couples 21 to 33 fF of vdd into
       det_p, with nothing alike on det_n. With the idle follower alone the rejection fell
       to 37.4, 38.4 and 36.4 dB at tt, ss_cold and ff_hot, against the 40 dB row, and the
       plan had no rejection bench in the 433 MHz band.
     - serious
     - Two held-off units on det_n (gates on vdd) in the follower row's centroid, 12.5 um wide
       so that the share the band-pass passes from det_p alone cancels too (design notes,
       433 MHz band); xcrep is re-balanced for their wells.
     - ``psrr`` and ``psrr433`` at every corner (rows ``psrr`` and ``psrr_433``); LVS of
       wur_det
   * - R29
     - The pull-ups at the foot of Rg and on the header gate were short pfets. At ff_hot the
       selected band's pull-up leaks 23 nA through the pass into vb, lifts vb by 6 mV and
       carries vdd's ripple onto it (39.7 dB of rejection without an idle follower), and the
       power-down current rose to 95.7 nA against the 100 nA limit.
     - serious
     - pfet_01v8_hvt pull-ups with w = 0.5 and l = 0.5 um, which leak pA at ff_hot.
     - ``pd`` and ``pd433`` at ff_hot (rows ``powerdown_current`` and
       ``powerdown_current_433``), ``psrr`` and ``psrr433`` at every corner
   * - R30
     - The CPU count left out the idle path's cost in every 868 MHz chain (8.5% more time
       per step at tt, about 6 CPU-minutes over the chain, chain58 and model runs) and the
       433 MHz mismatch samples, which as five samples a corner would add 25.5 CPU-minutes.
     - minor
     - The 433 MHz chain runs nominal at each corner in CI, and its mismatch is the 30-sample
       record outside CI (``make mismatch``), as the review of the RF pins set out. The
       ledger counts every run of the landing.
     - the CPU ledger in the design notes, from a ``.ci/run`` restricted to two cores

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R31
     - Entered from listening, power-down drew 261 nA at ff_hot: nb's clamp left the output
       device's gate floating on.
     - serious
     - xmpd, an hvt pull-up on pdb, holds stage1 at vdd.
     - ``wake`` and ``wake433`` at ff_hot (rows ``powerdown_after_listening`` and
       ``powerdown_after_listening_433``)
   * - R32
     - en raised with vdd on a 100 us ramp: ready rose before the output baseline had
       settled.
     - minor
     - The datasheet: raise en once vdd is steady.
     - none; a condition of use, with no bench in the project
