* pad estimates at their nominal size, scaled by the tolerance record
.param pad_scale=1

* 433 mhz front end sizes, which the rf loop bench's copy of the core uses as well
.param cser_433=22 unit_433=6.5 units_433=32

.subckt ellwakerx vdd vss rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready rf_433 ind_tank_433
+ ind_cold_433 band
xcore vdd vss rf_in ind_tank ind_cold trim0 trim1 trim2 out out en clk iref ready vdd_seq clk_seq rail_good
+ seq_fs_bias seq_fs_bb seq_ready rf_433 ind_tank_433 ind_cold_433 band ellwakerx_core
xseq clk_seq en rail_good seq_fs_bias seq_fs_bb seq_ready vdd_seq vss wur_seq
.ends ellwakerx

* everything but the sequencer, so that the listening benches can put its model in place
* fb is the top of the band-pass feedback resistor, joined to out by the level above
.subckt ellwakerx_core vdd vss rf_in lna_in ind_cold trim0 trim1 trim2 out fb en clk iref ready vdd_seq
+ clk_seq rail_good seq_fs_bias seq_fs_bb seq_ready rf_433 lna_in_433 ind_cold_433 band

* receive chain, one front end per band into one detector
xmatch rf_in lna_in ind_cold trim0 trim1 trim2 vdd vss wur_match
xlna lna_in lna_out pb sel_868 sel_433 vdd vss wur_lna
xmatch_433 rf_433 lna_in_433 ind_cold_433 trim0 trim1 trim2 vdd vss wur_match cser={cser_433} unit={unit_433}
xlna_433 lna_in_433 lna_out_433 pb sel_433 sel_868 vdd vss wur_lna units={units_433}
xdet lna_out lna_out_433 vb det_p det_n pb sel_868 sel_433 vdd vss wur_det
xbb det_p det_n out fb nb fs_bb pdb vdd vss wur_bbamp

* bias and control
xbias iref nb pb vb pd pdb fs_bias vdd vss wur_bias
xaon en clk band rail_good pd pdb vdd_seq clk_seq seq_fs_bias seq_fs_bb seq_ready fs_bias fs_bb ready
+ sel_868 sel_433 vdd vss wur_aon

xwires lna_in lna_out det_p det_n out pb nb vb pd pdb fs_bias fs_bb rail_good clk_seq seq_fs_bias seq_fs_bb
+ seq_ready ready lna_in_433 lna_out_433 sel_868 sel_433 vss ellwakerx_wires
.ends ellwakerx_core

* estimated wire loads
* plain capacitors, because these stand for routing to substrate and not for a drawn device
.subckt ellwakerx_wires lna_in lna_out det_p det_n out pb nb vb pd pdb fs_bias fs_bb rail_good clk_seq
+ seq_fs_bias seq_fs_bb seq_ready ready lna_in_433 lna_out_433 sel_868 sel_433 vss
cw_lna_in lna_in vss 10f
cw_lna_out lna_out vss 10f
cw_det_p det_p vss 20f
cw_det_n det_n vss 20f
cw_out out vss 40f
cw_pb pb vss 60f
cw_nb nb vss 40f
cw_vb vb vss 40f
cw_pd pd vss 30f
cw_pdb pdb vss 30f
cw_fs_bias fs_bias vss 20f
cw_fs_bb fs_bb vss 20f
cw_rail_good rail_good vss 10f
cw_clk_seq clk_seq vss 10f
cw_seq_fs_bias seq_fs_bias vss 5f
cw_seq_fs_bb seq_fs_bb vss 5f
cw_seq_ready seq_ready vss 5f
cw_ready ready vss 20f
cw_lna_in_433 lna_in_433 vss 10f
cw_lna_out_433 lna_out_433 vss 10f
cw_sel_868 sel_868 vss 30f
cw_sel_433 sel_433 vss 30f
.ends ellwakerx_wires
