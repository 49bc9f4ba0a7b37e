* loss groups of the power stage, written by scripts/power_groups.py from the ip netlists
.control
save @n.xdut.xdriver.xmtlp.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmtnp.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmdtp.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmtop.nsg13_hv_pmos[ids]
save @n.xdut.xdriver.xmpgu.nsg13_hv_pmos[ids] @n.xdut.xdriver.xmpu.nsg13_hv_pmos[ids] @n.xdut.xboot.xmdp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmmp.nsg13_hv_pmos[ids]
save @n.xdut.xboot.xmpcp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmpap.nsg13_hv_pmos[ids] @n.xdut.xboot.xmpbp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmqep.nsg13_hv_pmos[ids]
save @n.xdut.xboot.xmdtp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmgap.nsg13_hv_pmos[ids] @n.xdut.xboot.xmgbp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmgcp.nsg13_hv_pmos[ids]
save @n.xdut.xboot.xmftp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmsbp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmhgp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmfbp.nsg13_hv_pmos[ids]
save @n.xdut.xboot.xmfqp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmfhp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmpu.nsg13_hv_pmos[ids] @n.xdut.xboot.xmpf1.nsg13_hv_pmos[ids]
save @n.xdut.xboot.xmpf2.nsg13_hv_pmos[ids] @n.xdut.xboot.xmkp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmlu.nsg13_hv_pmos[ids] @n.xdut.xboot.xmn1p.nsg13_hv_pmos[ids]
save @n.xdut.xboot.xmn2ap.nsg13_hv_pmos[ids] @n.xdut.xboot.xmn2bp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmbp.nsg13_hv_pmos[ids] @n.xdut.xboot.xmbk.nsg13_hv_pmos[ids]
save @n.xdut.xswitches.xmhs1.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmhs2.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmhs3.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmhs4.nsg13_hv_nmos[ids]
save @n.xdut.xswitches.xmhs5.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmhs6.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmhs7.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmhs8.nsg13_hv_nmos[ids]
save @n.xdut.xswitches.xmhs9.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmhs10.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmls1.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmls2.nsg13_hv_nmos[ids]
save @n.xdut.xswitches.xmls3.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmls4.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmls5.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmls6.nsg13_hv_nmos[ids]
save @n.xdut.xswitches.xmls7.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmls8.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmls9.nsg13_hv_nmos[ids] @n.xdut.xswitches.xmls10.nsg13_hv_nmos[ids]
save @r.xdut.xswitches.xcd.r1[i] @n.xdut.xpump.xmb4.nsg13_hv_pmos[ids] @n.xdut.xpump.xmf4.nsg13_hv_pmos[ids] @n.xdut.xpump.xmso.nsg13_hv_pmos[ids]
save @n.xdut.xpump.xms1p.nsg13_hv_pmos[ids] @n.xdut.xpump.xms2p.nsg13_hv_pmos[ids] @n.xdut.xpump.xms3p.nsg13_hv_pmos[ids] @n.xdut.xpump.xms4p.nsg13_hv_pmos[ids]
save @n.xdut.xpump.xmk1p.nsg13_hv_pmos[ids] @n.xdut.xpump.xmk2p.nsg13_hv_pmos[ids] @n.xdut.xpump.xmk3p.nsg13_hv_pmos[ids]
save v(pgnd) v(pvin) v(sw) v(xdut.boot)
.endc
