* the board and the chip around the macro's pins

* tank inductors on the board, q 10 at each band's carrier as a series loss
.param ind_nh=38
.param ind_433_nh=104
.param ind_scale=1

* band, 0 for 868 mhz and 1 for 433 mhz, which benches/trim.inc sets for a deck that asks for
* 433 mhz, and the carrier of that band
.param band=0
.param carrier={868e6 + band * (433.92e6 - 868e6)}

* trim code, which benches/trim.inc searches, and the amplitude of the search's source
.param trim_code=3
.param trim_ac=0

.subckt board rf_src rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433

* 50 ohm sources, the trim search's source in series with the bench's. the signal goes to the
* selected band's pin through 1 mohm and the other pin's source is held at ground through
* 1 mohm, so each pin sees its 50 ohm. plain resistors, because a controlled source in this
* place made ngspice's time step collapse at the envelope's corners in the front-end deck
vsearch emf rf_src dc 0 ac {trim_ac}
rsel emf emf_868 {1e-3 + 1e9 * band}
roff emf_868 0 {1e9 - (1e9 - 1e-3) * band}
rsel_433 emf emf_433 {1e9 - (1e9 - 1e-3) * band}
roff_433 emf_433 0 {1e-3 + 1e9 * band}
rsrc emf_868 rf_pcb 50
rsrc_433 emf_433 rf_pcb_433 50

* 1 nh of bond and package at each rf pin
lbond_rf rf_pcb rf_in 1n
lbond_tank ind_tank tank_pcb 1n
lbond_cold ind_cold cold_pcb 1n
lbond_rf_433 rf_pcb_433 rf_433 1n
lbond_tank_433 ind_tank_433 tank_pcb_433 1n
lbond_cold_433 ind_cold_433 cold_pcb_433 1n

lind tank_pcb ind_loss {ind_nh*1e-9*ind_scale}
rind ind_loss cold_pcb {2*3.14159265*868e6*ind_nh*1e-9*ind_scale/10}
lind_433 tank_pcb_433 ind_loss_433 {ind_433_nh*1e-9*ind_scale}
rind_433 ind_loss_433 cold_pcb_433 {2*3.14159265*433.92e6*ind_433_nh*1e-9*ind_scale/10}

.ends board

* the chip's register, trim code and band as logic levels on the macro's supply
.subckt chip_register vdd trim0 trim1 trim2 band
etrim0 trim0 0 vdd 0 {trim_code-2*floor(trim_code/2)}
etrim1 trim1 0 vdd 0 {floor(trim_code/2)-2*floor(trim_code/4)}
etrim2 trim2 0 vdd 0 {floor(trim_code/4)}
eband band 0 vdd 0 {band}
.ends chip_register

* the chip's 1 uA reference, a pmos mirror on its own rail at the supply voltage, so the pin can
* rise no higher than vdd. its current is left out of the macro's supply current
.subckt chip_reference rail iref
iset gate 0 1u
xmdiode gate gate rail rail sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout iref gate rail rail sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends chip_reference
