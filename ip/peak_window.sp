* peak-window top level
.include controller.sp
.include dead_time_driver.sp
.include boot_driver.sp
.include power_switches.sp
.include current_pump.sp
.include rail_decoupling.sp

.subckt peak_window PVIN PGND AVIN AGND VDDL SW PUMP VOUT_S VBG CLK EN VSEL POR_N

Xcontroller VOUT_S VBG CLK EN VSEL POR_N CLK_H PWM EN_H BIAS_OK CLK_OK READY SRC_EN_H SNK_EN_H IB_PUMP AVIN AGND VDDL controller

* power stage
Xdriver CLK_H PWM EN_H READY SW HS_ON LS_ON NG AVIN AGND PVIN PGND dead_time_driver
Xboot HS_ON LS_ON SW BOOT HG AVIN AGND PVIN PGND boot_driver
Xswitches HG NG SW BOOT PVIN PGND power_switches
Xpump SRC_EN_H SNK_EN_H CLK_OK EN_H IB_PUMP PUMP AVIN AGND PVIN PGND current_pump

* AVIN and VDDL each reach the die through 2 nH; without their own capacitance they ring at GHz
Xavin_decap AVIN AGND rail_decoupling banks=2
Xvddl_decap VDDL AGND rail_decoupling

.ends peak_window
