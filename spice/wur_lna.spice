* units sets the header's current, 64 for 868 mhz and 32 for 433 mhz, where lna_out's
* capacitance costs half the gain and the tank's resistance is larger
.subckt wur_lna lna_in lna_out pb sel sel_n vdd vss units=64
xamp lna_in lna_out pb sel sel_n vdd vss wur_lna_amp units={units}
xfb lna_out lna_in vss wur_lna_fb
.ends wur_lna

.subckt wur_lna_amp lna_in lna_out pb sel sel_n vdd vss units=64

* band switch on the header gate, a node that the header's own gate capacitance holds quiet
* sel low parks the gate at vdd, so the idle band's amplifier draws nothing. the pass is an nfet,
* because pb sits at 0.5 v at ss_cold, where a pfet pass is nearly off and the gate would take
* milliseconds to come down from vdd after power-down. the pull-up is a long hvt device, because
* a short one leaks about 20 na at ff_hot, which reaches pb and the power-down current
xhon hgate sel pb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhoff hgate sel vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* idle clamp on the pair's source
* with the header off, head, lna_in and lna_out would float on junction leakage alone. the
* clamp holds head, and with it the pmos well, at vss, so the idle amplifier has a defined state
xhclamp head sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* degenerated header, 6.2 uA at tt with 64 units
* units of 4 by 1 um run at a quarter of the reference's current density, so about 90 mV
* drops across rh and the current follows u_t: 15% more at 85 c and 14% less at -20 c. the
* carrier at the detector goes with gm and the detected envelope with its square, and the
* supply current row binds at 27 c only
xrh vdd head_src vss sky130_fd_pr__res_high_po_0p35 l={14*64/units}
xhead head hgate head_src vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m={units} ad=1.16 as=1.16 pd=8.58 ps=8.58

* current-reuse pair
* lvt because pfet_01v8 needs 0.83 V at ss_cold and pushes the header into triode at 1.62 V
xpcs lna_out lna_in head head sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* short and narrow for little drain capacitance, shared drain between the two fingers
* lvt for more gm at the same current, and its lower lna_in gives the header more room at ss_cold
xncs lna_out lna_in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16

* rf ground for the pmos source, about 100 ohm at 868 mhz
xdec head vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends wur_lna_amp

.subckt wur_lna_fb lna_out lna_in vss
* 358.4 kohm in four straight segments of 80 um joined by metal
* lna_out sees about 37 ff, so every femtofarad there costs about 0.25 dB of carrier. the kit
* puts half of each segment's poly capacitance at each of its ends, so lna_out carries an
* eighth of the resistor's capacitance instead of a half, and twice the resistance of the
* first design loads lna_out and the tank half as much. together about 0.35 dB of carrier at
* ff_hot, 0.7 dB of signal-to-noise. rf's noise reaches the detector only through cc's 40 mhz
* high-pass. the 20 pf dc block on ind_cold charges through rf in 7.2 us, well inside the
* wake-up
xrf1 lna_out rf1 vss sky130_fd_pr__res_high_po_0p35 l=80
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=80
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po_0p35 l=80
xrf4 rf3 lna_in vss sky130_fd_pr__res_high_po_0p35 l=80
.ends wur_lna_fb
