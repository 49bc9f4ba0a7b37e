* power stage at the clock edge of a steady cycle: low side on, boot capacitor refilled to PVIN
.ic v(xdut.hs_on)=0 v(xdut.ls_on)={vdd} v(xdut.hg)=-0.05 v(SW)=-0.05 v(xdut.boot)={vdd}
+ v(xdut.xdriver.q)=0 v(xdut.xdriver.qn)={vdd} v(xdut.xdriver.lx)={vdd} v(xdut.xdriver.enn)=0
+ v(xdut.xdriver.flagn)=0 v(xdut.xdriver.lsn)=0 v(xdut.xdriver.tl)={vdd} v(xdut.xdriver.tln)=0
+ v(xdut.xdriver.swl)={vdd} v(xdut.xdriver.pug)=0 v(xdut.xdriver.pgx)=0 v(xdut.xdriver.to)={vdd}
+ v(xdut.xdriver.lsonn)=0
+ v(xdut.xboot.dp)={vdd} v(xdut.xboot.q)=-0.05 v(xdut.xboot.pa)={vdd} v(xdut.xboot.pb)=-0.05
+ v(xdut.xboot.qe)={vdd} v(xdut.xboot.det)=-0.05 v(xdut.xboot.pgm)={vdd} v(xdut.xboot.pdg)={vdd}
+ v(xdut.xboot.slow)=-0.05 v(xdut.xboot.slowb)={vdd} v(xdut.xboot.hgl)={vdd} v(xdut.xboot.fb)={vdd}
+ v(xdut.xboot.hsn)={vdd} v(xdut.xboot.rx)=0
+ v(xdut.xboot.n)=0 v(xdut.xboot.nb)={vdd} v(xdut.xboot.bg)=-0.05
