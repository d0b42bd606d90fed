* the board and the chip around the macro's pins

* tank inductor on the board, q 10 at 868 mhz as a series loss
.param ind_nh=38
.param ind_scale=1

* trim code, which benches/trim.inc searches, and the amplitude of the search's source
.param trim_code=3
.param trim_ac=0

.subckt board rf_src rf_in ind_tank ind_cold

* 50 ohm source and the trim search's source in series with it
vsearch emf rf_src dc 0 ac {trim_ac}
rsrc emf rf_pcb 50

* 1 nh of bond and package at each rf pin
lbond_rf rf_pcb rf_in 1n
lbond_tank ind_tank tank_pcb 1n
lbond_cold ind_cold cold_pcb 1n

lind tank_pcb ind_loss {ind_nh*1e-9*ind_scale}
rind ind_loss cold_pcb {2*3.14159265*868e6*ind_nh*1e-9*ind_scale/10}

.ends board

* the chip's trim register, logic levels on the macro's supply
.subckt trim_register vdd trim0 trim1 trim2
etrim0 trim0 0 vdd 0 {trim_code-2*floor(trim_code/2)}
etrim1 trim1 0 vdd 0 {floor(trim_code/2)-2*floor(trim_code/4)}
etrim2 trim2 0 vdd 0 {floor(trim_code/4)}
.ends trim_register

* the chip's 1 uA reference, a pmos mirror on its own rail at the supply voltage, so the pin can
* rise no higher than vdd. its current is left out of the macro's supply current
.subckt chip_reference rail iref
iset gate 0 1u
xmdiode gate gate rail rail sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout iref gate rail rail sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends chip_reference
