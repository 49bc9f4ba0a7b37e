* waveforms of every converter bench, written to waves.txt for scripts/figures.py
.include losses_save.sp
.control
save v(VOUT) v(VOUT_S) v(VSENSE) i(Vload_meter) i(Vpump_meter)
+ v(PVIN) v(PGND) i(Vpvin_meter) v(AVIN) i(Vavin_meter) v(VDDL) i(Vvddl_meter)
+ v(SW) v(xdut.hg) v(xdut.ng)
+ v(xdut.src_en_h) v(xdut.snk_en_h) v(xdut.xcontroller.above_h) v(xdut.xcontroller.below_h)
+ v(xdut.xcontroller.src_en) v(xdut.xcontroller.snk_en) v(xdut.xcontroller.above) v(xdut.xcontroller.below)
+ v(xdut.xcontroller.clk_gated) v(CLK) v(EN) v(VSEL) v(POR_N) i(Lout) v(PUMP)
run
rusage trantime tranpoints traniter
linearize
let vout = v(VOUT)
let vout_s = v(VOUT_S)
let vsense = v(VSENSE)
let iload = i(Vload_meter)
let i_pump = i(Vpump_meter)
let v_pvin = v(PVIN)
let v_pgnd = v(PGND)
let i_pvin = i(Vpvin_meter)
let v_avin = v(AVIN)
let i_avin = i(Vavin_meter)
let v_vddl = v(VDDL)
let i_vddl = i(Vvddl_meter)
let v_sw = v(SW)
* the high side's gate and source, for its gate-source stress
let v_hs_gate = v(xdut.hg)
let v_hs_source = v(SW)
let v_ng = v(xdut.ng)
let src_en_h = v(xdut.src_en_h)
let snk_en_h = v(xdut.snk_en_h)
let above_h = v(xdut.xcontroller.above_h)
let below_h = v(xdut.xcontroller.below_h)
let vddl_src_en = v(xdut.xcontroller.src_en)
let vddl_snk_en = v(xdut.xcontroller.snk_en)
let vddl_above = v(xdut.xcontroller.above)
let vddl_below = v(xdut.xcontroller.below)
let vddl_clk_gated = v(xdut.xcontroller.clk_gated)
let vddl_clk = v(CLK)
let vddl_en = v(EN)
let vddl_vsel = v(VSEL)
let vddl_por_n = v(POR_N)
let i_l = i(Lout)
let v_pump = v(PUMP)
.endc
.include losses_let.sp
.control
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout vout_s vsense iload i_pump v_pvin v_pgnd i_pvin v_avin i_avin v_vddl i_vddl
+ v_sw v_hs_gate v_hs_source v_ng src_en_h snk_en_h above_h below_h vddl_src_en vddl_snk_en vddl_above vddl_below
+ vddl_clk_gated vddl_clk vddl_en vddl_vsel vddl_por_n i_l v_pump
+ p_hs_channel p_ls_channel p_gate_drive p_driver p_boot_supply p_decoupling p_pump i_hs_sw i_ls_sw
.endc
