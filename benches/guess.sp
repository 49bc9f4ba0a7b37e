* operating point of the speed bench (steady_150 at tt, 1.2 V), saved by make guess
.nodeset v(vin_board)=3.3
.nodeset v(vin_cap)=3.29999
.nodeset v(vin_esr)=3.29999
.nodeset v(pvin_wire)=3.29999
.nodeset v(pvin_meter)=3.29999
.nodeset v(pvin)=3.29999
.nodeset v(pgnd)=-0.000994219
.nodeset v(pgnd_wire)=-0.000994219
.nodeset v(avin_wire)=3.29994
.nodeset v(avin_meter)=3.29994
.nodeset v(avin)=3.29994
.nodeset v(vddl_board)=1.2
.nodeset v(vddl_wire)=1.2
.nodeset v(vddl_meter)=1.2
.nodeset v(vddl)=1.2
.nodeset v(vbg_source)=1.2
.nodeset v(vbg)=1.19919
.nodeset v(clk_source)=0
.nodeset v(clk_resume)=0
.nodeset v(clk)=1.3685e-09
.nodeset v(en_source)=1.2
.nodeset v(en_pause)=0
.nodeset v(en)=1.2
.nodeset v(vsel_source)=1.2
.nodeset v(vsel)=1.2
.nodeset v(por_source)=0
.nodeset v(por_n)=1.35881e-09
.nodeset v(xdut.xcontroller.xclock_gate.net4)=1.2
.nodeset v(xdut.xcontroller.xclock_gate.net2)=0
.nodeset v(xdut.xcontroller.clk_gated)=0
.nodeset v(xdut.xcontroller.xup_clk.inb)=1.2
.nodeset v(xdut.xcontroller.xup_clk.inbuf)=0
.nodeset v(xdut.xcontroller.xup_clk.qb)=3.3
.nodeset v(xdut.xcontroller.xup_clk.q)=0
.nodeset v(xdut.clk_h)=0
.nodeset v(xdut.xcontroller.xup_en.inb)=0
.nodeset v(xdut.xcontroller.xup_en.inbuf)=1.2
.nodeset v(xdut.xcontroller.xup_en.qb)=0
.nodeset v(xdut.xcontroller.xup_en.q)=3.3
.nodeset v(xdut.en_h)=3.3
.nodeset v(xdut.xcontroller.xup_vsel.inb)=0
.nodeset v(xdut.xcontroller.xup_vsel.inbuf)=1.2
.nodeset v(xdut.xcontroller.xup_vsel.qb)=0
.nodeset v(xdut.xcontroller.xup_vsel.q)=3.3
.nodeset v(xdut.xcontroller.vsel_h)=3.3
.nodeset v(xdut.xcontroller.xup_src.inb)=1.2
.nodeset v(xdut.xcontroller.src_en)=0
.nodeset v(xdut.xcontroller.xup_src.inbuf)=0
.nodeset v(xdut.xcontroller.xup_src.qb)=3.3
.nodeset v(xdut.xcontroller.xup_src.q)=0
.nodeset v(xdut.src_en_h)=0
.nodeset v(xdut.xcontroller.xup_snk.inb)=1.2
.nodeset v(xdut.xcontroller.snk_en)=0
.nodeset v(xdut.xcontroller.xup_snk.inbuf)=0
.nodeset v(xdut.xcontroller.xup_snk.qb)=3.3
.nodeset v(xdut.xcontroller.xup_snk.q)=0
.nodeset v(xdut.snk_en_h)=0
.nodeset v(xdut.xcontroller.xbias.enb)=0
.nodeset v(xdut.xcontroller.xbias.pb)=2.05152
.nodeset v(xdut.xcontroller.xbias.nb)=0.923663
.nodeset v(xdut.xcontroller.xbias.su)=0.0551398
.nodeset v(xdut.xcontroller.xbias.rdy)=0.160442
.nodeset v(xdut.xcontroller.xbias.rs)=0.141943
.nodeset v(xdut.xcontroller.xbias.xrs.dt)=0
.nodeset v(xdut.xcontroller.ib_ea)=2.24444
.nodeset v(xdut.xcontroller.ib_pwm)=2.24445
.nodeset v(xdut.xcontroller.ib_win_a)=2.24444
.nodeset v(xdut.xcontroller.ib_win_b)=2.24444
.nodeset v(xdut.ib_pump)=2.24444
.nodeset v(xdut.xcontroller.ib_ramp)=2.24445
.nodeset v(xdut.xcontroller.xbias.g1)=3.3
.nodeset v(xdut.xcontroller.xbias.g2)=3.3
.nodeset v(xdut.xcontroller.xbias.okb)=3.3
.nodeset v(xdut.xcontroller.xbias.okn)=0
.nodeset v(xdut.xcontroller.xbias.t)=3.3
.nodeset v(xdut.xcontroller.xbias.xct.1)=3.3
.nodeset v(xdut.xcontroller.xbias.ti)=0
.nodeset v(xdut.bias_ok)=3.3
.nodeset v(xdut.xcontroller.xclock_monitor.ckd)=3.3
.nodeset v(xdut.xcontroller.xclock_monitor.timer)=6.62907e-16
.nodeset v(xdut.xcontroller.xclock_monitor.rs)=0
.nodeset v(xdut.xcontroller.xclock_monitor.xrt.dt)=0
.nodeset v(xdut.xcontroller.xclock_monitor.xct.1)=0
.nodeset v(xdut.clk_ok)=3.3
.nodeset v(xdut.xcontroller.xclock_monitor.rdyn)=0
.nodeset v(xdut.xcontroller.xclock_monitor.ra)=0
.nodeset v(xdut.ready)=3.3
.nodeset v(xdut.xcontroller.xdown_clock_ok.inb)=0
.nodeset v(xdut.xcontroller.xdown_clock_ok.qb)=0
.nodeset v(xdut.xcontroller.xdown_clock_ok.q)=1.2
.nodeset v(xdut.xcontroller.xdown_clock_ok.qi)=0
.nodeset v(xdut.xcontroller.clock_ok)=1.2
.nodeset v(xdut.xcontroller.xlogic_enable.net4)=0
.nodeset v(xdut.xcontroller.xlogic_enable.net2)=0
.nodeset v(xdut.xcontroller.logic_en)=1.2
.nodeset v(vout_s)=1.2
.nodeset v(xdut.xcontroller.sense)=0.599992
.nodeset v(xdut.xcontroller.xsense.xrt.dt)=0
.nodeset v(xdut.xcontroller.xsense.xrb.dt)=0
.nodeset v(xdut.xcontroller.xsense.xct.1)=1.2
.nodeset v(xdut.xcontroller.xsense.xcb.1)=0.599992
.nodeset v(xdut.xcontroller.xwindow.xladder.t73)=0.607874
.nodeset v(xdut.xcontroller.xwindow.xladder.xrt.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.t72)=0.599534
.nodeset v(xdut.xcontroller.xwindow.xladder.xr73.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.t71)=0.591195
.nodeset v(xdut.xcontroller.xwindow.xladder.xr72.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.t61)=0.50781
.nodeset v(xdut.xcontroller.xwindow.xladder.xr71.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.t60)=0.499471
.nodeset v(xdut.xcontroller.xwindow.xladder.xr61.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.t59)=0.491133
.nodeset v(xdut.xcontroller.xwindow.xladder.xr60.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.bot)=8.06871e-16
.nodeset v(xdut.xcontroller.xwindow.xladder.xrb.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.vselb)=0
.nodeset v(xdut.xcontroller.xwindow.vhi)=0.607873
.nodeset v(xdut.xcontroller.vset)=0.599533
.nodeset v(xdut.xcontroller.xwindow.vlo)=0.591195
.nodeset v(xdut.xcontroller.xwindow.xladder.xchi.1)=0.607873
.nodeset v(xdut.xcontroller.xwindow.xladder.xclo.1)=0.591195
.nodeset v(xdut.xcontroller.xwindow.xabove.enb)=0
.nodeset v(xdut.xcontroller.xwindow.xabove.out1)=0.148881
.nodeset v(xdut.xcontroller.xwindow.xabove.tail1)=1.84924
.nodeset v(xdut.xcontroller.xwindow.xabove.tail3)=2.98571
.nodeset v(xdut.xcontroller.xwindow.xabove.c1)=1.5645
.nodeset v(xdut.xcontroller.xwindow.xabove.c2)=1.53908
.nodeset v(xdut.xcontroller.xwindow.xabove.n1)=1.27829
.nodeset v(xdut.xcontroller.xwindow.xabove.n2)=1.21265
.nodeset v(xdut.xcontroller.xwindow.xabove.k)=0.694517
.nodeset v(xdut.xcontroller.xwindow.xabove.xr1.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xabove.xr2.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xabove.s2)=0.469364
.nodeset v(xdut.xcontroller.xwindow.xabove.m1)=1.6192
.nodeset v(xdut.xcontroller.xwindow.xabove.m2)=1.96464
.nodeset v(xdut.xcontroller.xwindow.xabove.kp)=2.19326
.nodeset v(xdut.xcontroller.xwindow.xabove.xr3.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xabove.xr4.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xabove.xcf1.1)=1.6192
.nodeset v(xdut.xcontroller.xwindow.xabove.xcf2.1)=1.96464
.nodeset v(xdut.xcontroller.xwindow.xabove.d1)=1.94729
.nodeset v(xdut.xcontroller.xwindow.xabove.o2)=3.3
.nodeset v(xdut.xcontroller.above_h)=0
.nodeset v(xdut.xcontroller.xwindow.xbelow.enb)=0
.nodeset v(xdut.xcontroller.xwindow.xbelow.out1)=0.12558
.nodeset v(xdut.xcontroller.xwindow.xbelow.tail1)=1.84295
.nodeset v(xdut.xcontroller.xwindow.xbelow.tail3)=2.98165
.nodeset v(xdut.xcontroller.xwindow.xbelow.c1)=1.56606
.nodeset v(xdut.xcontroller.xwindow.xbelow.c2)=1.5377
.nodeset v(xdut.xcontroller.xwindow.xbelow.n1)=1.28209
.nodeset v(xdut.xcontroller.xwindow.xbelow.n2)=1.2089
.nodeset v(xdut.xcontroller.xwindow.xbelow.k)=0.69452
.nodeset v(xdut.xcontroller.xwindow.xbelow.xr1.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xbelow.xr2.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xbelow.s2)=0.470247
.nodeset v(xdut.xcontroller.xwindow.xbelow.m1)=1.60076
.nodeset v(xdut.xcontroller.xwindow.xbelow.m2)=1.98262
.nodeset v(xdut.xcontroller.xwindow.xbelow.kp)=2.19318
.nodeset v(xdut.xcontroller.xwindow.xbelow.xr3.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xbelow.xr4.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xbelow.xcf1.1)=1.60076
.nodeset v(xdut.xcontroller.xwindow.xbelow.xcf2.1)=1.98262
.nodeset v(xdut.xcontroller.xwindow.xbelow.d1)=1.97382
.nodeset v(xdut.xcontroller.xwindow.xbelow.o2)=3.3
.nodeset v(xdut.xcontroller.below_h)=0
.nodeset v(xdut.xcontroller.xdown_above.inb)=3.3
.nodeset v(xdut.xcontroller.xdown_above.qb)=1.2
.nodeset v(xdut.xcontroller.xdown_above.q)=0
.nodeset v(xdut.xcontroller.xdown_above.qi)=1.2
.nodeset v(xdut.xcontroller.above)=0
.nodeset v(xdut.xcontroller.xdown_below.inb)=3.3
.nodeset v(xdut.xcontroller.xdown_below.qb)=1.2
.nodeset v(xdut.xcontroller.xdown_below.q)=0
.nodeset v(xdut.xcontroller.xdown_below.qi)=1.2
.nodeset v(xdut.xcontroller.below)=0
.nodeset v(xdut.xcontroller.xlogic.xbuf_clk.net1)=1.2
.nodeset v(xdut.xcontroller.xlogic.clk_b)=0
.nodeset v(xdut.xcontroller.xlogic.xbuf_por.net1)=1.2
.nodeset v(xdut.xcontroller.xlogic.por_b)=0
.nodeset v(xdut.xcontroller.xlogic.xbuf_en.net1)=0
.nodeset v(xdut.xcontroller.xlogic.en_b)=1.2
.nodeset v(xdut.xcontroller.xlogic.xbuf_vsel.net1)=0
.nodeset v(xdut.xcontroller.xlogic.vsel_b)=1.2
.nodeset v(xdut.xcontroller.xlogic.xbuf_above.net1)=1.2
.nodeset v(xdut.xcontroller.xlogic.above_b)=0
.nodeset v(xdut.xcontroller.xlogic.xbuf_below.net1)=1.2
.nodeset v(xdut.xcontroller.xlogic.below_b)=0
.nodeset v(xdut.xcontroller.xlogic.src_a)=0
.nodeset v(xdut.xcontroller.xlogic.snk_a)=0
.nodeset v(xdut.xcontroller.xlogic.xbuf_src.net1)=1.2
.nodeset v(xdut.xcontroller.xlogic.xbuf_snk.net1)=1.2
.nodeset v(xdut.xcontroller.xsoft_start.run_b)=0
.nodeset v(xdut.xcontroller.xsoft_start.mid)=0
.nodeset v(xdut.xcontroller.xsoft_start.run)=3.3
.nodeset v(xdut.xcontroller.xsoft_start.ramp)=0.59952
.nodeset v(xdut.xcontroller.xsoft_start.xrss.dt)=0
.nodeset v(xdut.xcontroller.vref)=0.59952
.nodeset v(xdut.xcontroller.xsoft_start.xcss.1)=0.59952
.nodeset v(xdut.xcontroller.xerror_amp.enb)=0
.nodeset v(xdut.xcontroller.xerror_amp.vbpc)=1.69196
.nodeset v(xdut.xcontroller.xerror_amp.vbn)=0.983625
.nodeset v(xdut.xcontroller.xerror_amp.vbnc)=1.29611
.nodeset v(xdut.xcontroller.xerror_amp.tail)=1.37296
.nodeset v(xdut.xcontroller.xerror_amp.fold1)=0.436959
.nodeset v(xdut.xcontroller.xerror_amp.fold2)=0.418922
.nodeset v(xdut.xcontroller.fb)=0.599984
.nodeset v(xdut.xcontroller.xerror_amp.mir)=2.23106
.nodeset v(xdut.xcontroller.xerror_amp.src1)=2.81914
.nodeset v(xdut.xcontroller.xerror_amp.src2)=2.81336
.nodeset v(xdut.xcontroller.xcompensator.xr1.dt)=0
.nodeset v(xdut.xcontroller.xcompensator.xrb.dt)=0
.nodeset v(xdut.xcontroller.xcompensator.r3)=1.2
.nodeset v(xdut.xcontroller.xcompensator.xr3.dt)=0
.nodeset v(xdut.xcontroller.xcompensator.xc3.1)=1.2
.nodeset v(xdut.xcontroller.xcompensator.xr2.dt)=0
.nodeset v(xdut.xcontroller.xcompensator.xc1.1)=1.22431
.nodeset v(xdut.xcontroller.xcompensator.xc2.1)=1.21911
.nodeset v(xdut.xcontroller.xramp.enb)=0
.nodeset v(xdut.xcontroller.xramp.pref)=2.27583
.nodeset v(xdut.xcontroller.xramp.nb)=0.895016
.nodeset v(xdut.xcontroller.xramp.gate)=2.77795
.nodeset v(xdut.xcontroller.xramp.tap)=1.66017
.nodeset v(xdut.xcontroller.xramp.xrda.dt)=0
.nodeset v(xdut.xcontroller.xramp.dbot)=0.0205197
.nodeset v(xdut.xcontroller.xramp.xrdb.dt)=0
.nodeset v(xdut.xcontroller.xramp.otail)=0.736606
.nodeset v(xdut.xcontroller.xramp.oa)=2.39793
.nodeset v(xdut.xcontroller.xramp.follow)=1.65628
.nodeset v(xdut.xcontroller.xramp.xrv.dt)=0
.nodeset v(xdut.xcontroller.xramp.xcr.1)=1.65687
.nodeset v(xdut.xcontroller.xramp.xcf.1)=0.861922
.nodeset v(xdut.xcontroller.xramp.pulse)=0
.nodeset v(xdut.xcontroller.xramp.d1)=3.3
.nodeset v(xdut.xcontroller.xramp.g1)=0
.nodeset v(xdut.xcontroller.xramp.d2)=3.3
.nodeset v(xdut.xcontroller.xramp.xrd.dt)=0
.nodeset v(xdut.xcontroller.xramp.xcd.1)=3.3
.nodeset v(xdut.xcontroller.xramp.d3)=0
.nodeset v(xdut.xcontroller.xramp.d4)=3.3
.nodeset v(xdut.xcontroller.xramp.pulse_b)=3.3
.nodeset v(xdut.xcontroller.xramp.na1)=0
.nodeset v(xdut.xcontroller.xramp.na2)=0
.nodeset v(xdut.xcontroller.xpwm.enb)=0
.nodeset v(xdut.xcontroller.xpwm.a)=0.0233842
.nodeset v(xdut.xcontroller.xpwm.b)=1.0823
.nodeset v(xdut.xcontroller.xpwm.single)=3.3
.nodeset v(xdut.xcontroller.xpwm.tail)=2.35455
.nodeset v(xdut.xcontroller.xpwm.pm)=2.03772
.nodeset v(xdut.xcontroller.xpwm.sb)=0
.nodeset v(xdut.pwm)=3.3
.nodeset v(xdut.xcontroller.xfeedforward.fs)=0.599937
.nodeset v(xdut.xcontroller.xfeedforward.xrs.dt)=0
.nodeset v(xdut.xcontroller.xfeedforward.xcs.1)=0.599937
.nodeset v(xdut.xcontroller.xfeedforward.fk)=0.599913
.nodeset v(xdut.xcontroller.xfeedforward.xrk.dt)=0
.nodeset v(xdut.xcontroller.xfeedforward.xck.1)=0.599913
.nodeset v(xdut.xdriver.ckds)=3.3
.nodeset v(xdut.xdriver.xcdl.1)=3.3
.nodeset v(xdut.xdriver.ckd)=0
.nodeset v(xdut.xdriver.enn)=0
.nodeset v(xdut.xdriver.enx)=0
.nodeset v(xdut.xdriver.q)=0
.nodeset v(xdut.xdriver.lx)=3.3
.nodeset v(xdut.xdriver.qx)=0
.nodeset v(xdut.xdriver.qp1)=0.0225131
.nodeset v(xdut.xdriver.qp2)=0.0103533
.nodeset v(xdut.xdriver.qp3)=0.010397
.nodeset v(xdut.xdriver.lxp)=3.3
.nodeset v(xdut.xdriver.qn)=3.3
.nodeset v(xdut.hs_on)=0
.nodeset v(xdut.xdriver.fsx)=0.00891021
.nodeset v(xdut.xdriver.swl)=3.3
.nodeset v(xdut.xdriver.flagn)=0
.nodeset v(xdut.xdriver.lsn)=0
.nodeset v(xdut.xdriver.lsx)=0
.nodeset v(xdut.xdriver.tl)=3.3
.nodeset v(xdut.xdriver.tln)=0
.nodeset v(xdut.xdriver.lsonn)=0
.nodeset v(xdut.xdriver.lox1)=0
.nodeset v(xdut.xdriver.lox2)=0
.nodeset v(xdut.ls_on)=3.3
.nodeset v(sw)=-0.05
.nodeset v(xdut.xdriver.to)=3.3
.nodeset v(xdut.xdriver.pug)=0
.nodeset v(xdut.xdriver.pgx)=0
.nodeset v(xdut.xdriver.xck.1)=0
.nodeset v(xdut.xboot.leg)=2.5541
.nodeset v(xdut.xboot.dp)=3.3
.nodeset v(xdut.boot)=3.3
.nodeset v(xdut.xboot.q)=-0.05
.nodeset v(xdut.xboot.hsn)=3.3
.nodeset v(xdut.xboot.rx)=0
.nodeset v(xdut.xboot.pdg)=3.3
.nodeset v(xdut.xboot.pa)=3.3
.nodeset v(xdut.xboot.pb)=-0.05
.nodeset v(xdut.xboot.qe)=3.3
.nodeset v(xdut.xboot.det)=-0.05
.nodeset v(xdut.xboot.pgm)=3.3
.nodeset v(xdut.xboot.slowb)=3.3
.nodeset v(xdut.xboot.gx)=0
.nodeset v(xdut.xboot.gy)=-0.05
.nodeset v(xdut.xboot.slow)=-0.05
.nodeset v(xdut.xboot.xcft.1)=-0.05
.nodeset v(xdut.xboot.hgl)=3.3
.nodeset v(xdut.hg)=-0.05
.nodeset v(xdut.xboot.fb)=3.3
.nodeset v(xdut.xboot.fx)=0
.nodeset v(xdut.xboot.fy)=-0.05
.nodeset v(xdut.xboot.lleg)=0
.nodeset v(xdut.xboot.n)=0
.nodeset v(xdut.xboot.nb)=3.3
.nodeset v(xdut.xboot.bg)=-0.05
.nodeset v(xdut.xboot.bx)=-0.05
.nodeset v(xdut.xboot.xcb.1)=3.3
.nodeset v(xdut.xswitches.xcd.1)=3.3
.nodeset v(xdut.xswitches.dc)=-1.1871e-12
.nodeset v(xdut.xswitches.xrd.dt)=0
.nodeset v(xdut.xpump.vbn)=1.05746
.nodeset v(xdut.xpump.vbp)=1.86888
.nodeset v(xdut.xpump.f1)=3.3
.nodeset v(xdut.xpump.f2)=3.3
.nodeset v(xdut.xpump.enb)=0
.nodeset v(xdut.xpump.vbnf)=0.0268835
.nodeset v(xdut.xpump.tbb)=3.3
.nodeset v(xdut.xpump.vbpf)=3.01485
.nodeset v(xdut.xpump.tb)=0
.nodeset v(xdut.xpump.tba)=3.3
.nodeset v(xdut.xpump.xct.1)=0
.nodeset v(xdut.xpump.xcbn.1)=1.05746
.nodeset v(xdut.xpump.xcbp.1)=3.3
.nodeset v(xdut.xpump.pd)=3.3
.nodeset v(pump)=1.20001
.nodeset v(xdut.xpump.gs)=3.3
.nodeset v(xdut.xpump.nd)=0
.nodeset v(xdut.xpump.gk)=0
.nodeset v(xdut.xpump.srcn)=3.3
.nodeset v(xdut.xpump.sa1)=0
.nodeset v(xdut.xpump.snkn)=3.3
.nodeset v(xdut.xpump.ka1)=0
.nodeset v(xdut.xpump.s1)=0
.nodeset v(xdut.xpump.s2)=3.3
.nodeset v(xdut.xpump.s3)=0
.nodeset v(xdut.xpump.k1)=0
.nodeset v(xdut.xpump.k2)=3.3
.nodeset v(xdut.xavin_decap.xc.1)=3.3
.nodeset v(xdut.xavin_decap.mid)=0
.nodeset v(xdut.xavin_decap.xr.dt)=0
.nodeset v(xdut.xvddl_decap.xc.1)=1.2
.nodeset v(xdut.xvddl_decap.mid)=0
.nodeset v(xdut.xvddl_decap.xr.dt)=0
.nodeset v(lout_in)=1.27426
.nodeset v(out_wire)=1.27426
.nodeset v(pump_wire)=1.19999
.nodeset v(load_return)=0
.nodeset v(vsense)=1.2
.nodeset v(inject1)=1.2
.nodeset v(inject2)=1.2
.nodeset v(inject3)=1.2
.nodeset v(inject4)=1.2
.nodeset v(inject5)=1.2
.nodeset v(inject6)=1.2
