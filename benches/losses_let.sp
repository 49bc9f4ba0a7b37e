* loss groups of the power stage, written by scripts/power_groups.py from the ip netlists
.control
let p_hs_channel = @n.xdut.xswitches.xmhs.nsg13_hv_pmos[ids]*abs(v(sw) - v(pvin))
let p_ls_channel = @n.xdut.xswitches.xmls.nsg13_hv_nmos[ids]*abs(v(sw) - v(pgnd))
let p_gate_drive = @n.xdut.xdriver.xmpuh.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmtpl.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd))
let p_driver = @n.xdut.xdriver.xmth1p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmth2p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmthpp.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmthnp.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmngsp.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmfhap.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmfhbp.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmfh2p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmtl1p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmtl2p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmtl3p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmtlpp.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmtlnp.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmpgsp.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmpgs2p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmflap.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmflbp.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmfl2p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xdriver.xmfl3p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd))
let p_boot_supply = 0*time
let p_pump = @n.xdut.xpump.xmb4.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xpump.xmso.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xpump.xms1p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xpump.xms2p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xpump.xms3p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xpump.xms4p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xpump.xmk1p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xpump.xmk2p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd)) + @n.xdut.xpump.xmk3p.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd))
let p_decoupling = @r.xdut.xswitches.xcd.r1[i]*(v(pvin) - v(pgnd))
let i_hs_sw = -@n.xdut.xswitches.xmhs.nsg13_hv_pmos[ids]*(2*((v(sw) - v(pvin)) ge 0) - 1)
let i_ls_sw = -@n.xdut.xswitches.xmls.nsg13_hv_nmos[ids]*(2*((v(sw) - v(pgnd)) ge 0) - 1)
.endc
