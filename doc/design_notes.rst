Design notes
============

Each entry is a failure met while the chain was built and its detector and band-pass
amplifier were drawn, with its cause and the fix that was taken. Figures are from the
schematic unless they are marked as extracted, and from the block decks that were run at the
time (kept outside the repository) unless a bench or commit is named.

Headroom and device flavours
----------------------------

Long-channel pfet_01v8 needs about 1 V of gate drive at 0.25 uA (0.96 V at L = 1 um at tt,
1.06 V at ss_cold), not the 0.65 V that the plan's headroom budget assumed. The RF
amplifier's PMOS, the detector and replica followers and the op-amp's input pair therefore
use the lvt flavours, with the lengths chosen per block:

- A pfet_01v8 common-source device at L = 0.15 um needed 0.83 V at ss_cold and left the
  header 0.12 V, in triode at 1.62 V. pfet_01v8_lvt at L = 0.5 um with its bulk on its
  source leaves the header 0.26 V.
- With lvt followers at L = 0.35 um, det_p fell to 0.40 V at ff_hot and the op-amp tail
  collapsed. The followers use L = 0.5 um, which lifts det_p by 0.1 V, and the input pair
  is nfet_01v8_lvt.
- An lvt second-stage PMOS in the op-amp had 0.11 V of gate drive at ff_hot and pushed the
  mirror load into triode. It is a pfet_01v8.

Mirror ratios
-------------

- A 1 um NMOS sink for the PMOS line mirrored 35% low (narrow-width effect). It is 4 um.
- A single 88 um header mirrored 3.9 uA against 5.5 uA expected, and a 12 um PMOS source
  0.57 uA against 0.75 uA, because the kit bins widths and a wide device sits in another bin
  than the 4 um reference. Every PMOS mirror, the reference diode included, is now built
  from 4 um by 2 um units (fingers or multipliers).

RF front end
------------

- The amplifier gives a gain of about 0.8 into the detector's input, not the 1.2 that the
  plan's sensitivity budget carried: about 180 uS of gm at 5.5 uA against about 30 fF and
  the Rg load at lna_out. The detector shift goes with the square of the carrier, so the
  first chain estimate was 7.5 dB below the plan and missed 113 uVp at ff_hot.
- Without a capacitor at the PMOS source, the header degenerated the PMOS and the gain into
  the detector dropped by 16%. A 2 pF MIM holds the source at RF ground.
- Wider common-source devices raised gm but lowered the gain at 868 MHz, because their
  drain capacitance loads lna_out. The devices are small, with two fingers sharing a drain.
- The first match (33 nH) lost 15% of the detector carrier at ff_hot once the real
  detector replaced a stand-in load, because the follower's gate capacitance is not
  bootstrapped at 868 MHz. A sweep of the inductor with the match re-centred at each value
  showed that S11 at the MIM corners hardly depends on L, and that the MIM share of the tank
  capacitance is what moves it. The match now uses 56 nH with no shunt MIM, centred by the
  series capacitor alone, and the amplifier's NMOS is nfet_01v8_lvt. The detector carrier
  at ff_hot rose from 1.79 to 2.45 mVp with S11 at -7.3 dB.
- 56 nH tuned for the best match at tt gave -5.7 dB at ff_hot and -5.3 dB at ss_cold with
  low capacitance, as the plan's review had found. The series capacitor now centres S11
  between the capacitor corners instead.
- 68 nH failed S11 (-6.2 dB) even with no shunt capacitor, and 62 nH passed with 0.02 dB to
  spare, so neither was taken.
- With 5.5 uA in the RF amplifier the chain was estimated at about 108 uVp at ff_hot, short
  of 113 uVp. The carrier at the detector goes with the amplifier's gm and the detected
  envelope with its square. With 26 mirror units (6.1 uA on the bias line of the time) the
  carrier at ff_hot rose from 2.44 to 2.81 mVp with S11 unchanged, and the chain bench gave
  161.7 uVp at ff_hot (``signoff sim`` on the blocks of commit 8e2dd07). Once the PMOS line ran at its full 0.25 uA a unit, 26 units drew
  6.5 uA and the receiver 17.8 uA at tt in the wake bench (blocks of commit 4cff723), too
  close to 18 uA, so the header has 24 units
  (6.0 uA). The architecture's block table gave the amplifier 5.5 uA.

RF pins and tank trim
---------------------

The tank inductor is a part on the board. It sits between two pins of the macro: ind_tank,
which is the amplifier's input lna_in, and ind_cold, which carries the 20 pF DC block on chip
(a board capacitor would have to charge to lna_in's bias through Rf and would miss the
start-up rows). Every RF pin (rf_in, ind_tank and ind_cold) has a pad and ESD estimate and
1 nH of bond and package in series. The board side, with the 50 Ohm source, the bond wires
and the inductor (38 nH, Q 10 at 868 MHz as a series loss of 20.7 Ohm), is
``benches/board.inc``, which every bench includes.

The tank pin's clamps keep rf_in's 54 um of junction edge each, as two 0.5 um stripes, so the
pin carries about 50 fF of junction and 32 fF of pad instead of rf_in's 250 fF. In ngspice's
.noise the p+ to n-well diode (diode_pd2nw_05v5, and its lvt and hvt forms) returned a noise
of nan in the macro, which voids the noise row, while the same diode alone on a resistor gave
a number. The two clamps are therefore estimated as one n+ to p-well junction of their summed
size, which reads a little high for the p+ clamp. The cause of the nan was not found.

Budget at ff_hot, before design. The pins were expected to cost about 3 dB of output (the
tank's capacitance from about 0.6 to 0.85 pF, so L from 56 to about 40 nH and the tank's
resistance from 3.0 to 2.2 kOhm), and a trim to give about 1.6 dB back at ff_hot, where the
tank sat 50 MHz off centre. The detected envelope goes with the square of the carrier, so
every dB of carrier is 2 dB of output.

Trim. A switched capacitance on the tank pin (``wur_match_trim``): three binary MIM units of
5 by 5 um, each with its bottom plate on an NMOS switch to vss (w = 8, 16 and 32 um). Per code
it adds 48 fF at tt (56 fF at ss_cold, 41 fF at ff_hot), and it holds 34 fF with every switch
open. With the switches' resistance the bank's Q at 868 MHz is 40 at code 3 at tt (33 to 47
over the corners at the codes that the search picks), which adds about 5% to the tank's loss
(AC runs of the bank alone on commit c756f6d, a deck not kept). The inductor was centred so
that tt picks code 3 of 7: 40 nH put ss_cold at code 0, the end of the range, and 38 nH puts
tt, ss_cold and ff_hot at codes 3, 1 and 5. The tolerance record (``make tolerance``,
doc/crossings.rst) moves the codes by one at most.

Search. ``benches/trim.inc`` runs before each deck's own analysis: for each code an AC point
at 868 MHz with the board's search source switched in, the code with the most carrier at
lna_out per volt of source kept, then ``alterparam`` and ``reset`` and the deck's own run.
It prints ``trim_code``. Two faults of the first version:

- The search saved only lna_out and the source with ``.save``, which in a deck without a save
  list of its own left the deck's operating point without fs_bias, fs_bb and ready, and the
  listening checks failed. It now saves them with the ``save`` command after each ``reset``
  and deletes the list before the final ``reset``, which restores the deck's own.
- ``pi`` is not defined in parameter expressions in ngspice's hsa mode, so the inductor's loss
  is written with the number.

Carrier per volt of source at 868 MHz at the searched code, in dB, from AC runs of the
schematic (the first landing's circuits of commit 4d05509 and the circuits of commit d4942fe,
decks not kept; the s11 bench prints the tank and lna_out figures of the extracted macro):

.. list-table::
   :header-rows: 1

   * - node
     - 4d05509 tt
     - d4942fe tt
     - 4d05509 ss_cold
     - d4942fe ss_cold
     - 4d05509 ff_hot
     - d4942fe ff_hot
   * - tank (lna_in)
     - 11.31
     - 9.92
     - 10.54
     - 9.95
     - 10.52
     - 9.70
   * - lna_out
     - 12.60
     - 11.20
     - 12.50
     - 11.05
     - 10.72
     - 10.72
   * - detector gate
     - 12.11
     - 10.71
     - 12.09
     - 10.64
     - 10.10
     - 10.10

With the first amplifier bias (24 mirror units on pb, 6 uA at every corner) the gate at ff_hot
read 9.09 dB, 1.0 dB of carrier short of the first landing. The header of wur_lna is now 64
degenerated units of 4 by 1 um at a quarter of the reference's current density, so its
current follows U_T over the degeneration resistor: 6.2 uA at tt, 7.2 uA at ff_hot and 5.3 uA at
ss_cold (operating points of the macro, a deck not kept). The resistor was shortened from 14.5
to 14 um after the supply-rejection change had lowered pb (6.1 uA at tt), so that the -58 dBm
stretch row reads 115.3 uVp at tt instead of 111.1 (chain58 on commit aca0105 with each). That gave the
1.0 dB back at ff_hot, where the supply current row does not bind, and
cost 1.0 dB of carrier at ss_cold, which has the most output to spare. At tt and ss_cold the
pins cost 1.4 dB of carrier, about 2.8 dB of output, as the budget expected.

Detector and baseband amplifier
-------------------------------

- The first detector and amplifier gave 80 uVrms of output noise at tt, against a share of
  about 60 uVrms of the 75 uVrms limit. The detector current sources are now degenerated by
  about 0.1 V of high_po (Widlar type), detector and replica run at 1.0 and 2.0 uA, and the
  two branches have matched output corners near 3 MHz so that vb and pb noise cancels in
  det_p - det_n. The noise bench gives 66.45 uVrms at tt with the whole chain (sign-off run
  of commit 6ca8958).
- Matching the replica's corner to a 400 kHz detector corner cost 22 degrees of loop phase
  margin at ff_hot, because the replica's output sits in the band-pass feedback divider. The
  detector corner was raised to the replica's instead.
- A lower Rg cut its noise but loaded the Cc divider, and the gate got 17% less carrier. A
  wider follower improved its conversion but lost more carrier in the same divider. Both
  were reverted (Rg near 22 kOhm, follower 20 um by 0.5 um).
- Raising the tail current or lowering C1 pushed the loop margin at ff_hot below 60 degrees,
  and C1 drawn as one 190 by 190 um MIM (about 72 pF) gave a recovery time constant of
  4.03 us at ss_cold. C1 is 185 by 185 um of MIM, about 68 pF, drawn as 25 units of 37 by
  37 um. Earlier versions of these notes gave its size as 185 pF and 190 pF, which were the
  side lengths in micrometres, not the capacitance.
- At ngspice's default tolerances the detector shift in a transient came out 50% high, and
  interpolated output hid the fs_bb release step. The detector decks use reltol 1e-5; the
  chain bench's own tolerance is checked by ``make converge``.

Bias tree
---------

- The first bias tree doubled the PMOS line's current while fs_bias was high, to charge its
  8 pF of mirror gates faster. The wake bench (blocks of commit 8e2dd07) then showed pb and vb 35 to 50 mV from final
  when fs_bias fell, and the end of the boost stepped det_p - det_n by 0.47 mV at tt and
  0.90 mV at ss_cold, far above the 10 uV allowed for a release step. The line now runs at
  1 uA at all times (four units in its diode) and has no boost.

Power-down entered from listening
---------------------------------

Power-down drew 261.3 nA at 868 MHz and 259.7 nA at 433.92 MHz at ff_hot, against the
specification's 100 nA, when en fell while the macro listened with ready high (the wake
benches of commit 27390f0, which let en fall 60 us after ready and average the supply current
from 40 to 60 us after the fall, run by ``signoff sim`` at ff_hot with the amplifier of commit
5272b3b, extracted). out was still at 278 mV. The pd and pd433 benches start from the
operating point with en low, and every wake bench started from it too, so no bench had entered
power-down from listening.

Cause: nb's clamp in the bias tree turns off wur_bbamp's tail, its output sinks and its
common-gate buffers, but left stage1, the gate of the output device xmcs, floating at its
listening level. xmcs stayed on and drove out into the correlator's 2 MOhm until leakage
through the mirror load lifted stage1 to vdd.

Fix: xmpd, a pfet_01v8_hvt of w = 0.5 and l = 0.5 um from vdd to stage1 with its gate on pdb
(a new port of wur_bbamp), pulls stage1 to vdd while pdb is low. It is drawn in the output
device's well, 0.7 um beyond it: drawn 0.6 um beyond, its p+ implant stood 0.35 um from the
output device's and failed the kit's KLayout rule psdm.1 (0.38 um). Off, it leaks
0.04 pA at ff (85 C, 1.98 V, 0.6 V across it), where a minimum pfet_01v8 leaks 4.6 nA
(an operating point of the two devices alone, a deck not kept), so it was taken as long and
hvt as the macro's other pull-ups. With it the same benches read 45.97 nA and 44.36 nA at
ff_hot (``signoff sim`` of commit 27390f0, extracted); the CI run of commit 27390f0 gives 6.21, 8.34 and 45.97 nA at tt, ss_cold
and ff_hot at 868 MHz and 5.69, 8.17 and 44.36 nA at 433.92 MHz. Against the amplifier of
commit 5272b3b at ff_hot (``signoff sim``, extracted, both on this machine) the supply
rejection went from 53.17 to 53.04 dB at 868 MHz and from 53.97 to 53.83 dB at 433.92 MHz,
and the band-pass loop margin from 77.04 to 76.99 degrees; the cause of the 0.13 dB was not
looked for. In the CI run of commit 27390f0 the nominal chain outputs moved by -0.3% at
868 MHz and +0.7% at 433.92 MHz against the CI run of commit 000b424, and the lowest of the
five mismatch samples at each corner by up to -1.2%; whether the new device changes the
mismatch draws of the other devices was not analysed.

