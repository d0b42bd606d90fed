* the macro with the sequencer's event-driven model, preset to the listening state
.include ../build/seq/wur_seq_listening.spice

.subckt ellwakerx_listening vdd vss rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band
xcore vdd vss rf_in ind_tank ind_cold trim0 trim1 trim2 out out en clk iref ready vdd_seq clk_seq rail_good
+ seq_fs_bias seq_fs_bb seq_ready rf_433 ind_tank_433 ind_cold_433 band ellwakerx_core
xseq clk_seq en rail_good seq_fs_bias seq_fs_bb seq_ready vdd_seq vss wur_seq_listening
.ends ellwakerx_listening

* the event-driven model makes ngspice cut trtol from 7 to 1 for the whole circuit. the model is
* static while listening, so the default is kept, which takes about a fifth off a chain run
.control
set xtrtol=7
.endc
