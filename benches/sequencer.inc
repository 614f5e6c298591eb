* SEQUENCER, EVENT-DRIVEN
* The synthesised netlist runs in Icarus on the kit's cell models. Each enable leaves
* through a kit buffer on transistors, so the level shifters see a real cell's drive.
.subckt sequencer clk en en_bias en_amp en_buck vddl vss
Ainputs [clk en] [clk_logic en_logic] seq_input
Alogic [clk_logic en_logic] [bias_logic amp_logic buck_logic] seq_netlist
Aoutputs [bias_logic amp_logic buck_logic] [bias_cell amp_cell buck_cell] seq_output
Xbuffer_bias en_bias bias_cell vddl vss sg13g2_buf_1
Xbuffer_amp en_amp amp_cell vddl vss sg13g2_buf_1
Xbuffer_buck en_buck buck_cell vddl vss sg13g2_buf_1

* One threshold at half VDDL, because a bridge between two thresholds passes an
* unknown level that the flops take as X on every clock edge.
.model seq_input adc_bridge(in_low={vddl/2} in_high={vddl/2})
.model seq_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
.model seq_output dac_bridge(out_low=0 out_high={vddl} t_rise=100p t_fall=100p)
.ends sequencer
