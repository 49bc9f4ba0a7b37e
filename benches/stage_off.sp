* power stage of the disabled converter, held for the operating point: both switches off, the boot
* rail 0.6 V below PVIN, where the boot PMOS's junction leaves it
.ic v(xdut.hs_on)=0 v(xdut.ls_on)=0 v(xdut.hg)=0 v(SW)=0 v(xdut.boot)={vdd - 0.6} v(xdut.ng)=0
+ v(xdut.xdriver.q)=0 v(xdut.xdriver.qn)={vdd} v(xdut.xdriver.enn)={vdd} v(xdut.xdriver.flag)=0
+ v(xdut.xdriver.flagn)={vdd} v(xdut.xdriver.lsn)={vdd} v(xdut.xdriver.tl)=0 v(xdut.xdriver.tln)={vdd}
+ v(xdut.xdriver.lsonn)={vdd}
+ v(xdut.xboot.dp)={vdd - 0.6} v(xdut.xboot.q)=0 v(xdut.xboot.qb)={vdd - 0.6} v(xdut.xboot.qd)=0
+ v(xdut.xboot.qe)={vdd - 0.6} v(xdut.xboot.det)=0 v(xdut.xboot.pgm)={vdd - 0.6} v(xdut.xboot.slow)=0
+ v(xdut.xboot.fb)={vdd - 0.6} v(xdut.xboot.pdg)={vdd - 0.6} v(xdut.xboot.n)={vdd - 0.6} v(xdut.xboot.nb)=0
+ v(xdut.xboot.bg)={vdd - 0.6}
