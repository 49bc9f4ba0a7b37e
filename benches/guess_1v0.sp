* operating point of steady_150 at tt and 1.0 V, saved by make guess
.nodeset v(vin_board)=3.3
.nodeset v(vin_cap)=3.29997
.nodeset v(vin_esr)=3.29997
.nodeset v(pvin_wire)=3.29997
.nodeset v(pvin_meter)=3.29997
.nodeset v(pvin)=3.29997
.nodeset v(pgnd)=-0.0010568
.nodeset v(pgnd_wire)=-0.0010568
.nodeset v(avin_wire)=3.29981
.nodeset v(avin_meter)=3.29981
.nodeset v(avin)=3.29981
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
.nodeset v(vsel_source)=0
.nodeset v(vsel)=4.78183e-09
.nodeset v(por_source)=0
.nodeset v(por_n)=1.3588e-09
.nodeset v(xdut.xcontroller.xclock_gate.net4)=1.2
.nodeset v(xdut.xcontroller.xclock_gate.net2)=2.56991e-08
.nodeset v(xdut.xcontroller.clk_gated)=1.05555e-07
.nodeset v(xdut.xcontroller.xup_clk.inb)=1.2
.nodeset v(xdut.xcontroller.xup_clk.inbuf)=6.76123e-08
.nodeset v(xdut.xcontroller.xup_clk.qb)=3.2998
.nodeset v(xdut.xcontroller.xup_clk.q)=1.88653e-10
.nodeset v(xdut.clk_h)=7.72308e-10
.nodeset v(xdut.xcontroller.xup_en.inb)=9.15523e-08
.nodeset v(xdut.xcontroller.xup_en.inbuf)=1.2
.nodeset v(xdut.xcontroller.xup_en.qb)=1.88651e-10
.nodeset v(xdut.xcontroller.xup_en.q)=3.29981
.nodeset v(xdut.en_h)=3.29979
.nodeset v(xdut.xcontroller.xup_vsel.inb)=1.2
.nodeset v(xdut.xcontroller.xup_vsel.inbuf)=6.76123e-08
.nodeset v(xdut.xcontroller.xup_vsel.qb)=3.2998
.nodeset v(xdut.xcontroller.xup_vsel.q)=1.88653e-10
.nodeset v(xdut.xcontroller.vsel_h)=7.72308e-10
.nodeset v(xdut.xcontroller.xup_src.inb)=1.2
.nodeset v(xdut.xcontroller.src_en)=7.58998e-08
.nodeset v(xdut.xcontroller.xup_src.inbuf)=6.76123e-08
.nodeset v(xdut.xcontroller.xup_src.qb)=3.2998
.nodeset v(xdut.xcontroller.xup_src.q)=1.88653e-10
.nodeset v(xdut.src_en_h)=7.72309e-10
.nodeset v(xdut.xcontroller.xup_snk.inb)=1.2
.nodeset v(xdut.xcontroller.snk_en)=7.58998e-08
.nodeset v(xdut.xcontroller.xup_snk.inbuf)=6.76123e-08
.nodeset v(xdut.xcontroller.xup_snk.qb)=3.2998
.nodeset v(xdut.xcontroller.xup_snk.q)=1.88653e-10
.nodeset v(xdut.snk_en_h)=7.72309e-10
.nodeset v(xdut.xcontroller.xbias.enb)=9.70014e-10
.nodeset v(xdut.xcontroller.xbias.pb)=2.05139
.nodeset v(xdut.xcontroller.xbias.nb)=0.923662
.nodeset v(xdut.xcontroller.xbias.su)=0.0551342
.nodeset v(xdut.xcontroller.xbias.rdy)=0.160441
.nodeset v(xdut.xcontroller.xbias.rs)=0.141942
.nodeset v(xdut.xcontroller.xbias.xrs.dt)=0
.nodeset v(xdut.xcontroller.ib_ea)=2.24431
.nodeset v(xdut.xcontroller.ib_pwm)=2.24432
.nodeset v(xdut.xcontroller.ib_win_a)=2.24431
.nodeset v(xdut.xcontroller.ib_win_b)=2.24431
.nodeset v(xdut.ib_pump)=2.24431
.nodeset v(xdut.xcontroller.ib_ramp)=2.24432
.nodeset v(xdut.xcontroller.xbias.g1)=3.2998
.nodeset v(xdut.xcontroller.xbias.g2)=3.2998
.nodeset v(xdut.xcontroller.xbias.okb)=3.2998
.nodeset v(xdut.xcontroller.xbias.okn)=9.69993e-10
.nodeset v(xdut.xcontroller.xbias.t)=3.29971
.nodeset v(xdut.xcontroller.xbias.xct.1)=3.29971
.nodeset v(xdut.xcontroller.xbias.ti)=9.70368e-10
.nodeset v(xdut.bias_ok)=3.29981
.nodeset v(xdut.xcontroller.xclock_monitor.ckd)=3.29981
.nodeset v(xdut.xcontroller.xclock_monitor.timer)=6.6288e-16
.nodeset v(xdut.xcontroller.xclock_monitor.rs)=-2.5659e-19
.nodeset v(xdut.xcontroller.xclock_monitor.xrt.dt)=0
.nodeset v(xdut.xcontroller.xclock_monitor.xct.1)=6.6288e-16
.nodeset v(xdut.clk_ok)=3.29979
.nodeset v(xdut.xcontroller.xclock_monitor.rdyn)=1.91564e-09
.nodeset v(xdut.xcontroller.xclock_monitor.ra)=9.5782e-10
.nodeset v(xdut.ready)=3.2998
.nodeset v(xdut.xcontroller.xdown_clock_ok.inb)=9.70021e-10
.nodeset v(xdut.xcontroller.xdown_clock_ok.qb)=2.84882e-08
.nodeset v(xdut.xcontroller.xdown_clock_ok.q)=1.2
.nodeset v(xdut.xcontroller.xdown_clock_ok.qi)=1.27829e-07
.nodeset v(xdut.xcontroller.clock_ok)=1.2
.nodeset v(xdut.xcontroller.xlogic_enable.net4)=2.63627e-07
.nodeset v(xdut.xcontroller.xlogic_enable.net2)=1.4143e-07
.nodeset v(xdut.xcontroller.logic_en)=1.2
.nodeset v(vout_s)=0.999995
.nodeset v(xdut.xcontroller.sense)=0.499991
.nodeset v(xdut.xcontroller.xsense.xrt.dt)=0
.nodeset v(xdut.xcontroller.xsense.xrb.dt)=0
.nodeset v(xdut.xcontroller.xsense.xct.1)=0.999995
.nodeset v(xdut.xcontroller.xsense.xcb.1)=0.499991
.nodeset v(xdut.xcontroller.xwindow.xladder.t73)=0.608163
.nodeset v(xdut.xcontroller.xwindow.xladder.xrt.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.t72)=0.599828
.nodeset v(xdut.xcontroller.xwindow.xladder.xr73.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.t71)=0.591492
.nodeset v(xdut.xcontroller.xwindow.xladder.xr72.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.t61)=0.508139
.nodeset v(xdut.xcontroller.xwindow.xladder.xr71.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.t60)=0.499804
.nodeset v(xdut.xcontroller.xwindow.xladder.xr61.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.t59)=0.49147
.nodeset v(xdut.xcontroller.xwindow.xladder.xr60.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.bot)=0.000569172
.nodeset v(xdut.xcontroller.xwindow.xladder.xrb.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xladder.vselb)=3.2998
.nodeset v(xdut.xcontroller.xwindow.vhi)=0.508139
.nodeset v(xdut.xcontroller.vset)=0.499804
.nodeset v(xdut.xcontroller.xwindow.vlo)=0.49147
.nodeset v(xdut.xcontroller.xwindow.xladder.xchi.1)=0.508139
.nodeset v(xdut.xcontroller.xwindow.xladder.xclo.1)=0.49147
.nodeset v(xdut.xcontroller.xwindow.xabove.enb)=5.56493e-10
.nodeset v(xdut.xcontroller.xwindow.xabove.out1)=0.145478
.nodeset v(xdut.xcontroller.xwindow.xabove.tail1)=1.77404
.nodeset v(xdut.xcontroller.xwindow.xabove.tail3)=2.98476
.nodeset v(xdut.xcontroller.xwindow.xabove.c1)=1.56482
.nodeset v(xdut.xcontroller.xwindow.xabove.c2)=1.53899
.nodeset v(xdut.xcontroller.xwindow.xabove.n1)=1.27915
.nodeset v(xdut.xcontroller.xwindow.xabove.n2)=1.21249
.nodeset v(xdut.xcontroller.xwindow.xabove.k)=0.694552
.nodeset v(xdut.xcontroller.xwindow.xabove.xr1.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xabove.xr2.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xabove.s2)=0.46972
.nodeset v(xdut.xcontroller.xwindow.xabove.m1)=1.61607
.nodeset v(xdut.xcontroller.xwindow.xabove.m2)=1.96661
.nodeset v(xdut.xcontroller.xwindow.xabove.kp)=2.19296
.nodeset v(xdut.xcontroller.xwindow.xabove.xr3.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xabove.xr4.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xabove.xcf1.1)=1.61607
.nodeset v(xdut.xcontroller.xwindow.xabove.xcf2.1)=1.96661
.nodeset v(xdut.xcontroller.xwindow.xabove.d1)=1.95115
.nodeset v(xdut.xcontroller.xwindow.xabove.o2)=3.2998
.nodeset v(xdut.xcontroller.above_h)=8.16915e-10
.nodeset v(xdut.xcontroller.xwindow.xbelow.enb)=5.56493e-10
.nodeset v(xdut.xcontroller.xwindow.xbelow.out1)=0.136497
.nodeset v(xdut.xcontroller.xwindow.xbelow.tail1)=1.76776
.nodeset v(xdut.xcontroller.xwindow.xbelow.tail3)=2.98324
.nodeset v(xdut.xcontroller.xwindow.xbelow.c1)=1.56541
.nodeset v(xdut.xcontroller.xwindow.xbelow.c2)=1.53848
.nodeset v(xdut.xcontroller.xwindow.xbelow.n1)=1.2806
.nodeset v(xdut.xcontroller.xwindow.xbelow.n2)=1.2111
.nodeset v(xdut.xcontroller.xwindow.xbelow.k)=0.694555
.nodeset v(xdut.xcontroller.xwindow.xbelow.xr1.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xbelow.xr2.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xbelow.s2)=0.470058
.nodeset v(xdut.xcontroller.xwindow.xbelow.m1)=1.60908
.nodeset v(xdut.xcontroller.xwindow.xbelow.m2)=1.97338
.nodeset v(xdut.xcontroller.xwindow.xbelow.kp)=2.19292
.nodeset v(xdut.xcontroller.xwindow.xbelow.xr3.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xbelow.xr4.dt)=0
.nodeset v(xdut.xcontroller.xwindow.xbelow.xcf1.1)=1.60908
.nodeset v(xdut.xcontroller.xwindow.xbelow.xcf2.1)=1.97338
.nodeset v(xdut.xcontroller.xwindow.xbelow.d1)=1.96128
.nodeset v(xdut.xcontroller.xwindow.xbelow.o2)=3.2998
.nodeset v(xdut.xcontroller.below_h)=8.16913e-10
.nodeset v(xdut.xcontroller.xdown_above.inb)=3.29981
.nodeset v(xdut.xcontroller.xdown_above.qb)=1.2
.nodeset v(xdut.xcontroller.xdown_above.q)=4.03095e-08
.nodeset v(xdut.xcontroller.xdown_above.qi)=1.2
.nodeset v(xdut.xcontroller.above)=7.71161e-08
.nodeset v(xdut.xcontroller.xdown_below.inb)=3.29981
.nodeset v(xdut.xcontroller.xdown_below.qb)=1.2
.nodeset v(xdut.xcontroller.xdown_below.q)=4.03095e-08
.nodeset v(xdut.xcontroller.xdown_below.qi)=1.2
.nodeset v(xdut.xcontroller.below)=7.71161e-08
.nodeset v(xdut.xcontroller.xlogic.xbuf_clk.net1)=1.2
.nodeset v(xdut.xcontroller.xlogic.clk_b)=5.91591e-08
.nodeset v(xdut.xcontroller.xlogic.xbuf_por.net1)=1.2
.nodeset v(xdut.xcontroller.xlogic.por_b)=5.91591e-08
.nodeset v(xdut.xcontroller.xlogic.xbuf_en.net1)=8.78735e-08
.nodeset v(xdut.xcontroller.xlogic.en_b)=1.2
.nodeset v(xdut.xcontroller.xlogic.xbuf_vsel.net1)=1.2
.nodeset v(xdut.xcontroller.xlogic.vsel_b)=5.91591e-08
.nodeset v(xdut.xcontroller.xlogic.xbuf_above.net1)=1.2
.nodeset v(xdut.xcontroller.xlogic.above_b)=5.91591e-08
.nodeset v(xdut.xcontroller.xlogic.xbuf_below.net1)=1.2
.nodeset v(xdut.xcontroller.xlogic.below_b)=5.91591e-08
.nodeset v(xdut.xcontroller.xlogic.src_a)=0
.nodeset v(xdut.xcontroller.xlogic.snk_a)=0
.nodeset v(xdut.xcontroller.xlogic.xbuf_src.net1)=1.2
.nodeset v(xdut.xcontroller.xlogic.xbuf_snk.net1)=1.2
.nodeset v(xdut.xcontroller.xsoft_start.run_b)=1.91566e-09
.nodeset v(xdut.xcontroller.xsoft_start.mid)=9.57829e-10
.nodeset v(xdut.xcontroller.xsoft_start.run)=3.29981
.nodeset v(xdut.xcontroller.xsoft_start.ramp)=0.499793
.nodeset v(xdut.xcontroller.xsoft_start.xrss.dt)=0
.nodeset v(xdut.xcontroller.vref)=0.499793
.nodeset v(xdut.xcontroller.xsoft_start.xcss.1)=0.499793
.nodeset v(xdut.xcontroller.xerror_amp.enb)=4.78907e-10
.nodeset v(xdut.xcontroller.xerror_amp.vbpc)=1.69184
.nodeset v(xdut.xcontroller.xerror_amp.vbn)=0.983623
.nodeset v(xdut.xcontroller.xerror_amp.vbnc)=1.29611
.nodeset v(xdut.xcontroller.xerror_amp.tail)=1.27348
.nodeset v(xdut.xcontroller.xerror_amp.fold1)=0.436713
.nodeset v(xdut.xcontroller.xerror_amp.fold2)=0.418544
.nodeset v(xdut.xcontroller.fb)=0.499985
.nodeset v(xdut.xcontroller.xerror_amp.mir)=2.23017
.nodeset v(xdut.xcontroller.xerror_amp.src1)=2.81938
.nodeset v(xdut.xcontroller.xerror_amp.src2)=2.81336
.nodeset v(xdut.xcontroller.xcompensator.xr1.dt)=0
.nodeset v(xdut.xcontroller.xcompensator.xrb.dt)=0
.nodeset v(xdut.xcontroller.xcompensator.r3)=0.999994
.nodeset v(xdut.xcontroller.xcompensator.xr3.dt)=0
.nodeset v(xdut.xcontroller.xcompensator.xc3.1)=0.999994
.nodeset v(xdut.xcontroller.xcompensator.xr2.dt)=0
.nodeset v(xdut.xcontroller.xcompensator.xc1.1)=1.16901
.nodeset v(xdut.xcontroller.xcompensator.xc2.1)=1.16373
.nodeset v(xdut.xcontroller.xramp.enb)=4.78924e-10
.nodeset v(xdut.xcontroller.xramp.pref)=2.27571
.nodeset v(xdut.xcontroller.xramp.nb)=0.895015
.nodeset v(xdut.xcontroller.xramp.gate)=2.77787
.nodeset v(xdut.xcontroller.xramp.tap)=1.66011
.nodeset v(xdut.xcontroller.xramp.xrda.dt)=0
.nodeset v(xdut.xcontroller.xramp.dbot)=0.0205196
.nodeset v(xdut.xcontroller.xramp.xrdb.dt)=0
.nodeset v(xdut.xcontroller.xramp.otail)=0.736552
.nodeset v(xdut.xcontroller.xramp.oa)=2.3978
.nodeset v(xdut.xcontroller.xramp.follow)=1.65621
.nodeset v(xdut.xcontroller.xramp.xrv.dt)=0
.nodeset v(xdut.xcontroller.xramp.xcr.1)=1.65631
.nodeset v(xdut.xcontroller.xramp.xcf.1)=0.861955
.nodeset v(xdut.xcontroller.xramp.pulse)=7.28222e-10
.nodeset v(xdut.xcontroller.xramp.d1)=3.2998
.nodeset v(xdut.xcontroller.xramp.g1)=1.94398e-10
.nodeset v(xdut.xcontroller.xramp.d2)=3.29977
.nodeset v(xdut.xcontroller.xramp.xrd.dt)=0
.nodeset v(xdut.xcontroller.xramp.xcd.1)=3.29977
.nodeset v(xdut.xcontroller.xramp.d3)=5.72991e-10
.nodeset v(xdut.xcontroller.xramp.d4)=3.29981
.nodeset v(xdut.xcontroller.xramp.pulse_b)=3.29981
.nodeset v(xdut.xcontroller.xramp.na1)=3.75902e-10
.nodeset v(xdut.xcontroller.xramp.na2)=1.87951e-10
.nodeset v(xdut.xcontroller.xpwm.enb)=4.78924e-10
.nodeset v(xdut.xcontroller.xpwm.a)=0.0125405
.nodeset v(xdut.xcontroller.xpwm.b)=1.0893
.nodeset v(xdut.xcontroller.xpwm.single)=3.29981
.nodeset v(xdut.xcontroller.xpwm.tail)=2.3079
.nodeset v(xdut.xcontroller.xpwm.pm)=2.02876
.nodeset v(xdut.xcontroller.xpwm.sb)=8.11418e-10
.nodeset v(xdut.pwm)=3.29981
.nodeset v(xdut.xcontroller.xfeedforward.fs)=0.499945
.nodeset v(xdut.xcontroller.xfeedforward.xrs.dt)=0
.nodeset v(xdut.xcontroller.xfeedforward.xcs.1)=0.499945
.nodeset v(xdut.xcontroller.xfeedforward.fk)=0.499925
.nodeset v(xdut.xcontroller.xfeedforward.xrk.dt)=0
.nodeset v(xdut.xcontroller.xfeedforward.xck.1)=0.499925
.nodeset v(xdut.xdriver.ckds)=3.2998
.nodeset v(xdut.xdriver.xcdl.1)=3.2998
.nodeset v(xdut.xdriver.ckd)=9.09543e-10
.nodeset v(xdut.xdriver.enn)=0
.nodeset v(xdut.xdriver.enx)=-6.50694e-19
.nodeset v(xdut.xdriver.q)=0
.nodeset v(xdut.xdriver.lx)=3.3
.nodeset v(xdut.xdriver.qx)=-1.42392e-18
.nodeset v(xdut.xdriver.qp1)=0.0225002
.nodeset v(xdut.xdriver.qp2)=0.0103484
.nodeset v(xdut.xdriver.qp3)=0.0103919
.nodeset v(xdut.xdriver.lxp)=3.2999
.nodeset v(xdut.xdriver.qn)=3.3
.nodeset v(xdut.hs_on)=0
.nodeset v(xdut.xdriver.fsx)=0.00890861
.nodeset v(xdut.xdriver.swl)=3.3
.nodeset v(xdut.xdriver.flagn)=0
.nodeset v(xdut.xdriver.lsn)=0
.nodeset v(xdut.xdriver.lsx)=1.00068e-18
.nodeset v(xdut.xdriver.tl)=3.3
.nodeset v(xdut.xdriver.tln)=0
.nodeset v(xdut.xdriver.lsonn)=0
.nodeset v(xdut.xdriver.lox1)=8.72292e-19
.nodeset v(xdut.xdriver.lox2)=-4.8766e-20
.nodeset v(xdut.ls_on)=3.3
.nodeset v(sw)=-0.05
.nodeset v(xdut.xdriver.to)=3.3
.nodeset v(xdut.xdriver.pug)=0
.nodeset v(xdut.xdriver.pgx)=0
.nodeset v(xdut.xdriver.xck.1)=0
.nodeset v(xdut.xboot.leg)=2.55407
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
.nodeset v(xdut.xboot.gx)=4.28157e-05
.nodeset v(xdut.xboot.gy)=-0.05
.nodeset v(xdut.xboot.slow)=-0.05
.nodeset v(xdut.xboot.xcft.1)=-0.05
.nodeset v(xdut.xboot.hgl)=3.3
.nodeset v(xdut.hg)=-0.05
.nodeset v(xdut.xboot.fb)=3.3
.nodeset v(xdut.xboot.fx)=8.60491e-05
.nodeset v(xdut.xboot.fy)=-0.05
.nodeset v(xdut.xboot.lleg)=-8.80275e-20
.nodeset v(xdut.xboot.n)=0
.nodeset v(xdut.xboot.nb)=3.3
.nodeset v(xdut.xboot.bg)=-0.05
.nodeset v(xdut.xboot.bx)=-0.05
.nodeset v(xdut.xboot.xcb.1)=3.3
.nodeset v(xdut.xswitches.xcd.1)=3.29997
.nodeset v(xdut.xswitches.dc)=-0.0010568
.nodeset v(xdut.xswitches.xrd.dt)=0
.nodeset v(xdut.xpump.vbn)=1.0574
.nodeset v(xdut.xpump.vbp)=1.86886
.nodeset v(xdut.xpump.f1)=3.29981
.nodeset v(xdut.xpump.f2)=3.29981
.nodeset v(xdut.xpump.enb)=9.70015e-10
.nodeset v(xdut.xpump.vbnf)=0.026868
.nodeset v(xdut.xpump.tbb)=3.29981
.nodeset v(xdut.xpump.vbpf)=3.01482
.nodeset v(xdut.xpump.tb)=2.56093e-08
.nodeset v(xdut.xpump.tba)=3.29981
.nodeset v(xdut.xpump.xct.1)=2.56093e-08
.nodeset v(xdut.xpump.xcbn.1)=1.0574
.nodeset v(xdut.xpump.xcbp.1)=3.29997
.nodeset v(xdut.xpump.pd)=3.29997
.nodeset v(pump)=1
.nodeset v(xdut.xpump.gs)=3.29997
.nodeset v(xdut.xpump.nd)=-0.0010568
.nodeset v(xdut.xpump.gk)=-0.0010568
.nodeset v(xdut.xpump.srcn)=3.29981
.nodeset v(xdut.xpump.sa1)=2.80175e-11
.nodeset v(xdut.xpump.snkn)=3.29981
.nodeset v(xdut.xpump.ka1)=2.80175e-11
.nodeset v(xdut.xpump.s1)=-0.0010568
.nodeset v(xdut.xpump.s2)=3.29997
.nodeset v(xdut.xpump.s3)=-0.0010568
.nodeset v(xdut.xpump.k1)=-0.0010568
.nodeset v(xdut.xpump.k2)=3.29997
.nodeset v(xdut.xavin_decap.xc.1)=3.29981
.nodeset v(xdut.xavin_decap.mid)=0
.nodeset v(xdut.xavin_decap.xr.dt)=0
.nodeset v(xdut.xvddl_decap.xc.1)=1.2
.nodeset v(xdut.xvddl_decap.mid)=0
.nodeset v(xdut.xvddl_decap.xr.dt)=0
.nodeset v(lout_in)=1.06166
.nodeset v(out_wire)=1.06166
.nodeset v(pump_wire)=0.999985
.nodeset v(load_return)=0
.nodeset v(vsense)=0.999995
.nodeset v(inject1)=0.999995
.nodeset v(inject2)=0.999995
.nodeset v(inject3)=0.999995
.nodeset v(inject4)=0.999995
.nodeset v(inject5)=0.999995
.nodeset v(inject6)=0.999995
