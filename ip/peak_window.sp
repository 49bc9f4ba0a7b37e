* peak-window top level
.include controller.sp
.include dead_time_driver.sp
.include power_switches.sp
.include current_pump.sp
.include rail_decoupling.sp

.subckt peak_window PVIN PGND AVIN AGND VDDL SW PUMP VOUT_S VBG CLK EN VSEL POR_N

Xcontroller VOUT_S VBG CLK EN VSEL POR_N CLK_H PWM EN_H BIAS_OK SRC_EN_H SNK_EN_H IB_PUMP AVIN AGND VDDL controller

* The clock monitor is not built yet, so CLK_OK follows EN_H.
Xdriver CLK_H PWM EN_H BIAS_OK EN_H SW PG NG AVIN AGND PVIN PGND dead_time_driver
Xswitches PG NG SW PVIN PGND power_switches
Xpump SRC_EN_H SNK_EN_H EN_H IB_PUMP PUMP AVIN AGND PVIN PGND current_pump

* AVIN and VDDL each reach the die through 2 nH; without their own capacitance they ring at GHz
Xavin_decap AVIN AGND rail_decoupling banks=2
Xvddl_decap VDDL AGND rail_decoupling

.ends peak_window
