* the macro with the sequencer's event-driven model, preset to the listening state
.include ../build/seq/wur_seq_listening.spice

.subckt ellwakerx_listening vdd vss rf_in out en clk iref ready
xcore vdd vss rf_in out out en clk iref ready vdd_seq clk_seq rail_good seq_fs_bias seq_fs_bb seq_ready ellwakerx_core
xseq clk_seq en rail_good seq_fs_bias seq_fs_bb seq_ready vdd_seq vss wur_seq_listening
.ends ellwakerx_listening
