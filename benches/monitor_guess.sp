* clock monitor and its logic enable at a running clock, which the saved operating point predates
.nodeset v(xdut.clk_ok)=3.3 v(xdut.ready)=3.3
+ v(xdut.xcontroller.xclock_monitor.ckd)=3.3 v(xdut.xcontroller.xclock_monitor.rs)=0
+ v(xdut.xcontroller.xclock_monitor.rdyn)=0 v(xdut.xcontroller.xclock_monitor.ra)=0
+ v(xdut.xcontroller.xdown_clock_ok.inb)=0 v(xdut.xcontroller.xdown_clock_ok.qb)=0
+ v(xdut.xcontroller.xdown_clock_ok.q)=1.2 v(xdut.xcontroller.xdown_clock_ok.qi)=0
+ v(xdut.xcontroller.clock_ok)=1.2 v(xdut.xcontroller.logic_en)=1.2
+ v(xdut.xcontroller.xlogic_enable.net4)=0 v(xdut.xcontroller.xlogic_enable.net2)=0
