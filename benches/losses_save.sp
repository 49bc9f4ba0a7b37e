* loss groups of the power stage, written by scripts/power_groups.py from the ip netlists
.control
save @n.xdut.xdriver.xmth1p.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmth2p.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmthpp.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmthnp.nsg13_hv_pmos[ids]
save @n.xdut.xdriver.xmpuh.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmngsp.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmfhap.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmfhbp.nsg13_hv_pmos[ids]
save @n.xdut.xdriver.xmfh2p.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmtl1p.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmtl2p.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmtl3p.nsg13_hv_pmos[ids]
save @n.xdut.xdriver.xmtlpp.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmtlnp.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmtpl.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmpgsp.nsg13_hv_pmos[ids]
save @n.xdut.xdriver.xmpgs2p.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmflap.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmflbp.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmfl2p.nsg13_hv_pmos[ids]
save @n.xdut.xdriver.xmfl3p.nsg13_hv_pmos[ids] @n.xdut.xswitches.xmhs.nsg13_hv_pmos[ids] @n.xdut.xswitches.xmls.nsg13_hv_nmos[ids] @r.xdut.xswitches.xcd.r1[i]
save @n.xdut.xpump.xmb4.nsg13_hv_pmos[ids] @n.xdut.xpump.xmso.nsg13_hv_pmos[ids] @n.xdut.xpump.xms1p.nsg13_hv_pmos[ids] @n.xdut.xpump.xms2p.nsg13_hv_pmos[ids]
save @n.xdut.xpump.xms3p.nsg13_hv_pmos[ids] @n.xdut.xpump.xms4p.nsg13_hv_pmos[ids] @n.xdut.xpump.xmk1p.nsg13_hv_pmos[ids] @n.xdut.xpump.xmk2p.nsg13_hv_pmos[ids]
save @n.xdut.xpump.xmk3p.nsg13_hv_pmos[ids]
save v(pgnd) v(pvin) v(sw)
.endc
