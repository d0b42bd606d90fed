* the board and the chip around the macro's pins

* tank inductors on the board, q 10 at each band's carrier as a series loss
.param ind_nh=38
.param ind_433_nh=104
.param ind_scale=1

* band, 0 for 868 mhz and 1 for 433 mhz, which benches/band.inc sets for a deck that asks for
* 433 mhz, and the carrier of that band
.param band=0
.param carrier={868e6 + band * (433.92e6 - 868e6)}

* trim code, which benches/trim.inc searches, and the amplitude of the search's source
.param trim_code=3
.param trim_ac=0

.subckt board rf_src rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433

* 50 ohm sources, the trim search's source in series with the bench's. each pin has 50 ohm to
* the source or to ground and 1 gohm to the other, set by the band parameter, so the selected
* pin sees the source and the idle pin a terminated 50 ohm. milliohm selector resistors, and
* controlled sources, left ngspice's step control fragile at the fast edges
vsearch emf rf_src dc 0 ac {trim_ac}
rsrc emf rf_pcb {50 + band * (1e9 - 50)}
roff rf_pcb 0 {1e9 - band * (1e9 - 50)}
rsrc_433 emf rf_pcb_433 {1e9 - band * (1e9 - 50)}
roff_433 rf_pcb_433 0 {50 + band * (1e9 - 50)}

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

* the chip's register, trim code and band as logic levels on the macro's supply, each through
* a register output's 1 kohm. the pins drive only gates, and an ideal source there left its
* near-zero branch current as the variable that stopped ngspice's step at the fast edges
.subckt chip_register vdd trim0 trim1 trim2 band
etrim0 trim0_out 0 vdd 0 {trim_code-2*floor(trim_code/2)}
etrim1 trim1_out 0 vdd 0 {floor(trim_code/2)-2*floor(trim_code/4)}
etrim2 trim2_out 0 vdd 0 {floor(trim_code/4)}
eband band_out 0 vdd 0 {band}
rtrim0 trim0_out trim0 1k
rtrim1 trim1_out trim1 1k
rtrim2 trim2_out trim2 1k
rband band_out band 1k
.ends chip_register

* the chip's 1 uA reference, a pmos mirror on its own rail at the supply voltage, so the pin can
* rise no higher than vdd. its current is left out of the macro's supply current
.subckt chip_reference rail iref
iset gate 0 1u
xmdiode gate gate rail rail sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout iref gate rail rail sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends chip_reference