out then falls towards vss with det_n, which C1 and the feedback resistors join to it: from
40 to 60 us after en falls it is at most 90, 154 and 44 mV at tt, ss_cold and ff_hot (CI run of
commit 27390f0), and at the ss_rc_low crossing det_n was 27 mV and out 71 mV 60 us after the
fall (the crossings' wake deck of that commit, run again with det_n written out), while the
output stage is held off by stage1 at vdd and nb at vss.

Supply rejection
----------------

The correlator cannot tell 125 kHz on vdd from a packet, so the rejection from vdd to out from
117 to 133 kHz must be at least 40 dB at every corner (row ``psrr``, bench ``psrr``: AC on vdd
and on the chip's reference rail together, listening, correlator load, RF input on the board).
The first landing gave about 10.6 dB. The paths were separated by giving each block a supply
source of its own and adding the results (AC runs at 125 kHz on the circuits of commit
4d05509 with wur_det and wur_bbamp extracted, decks not kept), in mV at out per V on vdd:

.. list-table::
   :header-rows: 1

   * - path
     - tt
     - ss_cold
     - ff_hot
   * - all together
     - 295.6
     - 297.4
     - 303.3
   * - the op-amp's own supply
     - 285.7
     - 286.5
     - 293.7
   * - detector, bias and RF amplifier together
     - 14.7
     - 14.2
     - 15.5
   * - of these, ripple common to det_p and det_n (unity gain to out)
     - 12.2
     - 12.4
     - 12.6
   * - of these, det_p - det_n (about nine to out)
     - 0.41
     - 0.44
     - 0.40

The Miller capacitor tied the output device's gate to out above the op-amp's dominant pole
(1.08 V/V on stage1 at 125 kHz), so the output device saw the whole ripple between its gate
and source, and the loop gain of about 3.4 at 125 kHz could not correct it. In the bias tree
the detector's, replica's and amplifier's own paths cancel as long as pb follows vdd. What was
left came from pb lagging vdd by about 1% (the finite output resistance of the line's NMOS
source and about 170 fF from pb to quiet nodes against the diode's 15 uS) and from vb, whose
PMOS source moved its current with vdd (7 mV/V at out).

The changes:

- wur_bbamp: the Miller capacitor returns into stage1 through a common-gate NMOS (indirect
  compensation), with a matched buffer and sink on the mirror's diode side, so the output
  device's gate follows vdd through the mirror load. Each buffer runs at about 0.6 uA: below
  about 0.5 uA the poles above the crossover peaked the band-pass near 2 MHz. A neutralizing
  capacitor of 4 by 4 um from stage1_ref to out gives the diode side the output device's
  gate-drain capacitance. The output device is w = 70 so that its gate sits at the mirror
  load's level at ss_cold, and the output sink is 1.5 uA to pay for the buffers. The Miller
  capacitor is 24 by 24 um and Rz is gone.
- wur_bias: the pb line's NMOS source is cascoded, and a 9 by 9 um MIM from vdd into the
  cascode's source supplies the ripple current that pb's capacitance to quiet nodes draws.
  vb's PMOS source is eight degenerated units (about 0.1 V across xrvbs), cascoded.
- wur_det, layout only: vss shields between the det_p and det_n buses and the current-source
  array's source buses, which follow vdd and had coupled 74 fF into det_p and 116 fF into
  det_n against a 1 to 2 ratio. This coupling alone held the macro at 40.3 to 42.2 dB.

Failures on the way, on the same AC benches:

- The buffer alone gave 31 dB at ss_cold, where the input pair's drain had 0.17 V. A wider
  output device gave it headroom. An lvt output device put out at 1.72 V at ff_hot, and longer
  output devices (L = 0.5 and 0.8 um) lost 9 to 14 dB at ss_cold, because their \|vgs\| rose.
- Without the neutralizing capacitor the output device's unmatched gate-drain capacitance left
  5 to 6 mV/V. A sweep from 20 to 80 fF put the best value near 40 fF.
- The pb cascode cut the line's current by 9% and the RF amplifier's from 6.08 to 5.54 uA
  (the mirror header of the time), because the line's NMOS source then ran with 0.15 V on its
  drain. That device is w = 4.4.
- 10 pF from pb to vdd made pb's lag worse (0.57% to 0.71%); well over 40 pF would have been
  needed. The ripple feed replaced it.
- Buffer sinks of 0.1 to 0.2 uA left 2 to 37 degrees of loop margin, and 0.39 uA with a
  2.5 uA output sink took the supply current to about 18.1 uA.
- An intermediate version (commit 10ee1d0) showed 85 to 88 degrees of loop margin while the
  band-pass peaked at 2.1 to 2.4 MHz with a gain of 16 against 8.9 at 125 kHz and about 11 dB
  of gain margin. The model bench's band-pass fit failed on it. The damping goes with the
  buffers' current against the input pair's. A split-length input pair (49 degrees, a peak at
  1 MHz), a 3 uA tail (73.3 uVrms of noise at tt), a one-sided buffer with a ratioed mirror
  (45 dB at ss_cold and 2 mV of offset) and w = 120 with the 1.5 uA sink (39.6 dB at ss_cold)
  were tried and dropped.
- The first shield ties of wur_det put via2 under a MIM (DRC rule capm.8). They run through a
  met3 strap between the plates.

The loop margin rose to about 77 degrees at every corner and the band-pass gain at 125 kHz
fell to 8.9, 9.1 and 8.6 at tt, ss_cold and ff_hot (9.25, 9.16 and 9.08 before), because the
loop no longer peaks near 125 kHz. The model's second-order high corner then fits a response
that rolls off like one pole near 0.7 MHz, so f_loop and q_loop run to extreme values whose
product alone carries the fit.

Chip reference
--------------

The benches model the chip's 1 uA reference as a PMOS mirror (4 by 8 um devices) on a rail of
its own at the supply voltage, whose compliance ends at vdd (``chip_reference`` in
``benches/board.inc``). The opened iref pin then sits at vdd in power-down, and the iref switch
sees vdd between drain and source. The first wake runs with it (commit ed9e782's circuits
before its last change, a deck not kept) showed the switch's own gate edge lifting the pin
5 mV above vdd as en rose: 1.8055 V at tt and 1.9848 V at ff_hot, against the row's 1.98 V. A
half-size dummy on pd at the pin takes the feedthrough back; the pd and wake benches then
print 1.8, 1.62 and 1.98 V at tt, ss_cold and ff_hot (to the 10 uV that the figures carry).

Signal-to-noise at 85 C
-----------------------

The specification binds the output noise at tt, and the amplitude row counts the signal
alone. At 85 C both move the wrong way: the detector's square law goes as 1/U_T, every noise
source of the detector and the op-amp as U_T over the square root of its current, and the RF
amplifier's gm as its current over U_T. The pattern record of commit 4a9c73d made 1 bit error
in 32 at ff_hot at -55 dBm.

Budget before design, at -55 dBm (1.125 mVp of source EMF), from the circuits of commit
4a9c73d: the s11 bench's carrier per volt of source at the tank and at lna_out (datasheet runs
of 4a9c73d), the detector gate from AC runs of the noise deck (a scratch copy, not kept), the
drop from the model bench's front end (CI of 9eb0b74), the band-pass gain from the bandpass
bench and the output and its noise from the chain and noise benches (CI of f8a9066):

.. list-table::
   :header-rows: 1

   * - stage
     - tt
     - ff_hot
   * - carrier at the tank (lna_in)
     - 3.53 mVp
     - 3.44 mVp
   * - carrier at lna_out
     - 3.72 mVp
     - 3.55 mVp
   * - carrier at the detector gate
     - 3.45 mVp
     - 3.23 mVp
   * - drop, det_p - det_n
     - 41.5 uV
     - 32.8 uV
   * - 125 kHz fundamental at det_p (2/pi of the drop)
     - 26.4 uV
     - 20.9 uV
   * - band-pass gain at 125 kHz
     - 8.93
     - 8.56
   * - output
     - 230.0 uVp
     - 176.0 uVp
   * - output noise, 117 to 133 kHz
     - 67.9 uVrms
     - 73.3 uVrms
   * - noise referred to det_p
     - 7.60 uVrms
     - 8.56 uVrms
   * - amplitude over noise
     - 3.39 (10.6 dB)
     - 2.40 (7.6 dB)

The noise bench's listing, grouped by ``analysis/noise_budget.py`` (the noise runs of
``make pattern`` on commit 4a9c73d), in uVrms at the output and as a share of the power; at
ff_hot each divides by 8.56 to refer it to det_p:

.. list-table::
   :header-rows: 1

   * - source
     - tt
     - ff_hot
     - ff_hot at det_p
   * - op-amp input pair
     - 32.9 (23%)
     - 37.3 (26%)
     - 4.36
   * - detector follower
     - 31.7 (22%)
     - 33.7 (21%)
     - 3.94
   * - replica followers
     - 19.9 (9%)
     - 21.1 (8%)
     - 2.46
   * - detector current source and its resistor
     - 19.6 (8%)
     - 20.6 (8%)
     - 2.40
   * - op-amp common-gate sinks
     - 18.0 (7%)
     - 20.5 (8%)
     - 2.39
   * - Rg
     - 20.1 (9%)
     - 20.0 (7%)
     - 2.33
   * - R1
     - 18.8 (8%)
     - 18.7 (7%)
     - 2.18
   * - op-amp mirror load
     - 15.2 (5%)
     - 17.2 (6%)
     - 2.01
   * - replica current sources
     - 12.3 (3%)
     - 12.9 (3%)
     - 1.50
   * - R2
     - 10.8 (3%)
     - 11.4 (2%)
     - 1.33
   * - vb line
     - 10.0 (2%)
     - 11.4 (2%)
     - 1.33
   * - nb reference, pb line, chip reference
     - 8.0 (1%)
     - 9.6 (2%)
     - 1.12
   * - RF amplifier
     - 0.6
     - 0.5
     - 0.05

No source stands out: the op-amp is 39% of the power at ff_hot, the detector and replica
with their sources and Rg 48%. Noise-side levers each move the total by a few tenths of a dB
and cost current at tt, where the supply row has 0.4 uA left. The carrier is the lever: the
envelope goes with its square and the RF amplifier adds no noise, so 1 dB of carrier is 2 dB
of signal-to-noise.

The carrier at 868 MHz. The amplifier's gain from the tank to lna_out is about 1 (0.27 dB at
ff_hot): its 207 uS of gm (6.2 uA at tt) works into about 37 fF on lna_out. Of these, 10 fF are
the top level's wiring estimate and about 15 fF the path through Cc into the detector gate.
What each change did, from AC and noise runs of scratch copies of the noise deck with wur_det
and wur_bbamp extracted (decks not kept):

- The wiring estimate alone is worth 2.7 dB at lna_out at tt. It stays: the RF amplifier is
  not drawn, and only what a drawn cell contains leaves the estimate.
- Current: 1.1 uA more in the amplifier at ff_hot gave 1.0 dB of carrier; the supply row at tt
  has 0.4 uA to spare.
- Widths: the PMOS from 8 to 20 um and the NMOS from 3 to 6 um moved the carrier by 0.2 dB at
  most. With the drain junctions counted the wider pair lost 0.16 dB at tt in the chain (both
  trials with rh in xhigh_po, attempt 1 below).
- The tank pin's ESD junction: taking it out moved the carrier by less than 0.01 dB once the
  trim had re-centred. It is not a lever.

Attempt 1, an amplifier current that rises with temperature (not kept):

- More header units (128 and 256 at a deeper degeneration) left the ff_hot current at 7.2 uA:
  pb's diode is in moderate inversion, so the drop across rh is not proportional to U_T.
- Short header units (l = 0.15 to 0.35 um) raised the ff_hot current by 23 to 48% over tt, but
  at the tt process at 85 C by 4.5% only (6.80 against 6.51 uA): the rise is the fast short
  device's threshold, not temperature, and would turn into a loss at the slow process.
- rh in xhigh_po (tc1 of -1.47e-3 per K) gave 5% more current at ff_hot and 0.35 dB of carrier;
  Rf in xhigh_po gave 0.9 dB more at ff_hot. Both were dropped: the kit's xhigh_po body is a
  resistor whose value depends on its voltage, and ngspice's .noise gives such a resistor no
  noise, so its heads alone appear in the listing and the silent-resistor row cannot see it. A
  trial with Rg in xhigh_po read 70.5 against 73.2 uVrms for that reason.

