* peak-window board, package, filter and sources; the deck sets vsel, the load and the clock phase

* 3.3 V input and its 1 uF board capacitor
* Each capacitor's ESR comes first, so that the node between them carries the capacitor's voltage.
* Placed the other way round, that node sits within millivolts of ground, where its Newton
* tolerance is 1 uV, and the trapezoidal method stops there with a time step too small.
Vsupply vin_board 0 {vdd}
Rsupply vin_board vin_cap 20m
Rboard_esr vin_cap vin_esr 3m
Cboard vin_esr 0 1u

* three bondwires each for PVIN and PGND (0.3 nH, 15 mohm each); AVIN through 2 nH and 0.1 ohm
* Each bondwire's skin-effect loss is modelled by a resistor across it, which also keeps the
* simulator from ringing a lossless inductor at GHz.
Rpvin vin_cap pvin_wire 5m
Lpvin pvin_wire pvin_meter 0.1n
Rpvin_loss pvin_wire pvin_meter 5
Vpvin_meter pvin_meter PVIN 0
Lpgnd PGND pgnd_wire 0.1n
Rpgnd_loss PGND pgnd_wire 5
Rpgnd pgnd_wire 0 5m
Ravin vin_cap avin_wire 0.1
Lavin avin_wire avin_meter 2n
Ravin_loss avin_wire avin_meter 50
Vavin_meter avin_meter AVIN 0

* 1.2 V always-on logic rail
Vvddl vddl_board 0 {vddl}
Rvddl vddl_board vddl_wire 0.1
Lvddl vddl_wire vddl_meter 2n
Rvddl_loss vddl_wire vddl_meter 50
Vvddl_meter vddl_meter VDDL 0

* bandgap and control inputs through 100 ohm, 100 ps edges
* The mode-change benches pause the clock after clock_cycles cycles until clock_resume, pull EN
* low from en_off_at to en_on_at and flip VSEL from vsel_at to vsel_back. The defaults below keep
* all of that beyond any run, and a deck that wants a change sets these after including board.sp,
* because ngspice takes the last value given to a parameter.
.param clock_cycles=0 clock_resume=1 en_off_at=1 en_on_at=2 vsel_at=1 vsel_back=2
Vvbg vbg_source 0 1.2
Rvbg vbg_source VBG 100
Vclk clk_source clk_resume pulse(0 {vddl*clock_on} {clock_delay} 100p 100p 4.9n 10n {clock_cycles})
Vclk_resume clk_resume 0 pulse(0 {vddl*clock_on} {clock_resume} 100p 100p 4.9n 10n)
Rclk clk_source CLK 100
Ven en_source en_pause pwl(0 {vddl*en_start} {en_at} {vddl*en_start} {en_at+100p} {vddl})
Ven_off en_pause 0 pwl(0 0 {en_off_at} 0 {en_off_at+100p} {-vddl} {en_on_at} {-vddl} {en_on_at+100p} 0)
Ren en_source EN 100
Vvsel vsel_source 0 pwl(0 {vddl*vsel} {vsel_at} {vddl*vsel} {vsel_at+100p} {vddl*(1-vsel)}
+ {vsel_back} {vddl*(1-vsel)} {vsel_back+100p} {vddl*vsel})
Rvsel vsel_source VSEL 100

* The always-on domain's power-on reset is released 2.5 clock cycles into the run, so the pump
* logic starts from its reset state, as after the chip's power-on sequence.
.param por_at=25n
Vpor por_source 0 pwl(0 0 {por_at} 0 {por_at+100p} {vddl})
Rpor por_source POR_N 100

* the IP, with AGND on the board's ground, or on one bondwire as in a package where the deck sets
* agnd_wire=1 after including this file
.param agnd_wire=0
.if (agnd_wire > 0.5)
Xdut PVIN PGND AVIN AGND VDDL SW PUMP VOUT_S VBG CLK EN VSEL POR_N peak_window
Lagnd AGND agnd_lead 1n
Ragnd_loss AGND agnd_lead 25
Ragnd agnd_lead 0 50m
* Without this node set the operating point fails from the simulator's own start at tt.
.nodeset v(AGND)=0
.else
Xdut PVIN PGND AVIN 0 VDDL SW PUMP VOUT_S VBG CLK EN VSEL POR_N peak_window
.endif

* output filter: two bondwires as 10 nH with a Q of 20 at 100 MHz, 100 nF with 10 mohm ESR
* Bstart is a short once the run has begun. At the operating point, where the inductor is a short
* too, it holds the inductor current at il_cold, or at il_hot above start_split degrees. The slow
* corners differ only in temperature, which a .param cannot read but a B source can (temper).
* A run that starts from rest keeps the defaults here; the regulating benches set their own
* (operating_point.sp).
.param il_cold=0 il_hot=0 start_split=0
Bstart SW lout_in V=(time > 0) ? 0 : {1e4}*(i(Lout) - (temper > {start_split} ? {il_hot} : {il_cold}))
Lout lout_in out_wire 10n
Rout out_wire VOUT 0.314
Rout_esr VOUT out_esr 10m
Cout out_esr 0 100n
Vpump_meter PUMP pump_wire 0
Lpump pump_wire VOUT 1n
Rpump_loss pump_wire VOUT 20

* load, through its meter
Vload_meter load_return 0 0

* sense line, with the loop-gain bench's injection tones (zero elsewhere)
* Every tone is the clock divided by a whole number and fits a whole number of times into 800 ns,
* so over such a window each tone is orthogonal to the others and to the switching ripple.
Rsense VOUT VSENSE 0.2
Vinject1 VSENSE inject1 sin(0 {inject} 1.25meg)
Vinject2 inject1 inject2 sin(0 {inject} 2.5meg)
Vinject3 inject2 inject3 sin(0 {inject} 5meg)
Vinject4 inject3 inject4 sin(0 {inject} 6.25meg)
Vinject5 inject4 inject5 sin(0 {inject} 10meg)
Vinject6 inject5 inject6 sin(0 {inject} 12.5meg)
Vinject7 inject6 VOUT_S sin(0 {inject} 20meg)
