* pump_control as its SystemVerilog, run by Icarus inside ngspice (d_cosim)
.subckt pump_control clk por_n en vsel above below src_en snk_en VDD VSS

* input buffers and bridges
Xbuf_clk clk_b clk VDD VSS sg13g2_buf_1
Xbuf_por por_b por_n VDD VSS sg13g2_buf_1
Xbuf_en en_b en VDD VSS sg13g2_buf_1
Xbuf_vsel vsel_b vsel VDD VSS sg13g2_buf_1
Xbuf_above above_b above VDD VSS sg13g2_buf_1
Xbuf_below below_b below VDD VSS sg13g2_buf_1
Ain [%vd(clk_b VSS) %vd(por_b VSS) %vd(en_b VSS) %vd(vsel_b VSS) %vd(above_b VSS) %vd(below_b VSS)]
+ [clk_d por_d en_d vsel_d above_d below_d] logic_in

* The bridge delay stands for the synthesised combinational path from a comparator to an enable.
.model logic_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=0.5n fall_delay=0.5n
Alogic [clk_d por_d en_d vsel_d above_d below_d] [src_d snk_d] pump_logic
.model pump_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/pump_control.vvp"]

* output bridges and buffers
* An unknown logic output is put out at mid-rail, so that the converter figures see it and fail
* instead of reading it as low.
Aout [src_d snk_d] [src_a snk_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=0.1n t_fall=0.1n
Xbuf_src src_en src_a VDD VSS sg13g2_buf_2
Xbuf_snk snk_en snk_a VDD VSS sg13g2_buf_2
.ends pump_control
