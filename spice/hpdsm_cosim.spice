* the macro with its sequencer in Icarus, for records too long for the kit-cell sequencer

.include hpdsm_core.spice

.subckt hpdsm_cosim vdd vss ibias inp inn refp refn clk enable bitstream chop ready
xcore vdd vss ibias inp inn refp refn clk enable bitstream chop ready
+ vdd_sw seq_rst_n bias_req reset_req cmfb_req ready_req hpdsm_core
aseqin [clk seq_rst_n] [clk_d rst_d] seq_in
aseq [clk_d rst_d] [bias_d reset_d cmfb_d ready_d] seq
aseqout [bias_d reset_d cmfb_d ready_d] [bias_req reset_req cmfb_req ready_req] seq_out
.model seq_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"]
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.ends hpdsm_cosim