Attempt 2, the feedback resistor (kept). The kit puts half of a poly resistor's capacitance at
each end; Rf of one 160 um segment put about 2 fF on lna_out. Rf is now four segments of 80 um
joined by metal (358 kOhm), so lna_out carries an eighth of the poly's capacitance, and twice
the resistance loads lna_out and the tank half as much. Its noise reaches the detector only
through the 40 MHz high-pass of Cc and Rg. The chain with its own noise (``signoff sim`` on
commit e8a2daf, wur_det and wur_bbamp extracted):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - output at -55 dBm, before (CI of f8a9066)
     - 230.0 uVp
     - 260.0 uVp
     - 176.0 uVp
   * - output at -55 dBm
     - 248.3 uVp
     - 284.8 uVp
     - 188.0 uVp
   * - output noise
     - 67.85 uVrms
     - 62.35 uVrms
     - 73.25 uVrms
   * - signal-to-noise
     - 3.66 (11.27 dB)
     - 4.57 (13.19 dB)
     - 2.57 (8.19 dB)

Attempt 3, a narrower detector (measured, not landed). The follower's gate is most of the
15 fF that Cc hangs on lna_out. The detector follower and the replica units at w = 5 instead
of 10 um, edited into the extracted netlist of wur_det, gave 210.7 uVp and 74.03 uVrms at
ff_hot (2.85, 9.09 dB) and 285.0 uVp and 68.98 uVrms at tt: the carrier gains more than the
follower's flicker noise and its weaker square law cost. It needs wur_det redrawn, extracted
and signed off, and its noise at ff_hot sits 1 uVrms under the limit. Cc at 14 um (0.2 dB at
the gate) and Rg at 30 um (0.21 dB at the gate, 0.15 dB more noise) were measured the same way,
on a front end that still had rh and Rf in xhigh_po from attempt 1, so they are estimates for
the landed circuit.

