* peak-window top level
.include controller.sp
.include pmos_dead_time_driver.sp
.include pmos_power_switches.sp
.include current_pump.sp
.include rail_decoupling.sp

.subckt peak_window PVIN PGND AVIN AGND VDDL SW PUMP VOUT_S VBG CLK EN VSEL POR_N

Xcontroller VOUT_S VBG CLK EN VSEL POR_N CLK_H PWM EN_H BIAS_OK CLK_OK READY SRC_EN_H SNK_EN_H IB_PUMP AVIN AGND VDDL controller

* The converter keeps the first cut's PMOS high side until the NMOS stage (dead_time_driver,
* boot_driver and power_switches) is brought in; those run in their block benches.
Xdriver CLK_H PWM EN_H BIAS_OK CLK_OK SW PG NG AVIN AGND PVIN PGND pmos_dead_time_driver
Xswitches PG NG SW PVIN PGND pmos_power_switches
Xpump SRC_EN_H SNK_EN_H CLK_OK IB_PUMP PUMP AVIN AGND PVIN PGND current_pump

* AVIN and VDDL each reach the die through 2 nH; without their own capacitance they ring at GHz
Xavin_decap AVIN AGND rail_decoupling banks=2
Xvddl_decap VDDL AGND rail_decoupling

.ends peak_window