Pattern record. ``make pattern`` on commit e8a2daf (the model refitted on that commit, each
corner's own noise density) decodes at -55 dBm at every corner. The weakest powers that decode
are -56, -58 and -55 dBm at tt, ss_cold and ff_hot, with the smallest bit over the corner's
noise at 3.04, 2.46 and 2.64 there; tt failed at -57 dBm at about 2.7 (the -56 dBm ratio less
1 dB). The decision depends
on the one noise draw as much as on the ratio, so the signal-to-noise row takes the largest
of the three, 3.04 (9.65 dB), and 1 dB over it: at least 10.66 dB. With the second band the
record of commit 2aaa92e (the model fitted to the extracted core) decodes down to -56, -57 and -55 dBm at tt, ss_cold and ff_hot at
868 MHz, with ratios of 3.01, 3.07 and 2.62 there, and the row follows its rule to 1 dB over
3.07, at least 10.74 dB (the 433.92 MHz record's largest is 3.02). ff_hot reads 8.13 dB in the
CI run of commit 000b424 and the row stands in signoff/pending; the 1.6 dB beyond attempt 3
needs the wiring estimate on lna_out gone, so the RF amplifier drawn beside the detector.

Schematic against extracted. The schematic record of commit aa6e051 (``signoff sim
--schematic``, every block from its schematic) gives 243.2 uVp, 73.52 uVrms and 10.39 dB at
ff_hot, 326.4 uVp and 13.60 dB at tt: the drawn detector costs 2.2 dB of signal-to-noise at
ff_hot for the same noise. Its extraction puts about 4 fF from the detector gate to vss and
0.9 fF from the gate to lna_out (the wiring between Cc, Rg and the follower's gate), besides
the devices' own capacitance, and the gate's capacitance reaches lna_out through Cc. That
wiring is the next place to look, together with attempt 3, when wur_det is redrawn.

A corner that the locked set does not have. The tt process at 85 C and 1.8 V (a scratch copy
of the noise deck) gives 78.0 uVrms, above the 75 uVrms limit, and 9.53 dB of carrier per volt
of source at lna_out against 9.98 dB at ff_hot: the weakest signal-to-noise at 85 C is at the
typical or slow process, which the locked corners do not include. The project's rows hold at
the locked corners only, and this is not checked by any row.

Two faults of the chain deck's noise analysis:

- ngspice refuses .noise with KLU, and after the transient, with ``option sparse`` and a
  ``reset``, the operating point of the noise analysis did not converge. The chain deck now
  selects the sparse solver for the whole run and runs .noise before the transient, on the
  same circuit and mismatch sample. A 1.5 us run at tt took 30.2 s with sparse against 30.5 s
  with KLU (each with the same failed noise analysis after it); the tt chain gave 230.0 uVp
  with either, and its noise the noise bench's 67.90 uVrms.
- The deck's save list starves .noise of its vectors. The noise block deletes the list and
  sets it again before the transient.

433 MHz band
------------

The second band is a second front end beside the first, and everything from det_p and det_n
on is shared. The band pin picks the live front end through two static lines from wur_aon,
sel_868 and sel_433. The live band's amplifier header takes pb and its follower's Rg returns
to vb. The idle band's header gate sits at vdd, its pair's source (head) is clamped to vss,
and its follower's Rg returns to vdd, which holds that follower off. Every switch sits on a
node that carries no carrier: the header gate, head (an RF ground on its 1.9 pF
decoupling capacitor) and the foot of Rg (grounded for the carrier by vb's 2 pF).

Match and amplifier. The 433 MHz match is ``wur_match`` with a 22 um series capacitor
(about 1 pF) and trim units of 6.5 um (about 80 fF a code at tt against 48 fF at 868 MHz). The board's
inductor is 104 nH with Q 10 at 433.92 MHz (28.4 Ohm in series, about 2.8 kOhm across the
tank). The tank carries about 1.3 pF, so the 868 MHz trim units would have covered about
half of the spread over corners: with 5 um units and 108 nH the search picked codes 1, 4 and 7
at ss_cold, tt and ff_hot, the end of the range at ff_hot, and the carrier at lna_out there
was 1 dB below the centred tank. With 6.5 um units and 104 nH it picks 1, 3 and 5, as the
868 MHz tank does (s11_433 on the schematic of commit b62acbf). At 433 MHz
lna_out's capacitance costs half the reactance, so the amplifier runs at half the header
(32 units, rh twice as long, 3.2 uA at tt) and still puts 12.3 dB of carrier per volt of
source at lna_out, against 11.8 dB for the 868 MHz amplifier at 6.2 uA (s11 benches, tt,
schematic record of commit 000b424). The 433 MHz band listens at 14.7 uA at tt against
17.7 uA (wake benches of the same record), and at 14.6 uA against 17.6 uA extracted (CI run
of commit 000b424).

The review of the plan (design review, Review of the 433 MHz front end) found three faults in
the switches and one in the CPU count before the layout was drawn:

- The header's pass device was planned as a pfet with its well on vdd. pb sits at 0.50 V at
  ss_cold, where that pfet is nearly off, so the header gate kept vdd's ripple through its
  own capacitance (psrr at ss_cold 40.9 dB on the schematic, 49.4 dB once the pass conducted)
  and would have taken milliseconds to come down after power-down. An nfet pass with its gate on sel
  has 1.1 V of gate drive there.
- The idle follower's gate at vdd accumulates its channel over its well on det_p, about
  28 to 33 fF from vdd to det_p by the kit's model, with nothing alike on det_n. Two
  held-off units on det_n, gates on vdd, carry the same coupling into the branch of half the
  impedance. The band-pass passes det_p alone at unity gain besides the difference, so units
  somewhat wider than the followers take out the rest. Supply rejection on the schematic
  (psrr bench, with an interim lvt pass on the header gate and the short pull-ups):

  .. list-table::
     :header-rows: 1

     * - held-off units
       - tt (dB)
       - ss_cold (dB)
       - ff_hot (dB)
     * - w = 10 um
       - 50.5
       - 49.4
       - 48.1
     * - w = 11.27 um
       - 54.4
       - 52.3
       - 51.5
     * - w = 12.5 um (kept)
       - 57.1
       - 56.0
       - 54.1

  With 14 and 16 um units the rejection fell again at tt and ff_hot (53.5 and 48.0 dB at
  tt). With the final switches and 12.5 um units the schematic reads 57.2, 56.4 and 57.7 dB at
  tt, ss_cold and ff_hot (schematic record of commit 000b424), and the extracted core 55.8,
  53.2 and 53.2 dB (433 MHz band 56.3, 53.9 and 54.0 dB, CI run of commit 000b424), against
  55.6, 49.7 and 53.2 dB before the second band (CI run of f8e1003). The units are drawn at 12.5 um in the follower row, in its centroid, and their
  wells count in det_n's capacitance.
- The pull-ups at the foot of Rg and on the header gate were planned as short pfets. At
  ff_hot the selected band's pull-up leaks about 20 nA into vb, which lifts vb with vdd (the
  psrr bench read 54.1 dB at ff_hot with them and 57.7 dB with the long hvt devices that
  replaced them, schematic). At the plan's w = 1 um the review's operating point with en low
  drew 95.7 nA at ff_hot, against 42.2 nA before. The pull-ups are pfet_01v8_hvt with
  w = 0.5 and l = 0.5 um.

These faults came up in the benches themselves:

- The board first passed the bench's signal to the selected band's 50 Ohm source through a
  behavioural source whose gain was a parameter expression. ngspice put the expression's value
  in as text, so ``{1 - band} * v(emf)`` became ``1 - (0) * v(emf)``: a constant 1 V with no
  AC, and the trim search at 868 MHz found no code. With parentheses the search worked, but
  in the CI run of commit b62acbf the 868 MHz front-end deck of the model bench stopped with
  a time step too small at the envelope's corners (4.2 us at ss_cold, 1.4 us at ff_hot). A
  linear controlled source failed the same way. Four resistors of 1 mOhm and 1 GOhm set by
  the band parameter (commit 42ad2b6) passed that deck here, but the CI run of commit 9e48369
  on the landing machine stopped the 868 MHz model chain at tt with a time step too small, and
  chain58 at tt wrote rows whose times no longer increased at the 11 digits that ngspice
  prints. chain58 at tt repeated the second fault here with the sign-off's own start-up file
  (one thread): at 2.74999986 us, 139 fs ahead of the clock's falling edge, the step fell
  from 60 ps to 4e-18 s and then grew back. The deck is deterministic on one machine, but a
  different processor rounds the last bits differently, so the step sequence, and with it
  the place where a collapse can start, moves between machines. To judge a selector, the
  deck was therefore run three times, at the 60 ps limit, at 59.9 ps and at reltol
  0.99e-4 (chain58 at tt, wur_det and wur_bbamp extracted, sign-off start-up file, circuits
  of commit 9e48369 with only the board changed):

  ==========================================  =========================================
  selector                                    result of the three runs
  ==========================================  =========================================
  1 mOhm and 1 GOhm resistors                 one stopped at 10.26 us, one wrote 24
                                              steps under 10 fs, one clean
  behavioural source (gain 1 - band)          the base run stopped at 6 us
  signal wired to the 868 MHz pin, no band    three clean
  50 Ohm and 1 GOhm, no milliohm              three clean
  the same, with 1 kOhm on the band pin       three clean
  ==========================================  =========================================

  Each run that stopped named the band pin's ideal source (``eband``) as the trouble node:
  its branch current is near zero, so its convergence test is held to abstol alone, and at a
  step of attoseconds the gate charge of the band inverters moves it by more than that. The
  1 mOhm resistors, at 1000 S, put the largest entries in the matrix. The board now gives
  each pin 50 Ohm to the source or to ground and 1 GOhm to the other (commit 000b424). The
  front-end deck of ``make modelfit`` on that commit then stopped at ss_cold at 4.65 us with
  the trim bit's ideal source (``etrim0``) as the trouble node; the extraction's element
  order differed from the run that had passed, which is enough to move the step sequence.
  The register now drives every pin it owns, the three trim bits and band, through 1 kOhm,
  as a register's output would. That deck then passed at the 60 ps limit, at 59.9 ps and at
  reltol 0.99e-4, and chain58 at tt three times as above. A netlist ``.if`` on the band
  parameter was tried as well and stopped ngspice at read-in, because the kit's parameters
  were then undefined. The steps just after a breakpoint can still be shorter than the last
  digit of the 10-digit print that the sign-off's start-up file sets, so the chain, front-end
  and wake decks write their waveforms with 16 digits, and the amplitude fit's refusal of a
  time that does not increase stays in force.
- The band selection bench started its figures at values that pass their rows and printed
  them after both operating points whatever happened to them, so a bench whose operating
  points failed could have reported a pass. It now counts the operating points that left a
  det_p and prints its figures only when both did.
- With its header off, the idle amplifier's head, lna_in and lna_out floated on junction
  leakage alone. ngspice's time step then collapsed at a clock edge: chain58 stopped at
  5.25 us at tt with a time step too small, and chain433 at ss_cold wrote ten rows at one time
  point at 2.25 us, which the amplitude fit refuses. Runs with 100 MOhm from head or from
  lna_out to vss passed. The idle clamp on head (nfet, gate on the other band's line) gives
  the idle amplifier a defined state in the circuit.
- The listening decks choose the band with a control variable (``set band_433`` ahead of
  ``benches/band.inc``), which sets the board's band parameter and the carrier, nodes and
  sweep of the later analyses. ``benches/trim.inc`` searches at the carrier on the selected
  band's lna_out, and ``tests/test_trim.py`` runs it on a 433 MHz tank beside an 868 MHz one.

The band pin's own check is the bandsel bench: an operating point in each band, the idle
amplifier's current, the live header gate against pb and det_n - det_p. A second live
follower on det_p shares the detector's current and moves det_p by 34 to 41 mV (schematic,
both followers returned to vb), so the offset row at 5 mV catches a select line of the wrong
polarity (``tests/faults/band_select_polarity.patch``).

Sequencer and always-on control
-------------------------------

- With a 10 ns pulse clock and a 20 ns maximum step, ngspice crossed each clock edge in
  about 3 ns steps and the kit flip-flops settled into their other state (the counter jumped
  from 0 to 24). The wake bench draws each edge as a piecewise-linear ramp with 0.5 ns
  corners. 1 ns corners (commit 730b3c3) gave the same phase times at tt in 19% less time
  on a 45 us trial run, and the runs at the three corners and three crossings held, but in
  the CI run of commit 89c7488 the counter skipped four counts at ss_cold: fs_bias fell
  27.0 us after the clear instead of 31.0 and ready rose at 54.5 us. Every specification
  row still passed; the row ``wake_fast_settle_held`` failed it. Cause: the flip-flops'
  internal transitions, a few hundred picoseconds long, integrated in steps of about 1 ns,
  where a small numerical difference between the earlier ss_cold run and the CI run (their
  clear releases 0.1 ns apart) decided the outcome.
  Fix: back to 0.5 ns corners (commit 19c6e61). A plain pulse, tried on the same trial,
  ended fs_bias after 5 cycles instead of 30.
- A 10 um header let vdd_seq dip 232 mV at clock edges at ff_hot, having no decoupling. It
  is 20 um (152 mV).
- The 10 ns clock edges made the clock-gate NAND conduct through, so the always-on block
  drew 327 nA at ff_hot when listening. Narrow, long clock devices cut it to 206 nA.
- The clock gate was first enabled by the same en AND rail_good that releases the
  sequencer's clear, so where rail_good rose while clk was high the gate handed every
  flip-flop a rising edge at the release of its set or reset. At ff_hot the synchroniser
  took that edge and the sequence ran one cycle early; at the ff, 1.62 V, 85 C crossing
  fs_bias and fs_bb resolved low and ready rose 22.5 us after en (see the crossing section
  below). The gate's enable is now that signal through 112 kohm and 0.45 pF and a
  Schmitt inverter, 43 ns later at the fast crossing and 75 ns at ss_cold (timed on the cell
  alone with a 2 pF rail load, a deck not kept). In the macro the first 8 us of the wake deck
  of commit 19c6e61 at tt gave 44 ns, and the CI run of commit 3bc88b1 (extracted blocks)
  44.3, 60.1 and 36.3 ns at tt, ss_cold and ff_hot; the wake bench prints the lag, held
  by the row ``wake_clock_gate_lag`` (at least 20 ns, twice the clock edge). Where clk is high then, the gate still opens at once, but
  36 ns or more after the release in the macro, on flip-flops whose D equals Q except the synchroniser's first, so the sequence
  still runs one cycle early at ff_hot (57.5 us against 58.5 us at tt) and no flip-flop
  loses its set.
- The clock gate's lag differs between runs of the same circuits and deck: 44.3, 60.1 and
  36.3 ns at tt, ss_cold and ff_hot in the CI run of commit 3bc88b1, 44.3, 60.1 and 38.4 ns
  in the CI run of commit 15fbbe9, and 48.9, 60.1 and 38.9 ns in the datasheet's wake runs of
  commit 4bf5bbc, while every other wake figure agrees to its last digit. The cause was not
  analysed. Every figure is well above the row's 20 ns.
- The CI run of commit 46e3479 failed the row ``wake_fast_settle_held`` at ff_hot with
  0.036 us: fs_bias fell 36 ns after the clear's release, at the gated clock's first edge. The
  delayed enable had risen while clk was high, so the NAND opened at once and the gated clock
  started with the Schmitt's own edge, which ngspice crossed in one step of about 1 ns with
  trapezoidal ringing (clk_seq 0, 1.83, 2.07, 1.92 V at successive steps in 8 us scratch decks
  of the same circuits at ff_hot, schematic of wur_aon, not kept), and the flip-flops took it
  as a clock edge at the release of their set and reset. The same deck on the working machine
  held fs_bias, and where the release fell moved by about 10 ns with the step size, which is of
  the order of the spread of the lag in the note above. Cause: a clock gate that can open while
  the clock is high starts the clock with an edge that belongs to neither the clock nor the
  clear. Fix (commit f086bbc): a NOR latch after the Schmitt drives the NAND. gate_en_n clears
  it at once; NOR(gate_en_n, clk, gate_on) sets it, so it opens only while clk is low and the
  gated clock's first edge is always a whole rising edge of clk. gate_on cuts the set NOR's
  PMOS stack while listening and gate_en_n cuts it in power-down, so clk's 10 ns edges draw no
  crossover current there: a two-input set NOR without gate_on drew 19.01 uA listening at
  ff_hot, the three-input one 18.92 uA (wake runs on the working tree with wur_det and
  wur_bbamp extracted, not kept). The wake bench now times the gated clock's first rising edge
  from the release (row ``wake_clock_gate_lag``, still at least 20 ns). ``signoff sim`` of the
  wake bench on commit f086bbc, wur_det and wur_bbamp extracted, one run per corner: the first
  edge 491, 1013 and 776 ns after the release at tt, ss_cold and ff_hot, fs_bias held 31.49,
  32.01 and 31.78 us, ready 58.49, 59.49 and 58.49 us after en, listening current 17.59, 16.44
  and 18.92 uA; the pd bench at ff_hot gave 42.07 nA (42.05 nA before). ready now rises on the
  same count at ff_hot as at tt, where the ungated first edge had made it one cycle early; at
  ss_cold the clear releases in the clock's high phase, so the first edge is the next period's
  and ready is one cycle later. One window is left, as in any latch clock gate: an enable that
  rises within a gate delay of clk's rising edge can leave a runt set pulse and a short first
  clock pulse. It comes at least the enable's RC and Schmitt delay (36 ns at ff_hot) after the
  clear's release, where the flip-flops other than the synchroniser's first hold D equal to Q,
  so at worst the sequence starts one cycle earlier or later. It was not simulated.
- Yosys scripts do not expand environment variables, so the build links the kit's Liberty
  into ``build/seq``.

Listening benches
-----------------

- The listening benches first carried the sequencer's cells with their flip-flops set by
  ``.nodeset``. ngspice's direct operating point failed with the cells present and fell back
  to gmin stepping, which dropped the node sets: every flip-flop came up at 0 and ready was
  low at the operating point. The check that every listening bench prints caught it.
- ngspice's d_cosim with Icarus was tried next. Its outputs are 0 at the operating point,
  before the Verilog runs, and its simulation cannot be reused for a second analysis in the
  same deck, so it cannot serve an operating point plus AC.
- The listening benches now use an event-driven XSPICE model of the sequencer, made from the
  RTL by Yosys in generic gates (``synth/seq_xspice.py``). Its flip-flops take their
  listening state as initial conditions, which hold at the operating point and throughout a
  transient. The wake and power-down benches keep the standard cells.

- A chain run (blocks of commit c7afd07) stopped at 26 us with a time step too small at the clock source, where a clock
  edge fell on top of a keying edge. The chain bench's clock is shifted by a quarter period
  so that its edges stay clear of the keying edges.

- The listening checks first printed the largest fs_bias level as it came, which was -3e-8 V
  at one operating point. The sign-off refuses a figure that meets a lone maximum only by being
  negative, so the benches print the largest absolute level.
- With the event-driven model in the circuit, ngspice cuts trtol from 7 to 1 for the whole
  circuit, which tightens the time-step control of every transistor while the model itself is
  static in the listening state. ``benches/listening.inc`` sets xtrtol to 7, the default.
  On 3 us of the tt chain deck this took the accepted time points from 66,388 to 51,701 and
  the rejected ones from 12,897 to 2,870, and the run time by 22% (52 s against 67 s on one
  thread, side by side, commit ed9e782). The chain moved by -0.008, +0.007 and +0.09 dB at tt,
  ss_cold and ff_hot, and ``make converge`` passes with it (Convergence of the chain figure).
- The sequencer's cell netlist was first given to the sign-off as a ready netlist, which served
  the wake rows at tt but left every other corner of them in error. It is given as the cell's
  schematic.

Drawn core
----------

wur_det and wur_bbamp are drawn by ``layout/wur_det.py`` and ``layout/wur_bbamp.py``.
Before drawing, the wiring on the RF nodes inside wur_det was budgeted at 1 fF on lna_out and
3 fF on the detector gate, Cc's bottom plate included.

- The first drawing met the budget on lna_out (0.21 fF to nets other than the gate) and
  missed it on the gate (4.57 fF). Cc's own 10 by 10 um bottom plate is 3.6 fF of that,
  about 1.4 fF of area and 1.7 fF of fringe by Magic's met3 values (12.4 aF/um2 and
  41 aF/um). The plan's 2 fF had counted the area alone.
- That gate capacitance cost 1.86 dB of detector output at tt (4 us CW runs of the front
  end at -55 dBm on the merged extractions of the first drawing, the layout scripts of
  commit a13b56f with 20 um followers, with and without the extracted capacitors on the
  gate). The same drawing gave 218.2 uVp in the tt chain, against 270.2 uVp on the
  schematic. Removing the wiring of wur_bbamp
  instead moved nothing. Each femtofarad on the gate cost about 0.4 dB, more than the plan's
  estimate of 0.3 dB. Why it costs more was not analysed.
- Cc was near its best size already, since its plate grows with it. The followers were
  narrowed from 20 to 10 um instead, which halves their own gate capacitance. In the same
  4 us runs at ff_hot this raised the front-end conversion by 3.5 dB (w = 14 um gave 2.1 dB,
  and 26 units in the RF amplifier's header 1.2 dB), and the output noise at tt rose from
  67.7 to 68.6 uVrms. The loop margin rose by about half a degree and S11 moved by under
  0.2 dB at every corner (schematic).
- Magic counts met4 over a MIM's top plate as capacitance to the bottom plate, which the
  plate itself shields. With full met4 sheets over the top plates, lna_out to gate read
  8.7 fF, det_p and det_n 40 to 85 fF more each, det_n to hold 3.0 pF (4.4% of C1) and comp
  to out 80 fF. The top plates are now reached by small via fields in wur_det and by a cross
  of 4 um straps in wur_bbamp (det_n to hold 836 fF, comp to out 29 fF).
- C1's bottom plates sit on det_n and add 486 fF to substrate there. The replica's output
  capacitor was reduced from 32 to 28.65 um square so that det_n with its wiring and that
  load stays at 2.1 times det_p with its wiring, which keeps the two branches' corners equal.
  With the second band's follower on det_p and the two held-off units on det_n it is 28.7 um:
  det_p then carries 1168 fF (MIM 985, wiring and wells 125, junctions 58.5) and det_n
  2453 fF (MIM 1669, wiring and wells 179, junctions 119, C1's plates 486), 2.100 times, with
  the junctions taken from the models' drain-junction capacitance at the tt operating point.
- An extraction that keeps every unit and dummy as its own device cost 3.3 times the
  schematic's time per step of the chain (138 s against 42 s of CPU for the first 2 us of
  the tt chain deck, run side by side, on the first drawing of commit a13b56f's layout
  scripts), and a whole tt chain run did not finish within the sign-off's 30 minutes. The
  models configuration and wur_det's own configuration therefore simulate Magic extractions
  with parallel units merged (``layout/extract.py``), which cost 1.14 times the schematic's
  time (48 s for the same 2 us). Shorted dummies are dropped from them, as LVS drops them,
  because a dummy resistor with both ends on vss reads as a poly resistor without noise.
- ``make mismatch`` first ran at the lowest priority beside a CI run, and its first eight
  chain samples were stopped by the sign-off's 30-minute limit on a run. It was rerun alone,
  and the configurations of the records outside CI now set patience = 2.
- The planted circuit fault of the first landing shrank the Miller capacitor in the
  schematic of wur_bbamp. Once the cell is simulated from its layout, a schematic patch no
  longer reaches the netlist, and a smaller capacitor in the layout script no longer meets
  its routing, which LVS refuses. The circuit fault is now a slip in the match, which is
  still schematic.

The drawn cells as they stand (wur_det as redrawn for the second band, wur_bbamp of commit
9eb0b74, Magic extractions by ``layout/extract.py``) carry this wiring capacitance on the
nodes that matter. Device capacitance is in the models and not counted here. The gate of
either band's follower has 0.25 fF to the other's, which the old cell did not have.

.. list-table::
   :header-rows: 1

   * - node
     - total (fF)
     - largest parts (fF)
   * - lna_out (wur_det)
     - 1.10
     - gate 0.89 (in parallel with Cc), vss 0.21
   * - lna_out_433 (wur_det)
     - 1.10
     - gate_433 0.89 (in parallel with its Cc), vss 0.21
   * - detector gate, 868 MHz
     - 5.46
     - vss 3.80, lna_out 0.89, det_p 0.29, gate_433 0.25, det_n 0.13, vb 0.06
   * - detector gate, 433 MHz
     - 5.43
     - vss 3.87, lna_out_433 0.89, gate 0.25, det_p 0.20, det_n 0.12, vb 0.06
   * - det_p (wur_det)
     - 124.8
     - vss 59.3 (with the shields), pb 14.5, sdet 12.3, det_n 12.0, vdd 9.6
   * - det_n (wur_det)
     - 178.7
     - vss 71.5 (with the shields), pb 26.0, srep2 21.5, srep1 17.8, vdd 14.4
   * - det_n (wur_bbamp)
     - 1322
     - hold 836 (in parallel with C1), vss 486 (C1's bottom plates)
   * - inn
     - 15.7
     - vss 6.8, tail 3.4, stage1_ref 2.8
   * - out (wur_bbamp)
     - 61.1
     - vss 24.3, comp 21.1 (in parallel with the Miller capacitor), vdd 8.9
   * - fb
     - 14.3
     - vss 11.5

Run time of the chain bench
---------------------------

One microsecond of the tt chain run (25,000 steps of 40 ps, the first-cut blocks) took
120 s with the sequencer's standard cells and 14.8 s with the sequencer replaced by
tie-offs, so the cells cost 88% of the run and about 60 minutes of a 30 us chain run. The
listening benches therefore use the event-driven model above. With it, a whole 30 us chain
run at tt took about 10 minutes on one core, with three wake runs going beside it, and the
whole sign-off run on commit 6ca8958 took 37 minutes on 8 cores, about 250 CPU-minutes. On a
machine with 2 cores it would take more than two hours, beyond the time CI allows, so the
chain runs must get cheaper before the project moves to such a machine.

Since the cells were drawn, the extracted chain at tt takes about 17 CPU-minutes on a
loaded machine (1026 s for a 30 us run at tt, merged extractions of the first drawing of
commit a13b56f's layout scripts, eight other simulations running beside it). The wake
bench was shortened from 300 to 200 us, because its three
runs start after every chain run in the sign-off and set the end of CI. ready rises about
58 us after en, which leaves 140 us of tail for the fit of the final baseline.
The CI run of commit 28194b6 (``.ci/run`` in a clean clone) took 59 minutes on 8 cores and
413 CPU-minutes, against the 45 minutes aimed for. The 19 chain runs took 15 to 21 minutes
each, running eight at a time beside wur_det's three detconv runs (26 minutes for the three),
and the three wake runs, about 15 minutes each, started only after the last chain wave. The
levers then not taken were the chain's length, a 50 ps step and starting the wake runs
first.

Four were taken since, each measured before it went in, and one of them taken back:

- The chain is shorter: 20 us (commit 730b3c3), then 14 us (commit 89c7488), with the fit
  over the 10 us from 4 to 14 us (one and a quarter keying periods; the keying starts at
  2 us). Refitted over 4 to 14 us, the 20 us waveforms of the aborted CI run of commit
  7204ced (eight sample runs at tt and ss_cold) and of the 60 ps convergence runs read
  within -0.15% to +0.25% of their 4 to 20 us fits, and the 30 us waveforms of the CI run of
  28194b6 within 0.3% of their 10 to 30 us fits. A one-period window reads 2 to 3% low from
  4 us and 1 to 2% high from 6 or 10 us, so one period is not enough.
  The chain benches' post fixes the window at 4 to 14 us (``--start 4e-6``, commit
  3bc88b1): with the window taken from the end of the file, a run cut short at 12 us still
  gave a figure (317.6 uVp from the tt waveform of the CI run of 19c6e61 cut there), and now
  it fails.
- The KLU solver (``klu`` in the configurations' options) gives the same chain waveform to
  the last digit written. On one thread each, under the same load, a 2 us segment of the tt
  chain deck of the CI run of 28194b6 (extracted blocks, no RF yet) took 55.1 s with the default solver and 56.4 s with KLU, a 5 us segment with
  3 us of RF (the tt chain deck of the aborted CI run of 7204ced) 201.7 s and 192.1 s, and the first 30 us of the wake bench (commit 723d984 at tt) 213.6 s and 157.2 s:
  KLU is for the wake bench, whose standard cells make the matrix large. (A first comparison
  ran ngspice with its default of two threads and showed a 14% gain on the chain that one
  thread does not.)
- The wake bench's clock edges were drawn in 1 ns steps instead of 0.5 ns, 19% less time on
  a 45 us trial at tt, and taken back after they miscounted at ss_cold in a CI run (see the
  sequencer section).
- The chain's step is 60 ps instead of 40, the coarsest step run through the convergence
  check (next section). It saves less than its size suggests: over the 5 us segment above,
  132,405 accepted and 38,535 rejected time points at 60 ps against 152,796 and 30,624 at
  40 ps, 184.6 s against 192.1 s (4%). Over a whole 20 us run at tt it wrote 498,683 points
  against 593,649.

Measured and not taken, each on the 5 us segment at 60 ps and one thread: trtol 20 or 50,
itl4 30 and bypass 1 left the iterations and the time points as they were (or raised the
iterations, bypass); a stopped clock saved 1% of the iterations, and the benches keep a
running clock in any case; the sequencer's event-driven model costs 4.4% of the chain
(53.8 s against 51.4 s with its outputs tied off, 2 us at tt). Device evaluation is 66% of
the chain's time (122 of 185 s), and 53 of the 91 transistors that the chain evaluates are
in wur_aon, static while listening. The sign-off's settings hold no run order, so the wake
runs start after the chain samples.

An aborted CI run of commit 7204ced (20 us chain at 60 ps) showed why the chain had to get
shorter still: its first wave of eight chain runs, beside wur_det's two detconv runs, took
15.5 to 17 minutes, and each detconv run (15 us at 40 ps) 16.2 minutes. With 23 long runs
in the macro's sign-off, three waves of about 16 minutes would have ended near 48 minutes.

With the 14 us chain, the CI run of commit 89c7488 took 29 minutes and 211 CPU-minutes
(it failed on the 1 ns clock edges, see the sequencer section), and the CI run of commit
19c6e61 (``.ci/run`` in a clean clone with an empty HOME, ``/usr/bin/time``) took 34 minutes
and 223 CPU-minutes on 8 cores. There one chain run took 8.5 to 9.6 minutes (512 to 580 s),
eight at a time in three waves, beside wur_det's three detconv runs (12 to 13 minutes each,
two at a time); the three wake runs (0.5 ns clock edges, 14.5 to 15 minutes each) started
with the third wave and set the end. A 14 us chain run alone was not timed; the 20 us runs
at 60 ps of the convergence check took 11.5 minutes each, three at a time.

The envelope model's bench adds a front-end run (9 us at 60 ps, about 6 minutes) and a chain
run at each corner. Run one after the other they took 13.5 minutes at ss_cold (three
corners side by side, development run of commit a8bdf5f), so the bench now starts its chain
first and fits the model beside it: 7.6 minutes at tt alone on a loaded machine. The CI run
of commit 15fbbe9 took 35.5 minutes and 259 CPU-minutes on 8 cores (``/usr/bin/time``,
clean clone, empty HOME). The two chain waves of mismatch samples ended about 9.5 and 18.5
minutes after the sign-off started; the third wave held the three nominal chains, chain58,
the three wake runs and the model benches, of which the ff_hot bench, started last, ended the
run about 34 minutes in, a minute after the wake runs. The sequencer's flow took about
2.5 minutes. Bringing CI to the 30 minutes aimed at would take about 40 CPU-minutes less,
which only a cheaper chain or wake run could give. The chain's step is held by the
convergence check, and the wake run's length by the baseline row's tail fit.

The model bench's chain beside its fit was taken back in commit 3fc2844: the sign-off's -j
counts the bench as one job, so two ngspice processes in it put more simulations than cores
on the machine. The bench now runs the front end, the band-pass fit, the model and the chain
one after the other. The CI budget that followed is the next section.

CPU ledger
----------

CI must finish within 120 minutes on a machine with 2 cores as well as on 8. ``.ci/run``
runs the three sign-off configurations one after another, each with ``-j`` of ``nproc``
(commit 9fdc7c0), so the simulations never outnumber the cores. Before, the two drawn-block
configurations ran with ``-j 2`` each beside the macro's ``-j nproc``. The sequencer's flow
runs on one core in the sign-off (commit 006b1c5). A 2-core run is estimated as half of the
CPU-minutes of every run in CI plus the longest single run, and the estimate must stay at
100 minutes or less, which leaves room for the build and the unit tests.

The ledger below is the CI run of commit 5f54fe3 (the wake benches run to 186 us, so that the
window of the power-down current after listening is whole; section Wake bench): ``.ci/run``
in a clean clone with an empty HOME and a bare environment, restricted to two cores with
``taskset -c 0,1``, so that the sign-off ran with ``-j 2``, on the 8-core machine (AMD EPYC)
with no other runs of the project beside it. It gave SIGNOFF PASS on wur_bbamp and wur_det and
SIGNOFF OPEN on the macro, whose one failing row is the pending signal-to-noise row (8.12 dB at
ff_hot), in 68.0 minutes and 133.6 CPU-minutes (``/usr/bin/time``). Each run's time is taken
from its folder's files (first written to last written); their sum is 132.9. A tt chain run
took 3.61 minutes in it, its noise analysis included, and the 18 chain runs 3.86 minutes on
average.

.. list-table::
   :header-rows: 1

   * - bench
     - configuration
     - runs in CI
     - CPU-minutes per run
     - CPU-minutes in all
   * - chain (with its noise)
     - ellwakerx
     - 18 (15 mismatch samples, 3 nominal)
     - 3.86
     - 69.4
   * - model (front end, band-pass, model, chain)
     - ellwakerx
     - 3
     - 5.48
     - 16.4
   * - wake (to 186 us)
     - ellwakerx
     - 3
     - 3.96
     - 11.9
   * - wake433 (to 186 us)
     - ellwakerx
     - 3
     - 3.73
     - 11.2
   * - model433
     - ellwakerx
     - 3
     - 2.68
     - 8.0
   * - chain433
     - ellwakerx
     - 3
     - 1.67
     - 5.0
   * - chain58
     - ellwakerx
     - 1
     - 3.75
     - 3.7
   * - detconv
     - wur_det
     - 3
     - 1.09
     - 3.3
   * - seqflow
     - ellwakerx
     - 1
     - 1.36
     - 1.4
   * - pd and pd433
     - ellwakerx
     - 6
     - 0.20
     - 1.2
   * - s11, s11_433, rfloop, rfloop433, noise, noise433, loop, bandsel, psrr, psrr433, bandpass, seqbench
     - ellwakerx
     - 34
     - 0.04
     - 1.2
   * - bbloop
     - wur_bbamp
     - 3
     - 0.03
     - 0.1
   * - build, unit tests, drawn checks and fault runs
     -
     -
     -
     - 0.7
   * - total (``/usr/bin/time``)
     -
     -
     -
     - 133.6

The 2-core estimate is 133.6 / 2 + 5.85 (the longest run, the model bench at ff_hot) = 72.7
minutes, within the 100 minutes allowed; the run itself took 68.0 minutes. The work is that of
commit 27390f0 below and 1 us more of each wake run. Yet the macro's benches ran slower: a chain run
took 9% longer on average (3.86 against 3.54 minutes), the model bench 12% (5.48 against
4.88), wake433 31% (3.73 against 2.84), though in the 27390f0 run six more cores ran records
beside it. The cause was not traced; in average chain runs the work is 133.6 / 3.86 = 34.6
against 33.7 there, 3% more. Scaled to the Intel Xeon machine of the earlier ledgers (5.06
minutes a tt chain run), the estimate reads 72.7 x 5.06 / 3.61 = 101.9 minutes by this run's tt
chain and 72.7 x 5.06 / 3.86 = 95.3 by its average chain run; the 100 minutes bind the
estimate on the machine that runs CI, here 72.7.

A clean clone of commit 90dd382 (documents only, the benches of 27390f0) run with ``.ci/run``
on all eight cores, an empty HOME and no other work on the machine, gave the same verdicts in
17.5 minutes and 124.8 CPU-minutes, with an average chain run of 3.50 minutes.

The ledger before this one was the CI run of commit 27390f0 (the band-pass amplifier's
power-down hold and the wake benches' return to power-down), restricted to two cores the same
way, whose other six cores ran the crossings and the schematic record for the first 28 minutes
and the mismatch record from the 26th minute to the end: SIGNOFF OPEN on the macro with the
pending signal-to-noise row, 60.9 minutes and 119.3 CPU-minutes (chain 63.7 over 18 runs,
model 14.6, wake 10.7 and wake433 8.5 with runs to 185 us, model433 6.8, chain433 4.2, chain58
3.4, detconv 3.3, seqflow 1.1, pd and pd433 0.9, the short benches 1.1, bbloop 0.1, build and
checks 0.8), a tt chain run of 3.26 minutes and an average chain run of 3.54, and an estimate
of 119.3 / 2 + 4.94 (the model bench at tt) = 64.6 minutes. Against the ledger of commit
000b424 below, its work was 4% more in average chain runs (the longer wake benches: 3.57 and
2.84 CPU-minutes a run against 3.51 and 2.27 there). In the conditions of that ledger its
estimate would be about 74 minutes, and scaled as there to the Intel Xeon machine about 88
minutes; scaled by its tt chain alone to that machine's 5.06 minutes a tt chain, it read 100.3
minutes, one chain run being a noisy yardstick on a shared machine.

The ledger before that was the CI run of commit 000b424 (both bands), restricted to two
cores the same way beside six cores of records: SIGNOFF OPEN on the macro with the pending
signal-to-noise row, 67.0 minutes and 131.0 CPU-minutes (chain 73.1 over 18 runs, model 16.7,
wake 10.5, model433 7.2, wake433 6.8, chain433 4.4, detconv 4.1, chain58 3.9, seqflow 1.2,
pd and pd433 1.1, the short benches 1.3, bbloop 0.1, build and checks 0.6), a tt chain run of
4.29 minutes, and an estimate of 131.0 / 2 + 5.84 (the model bench at tt) = 71.3 minutes,
about 84 scaled by the tt chain to the Intel Xeon machine (5.06 minutes a tt chain). The
second band had added 19.6 CPU-minutes of its own benches.

The last run of the second band's landing, a clean clone of commit f065e00 (the register's 1 kOhm outputs
and the records) with ``.ci/run`` on all eight cores, an empty HOME and no other work on the
machine, gave SIGNOFF PASS on wur_bbamp and wur_det and SIGNOFF OPEN on the macro in 15.5
minutes and 109.1 CPU-minutes, with a tt chain run of 3.39 minutes. The chain at ff_hot read
186.6 uVp and 8.12 dB there, against 186.9 uVp and 8.13 dB in the 2-core run of 000b424.

The ledger before that was the CI run of commit f8e1003 (the clock gate's latch) on two
cores of the same machine with no other work on it: 85.5 CPU-minutes (chain 55.1, chain58 2.8,
model 13.1, wake 7.8, detconv 3.8, seqflow 1.2, pd 0.5, the short benches 0.6, build and checks
0.7), a tt chain run of 3.00 minutes, an estimate of 85.5 / 2 + 4.50 (the model bench at
ss_cold) = 47.2 minutes and a run of 44.6 minutes. The same commit on all eight cores of the
machine with no other work took 14.8 minutes and 86.4 CPU-minutes (tt chain 3.22 minutes).

The ledger before that one was the CI run of commit aa6e051 (the feedback resistor in
segments, the chain's own noise analysis with the sparse solver, the noise bench at every
corner) on two cores of the Intel Xeon machine, whose other six cores ran records for the
first 50 minutes: 150.7 CPU-minutes (chain 93.1, chain58 5.1, model 22.8, wake 19.3, detconv
5.0, seqflow 2.6, pd 1.2, the short benches 1.1, build and checks 0.7), a tt chain run of
5.06 minutes, an estimate of 150.7 / 2 + 8.07 (the model bench at tt) = 83.4 minutes and a
run of 78.1 minutes.

The ledger before that, the CI run of commit 9eb0b74 on two cores beside six cores of records
(mismatch, crossings and tolerance at once), gave 171.9 CPU-minutes, a tt chain run of 6.63
minutes and an estimate of 94.5 minutes: the same work runs about 15% slower per run when
the other cores are all busy; the noise bench, whose analysis the chain now repeats, takes
under 0.1 minute by its folders' times. The chain, chain58 and model runs, which all run the
transistor chain, made 121.0 of the 150.7 CPU-minutes of the aa6e051 run (71.0 of 85.5 in
the f8e1003 run), so the estimate grows nearly in proportion to a chain run's time: in the
aa6e051 run it would have reached 100 minutes with a tt chain run of about 6.3 minutes.

On all eight cores, a clean-clone CI run of commit aca0105 (the same circuits but for the RF
amplifier's header at 6.1 uA) took 33.0 minutes and 198.5 CPU-minutes: eight simulations side
by side run slower each than two. The last run of the RF pins' landing, a clean clone of
commit f8a9066 (circuits and decks of 9eb0b74) beside the shared documents, ``.ci/run`` with an empty HOME and
a bare environment under ``/usr/bin/time`` with no other work on the machine, gave SIGNOFF PASS
on all three configurations in 23.6 minutes and 141.0 CPU-minutes on eight cores (598% of a
core on average). The signal-to-noise landing's last run, a clean clone of commit 1fa971a
(circuits and decks of aa6e051; the chain's post and the pattern record share one check of the
noise figure) run the same way on all eight cores with no other work, gave SIGNOFF PASS on
wur_bbamp and wur_det and SIGNOFF OPEN on the macro, whose one failing row is the pending
signal-to-noise row, in 27.7 minutes and 164.4 CPU-minutes.

The first timings of the changes below were taken bench by bench, alone at tt with
``signoff sim CONFIG BENCH --corner tt --samples 0`` under ``/usr/bin/time`` (user plus system
time), with two to six simulations of other work trees and at most two of these runs beside
each, on the trees of commits d53f25d to 006b1c5, whose circuits are those of ed9e782. A tt
chain run took 5.53 minutes in that batch, and the estimate came to 93.3 minutes.

That batch applied the tt time to every corner. The other corners were timed in the runs
that checked the changes below, under a load of four to ten simulations: wake 8.7, 8.5 and
9.0 minutes at tt, ss_cold and ff_hot, the model bench 8.4 minutes at each (its chain 5.1
minutes), and detconv 2.0, 2.1 and 2.1 minutes.

Before these changes, on the tree of commit ed9e782 and in a batch where a tt chain run took
6.22 minutes (about ten other simulations beside it), a wake run took 14.3 CPU-minutes at
tt and 13.6 at ss_cold and at ff_hot, a detconv run 8.9 minutes at tt and 8.8 and 9.1 at
ss_cold and ff_hot, and the model bench's fit 4.0 minutes with its chain running beside it.
Scaled to the 5.53-minute chain, the total was 202.7 CPU-minutes and the estimate
114.0 minutes, with a wake run as the longest.

.. list-table::
   :header-rows: 1

   * - bench
     - change
     - CPU-minutes at tt before
     - after
   * - wake
     - 120 us instead of 200
     - 14.3 (chain 6.22)
     - 7.58 (chain 5.53)
   * - detconv
     - 4 us at 60 ps, det_p - vb, instead of 15 us at 40 ps, det_p - det_n
     - 8.9 (chain 6.22)
     - 2.07 (chain 5.53)
   * - model
     - front end 7 us instead of 9, one process at a time
     - 4.0 and a chain beside it (chain 6.22)
     - 8.85 (chain 5.53)
   * - seqflow
     - one core instead of two
     - 3.07 (2.4 minutes of wall time)
     - 2.94 (3.0 minutes of wall time)

Wake bench
~~~~~~~~~~

Since commit 27390f0 en falls at 125 us, 60 us after ready, so that the bench also returns
the macro to power-down from listening (section Power-down entered from listening). The
power-down figures are printed only if ready stayed above half of vdd from 1 us after its rise
until en fell (commit 4e4271b), and only if the window 40 to 60 us after en fell ends within
the run (commit 5f54fe3). The run ends at 186 us. It ended at 185 us before, and the window,
which ends at 185.005 us, ran past it: ngspice's meas clips such a window at the run's end
without a word, so the CI run of commit 27390f0 averaged from 165.005 to 185.000 us. At
ff_hot, ``signoff sim`` of wake on commit 5f54fe3 (extracted core) read 45.9695 nA over the
whole window, against 45.9689 nA over the clipped one in that CI run. The figures of the
wake-up are taken as before: ``analysis/baseline.py`` reads the waveform up to 120 us
(``--until``), and the listening current is averaged from 100 to 120 us. At ff_hot the first 120 us gave the figures of the CI run of commit 000b424 in every
digit that the README prints (58.5 us, 18.9 uA and 0.105 uV at 868 MHz, with the amplifier of
commit 5272b3b). The longer run cost 3.57 and 2.84 CPU-minutes a run of wake and wake433 in
the CI run of commit 27390f0, against 3.51 and 2.27 in that of commit 000b424 (different
loads on the machine; see the CPU ledger).

The wake bench runs 120 us instead of 200 (commit a38829c). ready rises about 58.5 us after
en at 5 us, so the fit of ``analysis/baseline.py`` gets about 56 us of tail, and a ready as
late as the row ``wake_time`` allows (105 us) would still leave 15 us. The supply current is
averaged over the last 20 us (20 clock periods, starting about 37 us after ready) instead of
160 to 200 us. Cut at ends from 80 to 200 us, the waveforms of the 200 us runs gave the
same baseline within 3% and the same current within 0.001% at every end from 100 us on, at
every corner. The figures of the 200 us runs and the 120 us runs:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 200 us
     - tt, 120 us
     - ss_cold, 200 us
     - ss_cold, 120 us
     - ff_hot, 200 us
     - ff_hot, 120 us
   * - t_ready_us
     - 58.486
     - 58.486
     - 58.487
     - 58.487
     - 57.485
     - 57.485
   * - baseline_err_uv
     - 0.0839
     - 0.0840
     - 0.4303
     - 0.4310
     - 0.0552
     - 0.0565
   * - lna_out_err_pct
     - 3.20e-5
     - 3.28e-5
     - 1.57e-5
     - 1.57e-5
     - 6.41e-3
     - 4.04e-3
   * - lna_idd_err_pct
     - 4.36e-5
     - 4.35e-5
     - 2.34e-5
     - 2.34e-5
     - 5.08e-5
     - 5.07e-5
   * - idd_active_ua
     - 17.2984
     - 17.2985
     - 16.0792
     - 16.0792
     - 18.6883
     - 18.6883
   * - rail_at_clear_frac
     - 0.999102
     - 0.999102
     - 0.999965
     - 0.999965
     - 0.999505
     - 0.999505
   * - count_at_clear
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - fs_bias_held_us
     - 31.492
     - 31.492
     - 31.014
     - 31.014
     - 30.776
     - 30.776
   * - clock_gate_lag_ns
     - 42.958
     - 42.958
     - 60.073
     - 60.073
     - 36.327
     - 36.327
   * - iref_switch_max_v
     - 1.800
     - 1.800
     - 1.620
     - 1.620
     - 1.980
     - 1.980

Every figure before ready is the same to its last digit, because the first 120 us are the
same run. lna_out at ff_hot still drifts at the end of either run, by 0.15 uV per
microsecond on 0.53 V after ready and 0.1 uV per microsecond at 200 us (a time constant of
about 200 us), so its fitted final value, and the distance from it, depend on the length of
the run: 0.0064% at 200 us, 0.0040% at 120 us, against the row's 5%. The gate lines'
distances, which no row holds, are read at 119.9 us instead of 199.9 us and did not move in
the digits printed.

A maximum step of 100 ns between the clock edges, tried with the 120 us run, saved nothing:
the run wrote 232 time points a clock period against 266, but each took 13% longer, and the
three corners took 8.3 to 8.6 CPU-minutes against 8.5 to 9.0 at 20 ns (different loads). It
also moved the figures of the clear's release, where the larger steps fell: the clock gate's
lag 42.96, 60.07 and 36.33 ns became 44.28, 60.48 and 40.92 ns, and the rail at the clear
at ff_hot 0.99951 of vdd became 0.99712. The step stays at 20 ns. The 0.5 ns corners of the
clock edges, which set the steps across each edge, hold about 200 of the 266 points.

Front-end conversion bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

detconv read det_p - det_n over 13 to 15 us of a 15 us run at 40 ps. Saved with vb, the tt,
ss_cold and ff_hot runs showed det_n still 0.22, 0.58 and 0.01 uV from its final level at
15 us, because c1 recharges through r1 for well over 10 us, while det_p - vb was within
0.5% of its final level 2 us after the carrier started. At 15 us det_p - vb had settled to 39.40, 43.26 and 31.27 uV, which det_p - det_n
approaches as det_n returns to vb's level. The bench now reads det_p - vb from 3 to 4 us of a
4 us run at the chain's 60 ps step (commit 78239a3), as the front-end deck of the model does.
det_drift_uv is now the drop from 2 to 3 us less that from 3 to 4 us.

.. list-table::
   :header-rows: 1

   * - corner
     - det_p - det_n, 13 to 15 us, 40 ps (uV)
     - det_p - vb, 3 to 4 us, 40 ps (uV)
     - det_p - vb, 3 to 4 us, 60 ps (uV)
     - change of the row's figure
   * - tt
     - 39.11
     - 39.39
     - 39.20
     - +0.2%
   * - ss_cold
     - 42.54
     - 43.22
     - 43.18
     - +1.5%
   * - ff_hot
     - 31.23
     - 31.27
     - 31.43
     - +0.6%

The 40 ps column is read from the waveforms of the 15 us runs. The step moves the figure by
-0.5%, -0.1% and +0.5%, and the reference the rest. The row's limit stands: with the chain's
output at these circuits (229.9, 248.5 and 182.2 uVp at tt, ss_cold and ff_hot, from the
model bench) the drop that 113 uVp needs is 19.3, 19.6 and 19.5 uV with the new figure and
19.2, 19.3 and 19.4 uV with the old one, all under 20 uV.

Model bench
~~~~~~~~~~~

The front-end deck's bursts are 0.4 us apart instead of 0.6, and the first starts at 0.4 us
with the quiet level read from 0.1 to 0.4 us, so the deck runs 7 us instead of 9 (commit
d53f25d). Each burst is still 1 us long and read over its last 0.4 us: det_p - vb overshoots
by about 7% 0.3 us into a burst and is still 1% above its final level at its end, so a
shorter burst would read higher. The undershoot after each burst is about 10% of its drop
at 0.35 us and 5% at 0.6 us, and the shorter gap moved the drops by 0.1% or less. The fitted
parameters (the band-pass fit and f_det did not change) and the errors, before from the fit
runs of commit ed9e782 (``model/ellwakerx_model.toml``, bench modelfit) against the chain of
the runs after:

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - drop at -61 dBm (uV)
     - 10.014
     - 10.022
     - 11.046
     - 11.051
     - 8.003
     - 8.009
   * - drop at -55 dBm (uV)
     - 39.811
     - 39.820
     - 44.189
     - 44.185
     - 31.816
     - 31.828
   * - drop at -37 dBm (uV)
     - 2369.0
     - 2368.0
     - 2597.7
     - 2595.4
     - 1923.9
     - 1922.3
   * - k_conv (uV per nW)
     - 12.604
     - 12.606
     - 13.975
     - 13.972
     - 10.074
     - 10.075
   * - p_comp (nW)
     - 3231.8
     - 3195.4
     - 2740.3
     - 2706.2
     - 4463.2
     - 4350.5
   * - f_det (MHz)
     - 1.998
     - 1.998
     - 1.689
     - 1.689
     - 2.330
     - 2.330
   * - r1, r2 (kOhm)
     - 44.37, 419.8
     - 44.37, 419.8
     - 56.16, 507.0
     - 56.16, 507.0
     - 35.02, 339.8
     - 35.02, 339.8
   * - f_loop (MHz), q_loop
     - 0.844, 0.430
     - 0.844, 0.430
     - 1.425, 0.286
     - 1.425, 0.286
     - 0.634, 0.523
     - 0.634, 0.523
   * - model (uVp)
     - 237.26
     - 237.29
     - 258.37
     - 258.32
     - 186.81
     - 186.83
   * - chain (uVp)
     - 229.89
     - 229.89
     - 248.49
     - 248.49
     - 182.20
     - 182.20
   * - error_db
     - +0.274
     - +0.275
     - +0.339
     - +0.337
     - +0.217
     - +0.218

p_comp moves by 1 to 2.5% because it comes from the slight curvature of five drops, and it
reaches the model's output at -55 dBm by less than 0.01 dB.

Convergence of the chain figure
-------------------------------

``make converge`` reruns the chain bench at tt, ss_cold and ff_hot with half the time step
(20 ps when the chain ran at 40 ps, 30 ps now) and reltol ten times tighter (1e-5), and fails if the 125 kHz amplitude moves by
0.3 dB or more at any of them. Trapezoidal integration drives the circuit as if the carrier
were slightly high in frequency, which matters only where the tank is off resonance, so a
check at tt alone cannot see it. On the schematic blocks of commit b564485, with the replica
capacitor still at 32 um, it gave:

.. list-table::
   :header-rows: 1

   * - corner
     - 40 ps, reltol 1e-4 (uVp)
     - 20 ps, reltol 1e-5 (uVp)
     - change (dB)
   * - tt
     - 270.17
     - 271.59
     - +0.046
   * - ss_cold
     - 293.74
     - 299.67
     - +0.174
   * - ff_hot
     - 152.29
     - 149.95
     - -0.135

The earlier tt-only check on commit 217ace3 gave +0.045 dB. A square-law extrapolation
from the table put 50 ps at about 0.27 dB at ss_cold, and 50 ps was not run then.

On commit 730b3c3 (wur_det and wur_bbamp from their merged extractions, the 20 us chain)
``make converge`` was run at 40 ps, and the same script at 50 ps from a copy of the tree
whose chain deck had the coarser step (the finer run is always half the step with reltol
1e-5):

.. list-table::
   :header-rows: 1

   * - corner
     - 40 ps (uVp)
     - 20 ps, 1e-5 (uVp)
     - change (dB)
     - 50 ps (uVp)
     - 25 ps, 1e-5 (uVp)
     - change (dB)
   * - tt
     - 320.78
     - 323.73
     - +0.080
     - 319.81
     - 322.81
     - +0.081
   * - ss_cold
     - 349.99
     - 357.90
     - +0.194
     - 348.37
     - 357.13
     - +0.216
   * - ff_hot
     - 182.91
     - 181.22
     - -0.081
     - 182.90
     - 180.35
     - -0.122

A 60 ps step, run the same way (its finer run at 30 ps, 1e-5), gave 319.37 against 322.73
uVp at tt (+0.091 dB), 347.29 against 356.93 at ss_cold (+0.238 dB) and 183.19 against
180.41 at ff_hot (-0.133 dB). All three steps pass at all three corners. The finer runs do
not follow a square law (ff_hot reads 181.22 uVp at 20 ps, 180.35 at 25 ps and 180.41 at
30 ps), so the tighter reltol moves them as much as the step. Against the 20 ps run, the
most accurate one, ss_cold reads -0.194, -0.234 and -0.262 dB at 40, 50 and 60 ps, low and
so on the safe side for the sensitivity row, and ff_hot, the corner with the least margin,
+0.077, +0.077 and +0.094 dB. The chain runs at 60 ps since commit 2f22998. 70 ps was not run; on the trend above it would read about -0.29 dB at ss_cold against the 20 ps run, at
the limit. The chain was cut to 14 us after these runs; their waveforms cut at 14 us and
refitted over 4 to 14 us give the 60 ps step +0.093, +0.237 and -0.129 dB (40 ps +0.081,
+0.194 and -0.078 dB), so the choice stands. The 14 us chain itself was run
through make converge later (below). Each 20 ps run took 30 minutes beside five others, each 30 ps run about 25.

With the RF pins, the trim and the supply-rejection changes, and ngspice's trtol kept at its
default beside the event-driven sequencer (Listening benches), ``make converge`` was run on
commit 9eb0b74 (60 ps against 30 ps with reltol 1e-5, the 14 us chain, each run searching
its own trim code):

.. list-table::
   :header-rows: 1

   * - corner
     - 60 ps (uVp)
     - 30 ps, 1e-5 (uVp)
     - change (dB)
   * - tt
     - 230.02
     - 231.09
     - +0.040
   * - ss_cold
     - 260.01
     - 260.76
     - +0.025
   * - ff_hot
     - 176.04
     - 174.31
     - -0.086

On commit ed9e782, the RF pins before the supply-rejection change, the same check gave +0.039,
+0.022 and -0.087 dB. The 60 ps step stands.

The 433 MHz chain (chain433) runs through the same script (``make converge`` runs it second,
into ``build/converge433``). On the working tree of commit b62acbf before its step was set,
with the drawn detector of that commit, it was run at 120 ps and, from copies of the tree
whose chain433 deck had the coarser step, at 240, 480 and 960 ps:

.. list-table::
   :header-rows: 1

   * - corner
     - 120 ps (uVp)
     - 60 ps, 1e-5 (uVp)
     - 240 ps (uVp)
     - 120 ps, 1e-5 (uVp)
     - 480 ps (uVp)
     - 240 ps, 1e-5 (uVp)
   * - tt
     - 291.29 (+0.060 dB)
     - 293.31
     - 287.54 (+0.151 dB)
     - 292.58
     - 285.53 (+0.214 dB)
     - 292.65
   * - ss_cold
     - 355.78 (-0.001 dB)
     - 355.76
     - 352.25 (+0.067 dB)
     - 355.00
     - 349.11 (+0.146 dB)
     - 355.03
   * - ff_hot
     - 209.72 (-0.033 dB)
     - 208.93
     - 208.16 (+0.025 dB)
     - 208.75
     - 206.83 (+0.081 dB)
     - 208.76

Every step passes at every corner. The 960 ps runs gave the 480 ps figures to the last digit,
normal and finer: from about 480 ps up ngspice's own truncation-error control sets every step
at this carrier (the 480 ps run averaged 170 ps a step), so a coarser limit changes nothing.
The chain433 deck and the model's 433 MHz chain run at 480 ps, and the model's 433 MHz
front end at 240 ps (section Envelope model). The 480 ps figures read low by 0.08 to
0.21 dB against the finer runs, on the safe side for the sensitivity row. The 480 ps run took
1.4 minutes at tt beside five others, against 1.8 minutes at 120 ps: below 480 ps the
maximum step binds only part of the time.

Mismatch record
---------------

``make mismatch`` runs the chain of each band and the loop bench at ff_hot, the corner with the
least output, with 30 fixed-seed mismatch samples each, on the merged extractions of the drawn
cells (``mismatch/ellwakerx_mismatch.toml``). Each chain sample searches its own trim code,
and the 868 MHz chain runs the output noise of its own circuit before the transient. Every
sample picked code 5 in both bands. The record below was run on commit 27390f0 (the
band-pass amplifier's power-down hold) on 3 of the 8 cores, beside a 2-core CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - nominal
     - lowest of 30
     - mean
     - standard deviation
     - highest
     - limit
   * - chain output at -55 dBm, 868 MHz (uVp)
     - 186.6
     - 169.3 (sample 1)
     - 187.0
     - 6.40
     - 199.4
     - at least 113
   * - output noise of the same sample (uVrms)
     - 73.29
     - 72.02
     - 73.35
     - 0.57
     - 74.30 (sample 30)
     - at most 75 (project row, nominal)
   * - signal-to-noise, 868 MHz (dB)
     - 8.12
     - 7.38 (sample 1)
     - 8.12
     - 0.27
     - 8.66
     - at least 10.74 (project row, pending)
   * - chain output at -55 dBm, 433.92 MHz (uVp)
     - 208.0
     - 192.3 (sample 18)
     - 206.3
     - 6.97
     - 217.8
     - at least 113
   * - band-pass loop phase margin (deg)
     - 77.0
     - 76.4 (sample 1)
     - 77.0
     - 0.28
     - 77.6
     - at least 55

The lowest 868 MHz sample is 3.5 dB above the sensitivity limit and the lowest 433.92 MHz
sample 4.6 dB. The 433.92 MHz chain has no noise analysis, so its signal-to-noise over
mismatch was not run. The mismatch configuration includes the macro's rows, so ``make
mismatch`` ends with make's error on the signal-to-noise row, which stands in
signoff/pending; every other row held. The record of commit 000b424, the same circuits but for
the hold device, gave 186.9 uVp nominal, 170.8 lowest (sample 1), a mean of 184.4 and a
standard deviation of 7.79 uVp at 868 MHz, and 206.8, 178.8 (sample 27), 200.8 and 8.88 uVp
at 433.92 MHz. The nominal figures moved by under 0.6% while the lowest 433.92 MHz sample rose
by 7.5% and both spreads narrowed; whether the added device changes which mismatch draw each
device of the netlist takes was not analysed. The record of commit e8a2daf (before the second
band) gave 188.0 uVp nominal, 175.0 lowest and a standard deviation of 7.93 uVp at 868 MHz;
the record of commit 9eb0b74 176.0, 167.7 and 6.31 uVp; the first record (commit b3e237e,
before the RF pins) 182.8, 160.8 and 12.5 uVp and a loop margin of 60.0 degrees at its lowest.
Which devices set the spread was not analysed.

Front-end conversion row
------------------------

wur_det's own configuration holds one row on the drawn detector alone: the drop of det_p
for a -55 dBm CW carrier at 868 MHz, through the schematic match and RF amplifier, with the
band-pass amplifier as its load (bench ``detconv``). It is read against vb since commit
78239a3, and was read against det_n before (see the CPU ledger). The chain turns the same
drop into its 125 kHz output through the keying fundamental (2/pi), the detector's output
corner and the band-pass gain, so the ratio of the chain's output to the drop at each corner
gives the drop that 113 uVp needs there.

.. list-table::
   :header-rows: 1

   * - corner
     - chain output (uVp)
     - drop (uV)
     - ratio (uVp per uV)
     - drop for 113 uVp (uV)
   * - tt
     - 221.5
     - 39.56
     - 5.60
     - 20.2
   * - ss_cold
     - 249.9
     - 44.11
     - 5.67
     - 19.9
   * - ff_hot
     - 169.8
     - 31.43
     - 5.40
     - 20.9

The figures are extracted, from a clean-clone ``.ci/run`` of commit aca0105 (the chain's
nominal runs and wur_det's detconv). The row's limit is the largest drop of the three rounded
up to a whole microvolt, 21 uV. It was 20 uV, from the CI run of commit 28194b6 with the
first band-pass amplifier (ratios 6.00, 5.92 and 5.99 uVp per uV, drops read against det_n).
The band-pass gain fell by 0.3 to 0.5 dB with the supply-rejection change (see Supply
rejection), which lowered the ratios, so the limit rose by one microvolt. The new reading
against vb was 0.2% to 1.5% above the old one at the same circuits (CPU ledger), less than
the one microvolt of rounding at every corner.

Wake-up at the fast, hot, low-supply crossing
---------------------------------------------

At ff devices, 1.62 V and 85 C, rail_good rose while the clock was high, and the clock
gate, enabled by the same signal that releases the flip-flops' set and reset, gave them a
rising edge at that instant. In the wake bench on commit b3e237e fs_bias and fs_bb resolved
low, ready rose 22.5 us after en and the baseline missed its limit (``doc/crossings.rst``).
Cause: the clock gate's enable and the clear's release were one signal. Fix (commit
723d984): the gate's enable lags the release by 43 to 75 ns (see the sequencer section).
The wake bench now prints fs_bias_held_us, the time from the release to fs_bias falling,
held by the row ``wake_fast_settle_held`` (at least the sequencer's 30 cycles of 1 us). With
wur_det and wur_bbamp extracted it is 31.5, 31.0 and 30.8 us at tt, ss_cold and ff_hot in the
CI run of commit 19c6e61, and 31.7, 30.6 and 31.3 us at the three crossings in the wake runs
of the same commit (``doc/crossings.rst``); every wake row is met at all six.

Release steps
-------------

The fs_bias release steps det_p - det_n by 10.7 uV at ff_hot on the schematic (7.6 uV at
tt, 0.4 uV at ss_cold), just above the 10 uV that the plan gives each release. It was at
most 6.4 uV in the sign-off run of commit 6ca8958, before the followers were narrowed, and
the cause of the change was not analysed. The output baseline, which is the specification's
row, stays within 0.21 uV of final from ready onwards (schematic record).

Envelope model
--------------

``model/ellwakerx_env.va`` takes the carrier's amplitude at the open terminals of the 50 Ohm
source (env, in volts) and drives out into the correlator load. In signal order:

.. list-table::
   :header-rows: 1

   * - stage
     - equation
     - parameters
   * - front end
     - drop = k_conv P / (1 + P / p_comp), with P = env^2 / 400 Ohm, the available power
     - k_conv, p_comp
   * - detector
     - first-order low-pass of the drop
     - f_det
   * - band-pass
     - c1 charges through r1 (R1 with the replica's output resistance) from the inverting
       input, which follows the detector; the stage gives det + r2 i
     - r1, r2, c1
   * - loop
     - second-order low-pass of the stage
     - f_loop, q_loop
   * - output
     - out = v_out - stage through 100 Ohm
     - v_out

``model/bench.py`` is the command bench ``model``. At each corner it runs three transistor
decks through the sign-off's header and netlist, fits the parameters with
``model/fit.py`` and compares:

- ``benches/frontend.inc``: the whole listening macro at the chain's step (60 ps) with five
  carrier bursts at -61, -55, -49, -43 and -37 dBm, each 1 us long and 0.4 us apart. The drop is read over the
  last 0.4 us of each burst against the quiet level. k_conv and p_comp are the straight line
  through P / drop against P, fitted by least squares. The amplifier's own rectification is
  inside the reading, because the blocks run together.
- ``benches/bandpass.inc`` (also the plain bench ``bandpass``): an AC current into det_p at
  the listening operating point. v(out) / v(det_p) is the band-pass stage with the real
  replica source, and v(det_p) per ampere is the detector's output impedance, whose 3 dB
  corner is f_det. r1, r2, f_loop and q_loop are fitted to the complex log of the gain from
  1 kHz to 1 MHz by Levenberg-Marquardt. c1 is held at the drawn 68 pF, because only c1 r1
  and c1 r2 reach the response; the fitted resistors carry the corner's capacitance.
- the chain deck (``benches/chain.inc`` at -55 dBm), run after the fit, and the model with the
  chain's keying, both fitted by ``analysis/amplitude.py`` over the same 4 to 14 us.

The model takes a parameter set per band. ``model/bench.py --band 433`` (the bench
``model433``) runs the same three decks in the 433 MHz band, with the front end and the chain
at 433.92 MHz, the chain at chain433's 480 ps step and the front end at 240 ps, and writes a
``band`` line into its
parameter file, which ``model/records.py`` checks, so that a record never mixes the bands.
The band-pass and detector parameters come out the same in both bands within the fit's
scatter, because the two bands share everything from det_p on. k_conv and p_comp differ:
at tt on the schematic k_conv is 18.96 mV/uW at 868 MHz and 21.13 mV/uW at 433 MHz (model
bench runs of the working tree before commit b62acbf, at 120 ps in the 433 MHz band).

The front end ran at 480 ps at first, as the chain does. At ff_hot its -61 dBm burst read
9.30 uV against 10.06 uV at 240 ps and 10.14 uV at 120 ps, so the drop grew faster than the
square law between the two weakest bursts and the fit refused it (``make modelfit`` on commit
b62acbf). The chain's amplitude converges at 480 ps because it is read at -55 dBm over ten
microseconds, but the weakest burst reads a drop of 10 uV in 0.4 us, which the coarser
steps' error reaches. The front end of the 433 MHz band runs at 240 ps since.

Failures on the way to this bench:

- The first front-end deck read det_p alone, 0.4 to 0.8 us into each burst. det_p fell to
  about 1.7 times its drop at the burst's end and rang back over about 0.5 us, and at tt it read 259 uV
  at -49 dBm, where the present deck reads 213 uV. A tt run of the schematic with the nodes
  saved showed the cause: each carrier edge steps the RF amplifier's DC level (2.7 mV at
  -49 dBm, recovering over about 0.7 us), Cc carries that step onto the detector gate and
  through Rg onto vb (about 0.2 mV), and vb moves det_p and det_n together. The replica follows vb,
  so the band-pass takes only det_p - vb at its gain. The deck now reads det_p - vb and holds each
  burst for 1 us. det_n can't serve as the reference in a short burst, because c1's current
  through r1 pulls it by about 0.45 of the det_p step for several microseconds.
- With bursts from -61 to -49 dBm the drop doubled with each 3 dB step within the 0.1 uV
  that the deck printed, so the fit found no compression and stopped. Part of the scatter
  was ngspice's own: a measure keeps seven digits, 0.1 uV on a level of 0.35 V. The deck now measures against
  the quiet level as a vector of its own, and the bursts run to -37 dBm, where the drop is
  about 0.5 dB below the square law.
- A linear (Levy) fit of a single-pole high corner left 1.25 dB of error at 125 kHz at tt
  when fitted up to 500 kHz, and found no real poles when fitted to 1 MHz and to 30 MHz, because
  the closed loop has two poles. The model's high corner is second order; the fit's largest
  error from 1 kHz to 600 kHz is then 0.24 dB at tt.

First figures (development run of ``signoff sim`` on the committed bench at commit a8bdf5f,
wur_det and wur_bbamp extracted, tt / ss_cold / ff_hot):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - drop at -55 dBm, det_p - vb (uV)
     - 52.96
     - 60.04
     - 29.75
   * - k_conv (uV per nW)
     - 16.86
     - 19.07
     - 9.50
   * - p_comp (uW)
     - 3.12
     - 2.65
     - 6.29
   * - f_det (MHz)
     - 1.98
     - 1.68
     - 2.32
   * - r1, r2 (kOhm)
     - 44.4, 419.8
     - 56.2, 507.0
     - 35.0, 339.8
   * - f_loop (MHz), q_loop
     - 0.846, 0.43
     - 1.438, 0.28
     - 0.634, 0.52
   * - model at -55 dBm (uVp)
     - 317.5
     - 352.6
     - 176.2
   * - chain at -55 dBm (uVp)
     - 319.7
     - 346.9
     - 183.6
   * - error (dB)
     - -0.06
     - +0.14
     - -0.36

The CI run of commit 15fbbe9 gave the same errors to within 0.001 dB (-0.061, +0.142 and
-0.358 dB), with the model at 317.4, 352.6 and 176.2 uVp. Its fits differ from the
development run's in the last digits (p_comp 3.17 against 3.12 uW at tt), which were not
traced.

The drop at -55 dBm agrees with wur_det's detconv row (det_p - det_n after 15 us of carrier:
53.4, 59.1 and 30.5 uV in the CI run of commit 19c6e61). The cause of the larger error at
ff_hot was not analysed.

With the RF pins, the tank trim and the supply-rejection changes, the CI run of commit
9eb0b74 gave the model within +0.165, +0.308 and +0.081 dB of the chain at tt, ss_cold and
ff_hot (234.4, 269.4 and 177.7 uVp against 230.0, 260.0 and 176.0). Its fits give k_conv
13.13, 14.82 and 10.38 uV per nW, p_comp 3.21, 2.58 and 4.21 uW, f_det 1.85, 1.70 and
1.93 MHz, and r1 and r2 of 48.6 and 421.2, 58.7 and 507.1, and 39.96 and 341.8 kOhm. The
band-pass's high corner now falls like a single pole near 0.7 MHz, because the new op-amp's
loop no longer peaks, so the second-order section's fit runs to f_loop of 4e4 to 3e11 MHz
and q_loop of 2e-12 to 2e-5, whose product alone (0.68 to 0.72 MHz) carries the response.
The fit is sound but these two figures read oddly; a section fitted as two real poles when
it is overdamped would print meaningful values, and is not built.

The conversion is fitted up to -37 dBm. ``make transfer`` runs the model from -70 to
-30 dBm, so its points above -37 dBm are extrapolated, and the model has no output swing
limit. The band-pass gain bench's row ``bandpass_gain`` (at least 6.5 at 125 kHz) carries the
model fault, R2 a decade short in both schematic and layout, which passes DRC and LVS of
wur_bbamp and leaves a gain of 1.84 to 1.90 at the three corners
(``tests/faults/bbamp_r2_short.patch``; DRC, LVS and the band-pass bench run by hand on a
patched copy of the tree of commit 4bf5bbc, whose circuits are those of a8bdf5f, and the gain
again in the fault check of the CI run of commit 392122d).

The pattern record (``make pattern``) adds to the model's output noise with the output noise
density of the noise bench at the same corner, drawn from a fixed seed. Its first version
added white noise at the tt density (68.63 uVrms from 117 to 133 kHz) at every corner, a figure
typed into the script; with it the stand-in decoded at every corner at -55 dBm (commit
a6133bf). The noise bench at ff_hot gives 75.6 uVrms (above the 75 uVrms that the
specification binds at tt only), and with that density the stand-in makes 2 bit errors in 32
at ff_hot at -55 dBm (commit e01572b). With the inductor on its pins, the trim and the
6.2 uA header, ``make pattern`` on commit 4a9c73d gives 67.9, 62.4 and 73.3 uVrms at tt,
ss_cold and ff_hot and 1 bit error in 32 at ff_hot at -55 dBm (smallest bit 177 uVp); tt and
ss_cold decode down to -56 and -57 dBm. The datasheet records the last run.

``make datasheet`` on commit 4a9c73d stopped after the wake runs: the PTAT header raises the
active current at ff_hot to 18.9 uA, above the 18 uA that the specification binds at tt only,
so ``signoff sim`` exited with 1 and make did not reach the plot step. Fix: the recipe goes
on past that run's exit status, as the pattern record's noise runs do; the plot step still
stops on any missing run or figure.

Sequencer verification and flow
-------------------------------

``rtl/tb/wur_seq_tb.sv`` drives the sequencer as wur_aon does: rail_good 1 us after en, the
clock gated by en AND rail_good delayed by 40 ns, its enable rising both while clk is high
and while it is low, and a latch that opens the gate only while clk is low, as wur_aon's does
(``rtl/tb/wur_aon_gate_model.sv``, shared by both benches). Counted in gated clock edges from the clear's release, fs_bias falls at
edge 32 (30 cycles and the synchroniser's two), fs_bb 6 edges later and ready 20 edges after
that. The bench makes 241 checks: each phase's length, every output changing once, ready low
whenever en is low, outputs at 1, 1, 0 while the clear is held, en falling in every phase and
after ready, rail_good falling and returning with en high, en low for one cycle (with and
without rail_good falling), and an en pulse shorter than the rail delay. Note that in the
netlist rail_good falls about 1 us after en (the sense delay), while the clear falls at once;
the bench covers both.

``rtl/tb/wur_seq_reset_tb.sv`` runs nine copies side by side, one with every register
unknown and eight with registers deposited from a fixed seed, all with rail_good low. It
counts unknown outputs after the clear acts, before its release, one cycle after it and over
64 more edges, and counts copies that differ from the first. ``benches/seqbench.py`` runs
both (command bench ``seqbench``). In the CI run of commit 392122d they made 241 checks with
no failure and saw no unknown output and no differing copy. The logic fault drops the else
before the fs_bb branch, so fs_bb falls with fs_bias; in the same run's fault check the bench
reported 20 failures. With the latched gate (commit f086bbc) both benches, run by
``python3 benches/seqbench.py`` on the working tree, gave no failure and no unknown output, and
the fault patch applied to a copy gave 20 failures.

``flow/seqflow.py`` runs the stock OpenROAD flow on sky130hd from an empty folder under
``build/seqflow`` up to the final report, with the slow (ss, -40 C, 1.60 V) and fast (ff,
100 C, 1.95 V) Liberty, a 1000 ns clock, a 5% derate and a hold margin of 0.1 ns. en and
rail_good reach only the set and reset pins. Because the gated clock's first edge comes at
least 20 ns after the clear's release (row ``wake_clock_gate_lag``), the SDC places them 20 ns from the
clock edges on either side, so the flow times recovery and removal at every flip-flop. The
worst setup-type slack is therefore that recovery check, 19.43 ns at the slow corner. The
worst hold slack is 0.217 ns at the fast corner, and routing leaves no DRC violation,
unrouted net or antenna violation on a 50 by 50 um die (CI run of commit 392122d, where the
flow took about 2.5 minutes on two cores). The flow's own ``make lvs`` is not run; the wake and pd benches
simulate the synthesised cells.
