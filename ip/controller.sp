* peak-window controller: everything that decides, from AVIN, and the pump logic on VDDL
.include bias.sp
.include reference_ladder.sp
.include window_comparator.sp
.include window_adc.sp
.include sense_divider.sp
.include soft_start.sp
.include error_amplifier.sp
.include compensator.sp
.include ramp_generator.sp
.include pwm_comparator.sp
.include level_up.sp
.include level_down.sp
.include pump_feedforward.sp
.include clock_monitor.sp

.subckt controller VOUT_S VBG CLK EN VSEL POR_N CLK_H PWM EN_H BIAS_OK CLK_OK READY SRC_EN_H SNK_EN_H IB_PUMP AVIN AGND VDDL

* CLK is gated by EN ahead of the shifter and the logic, so a running clock draws nothing in power-down
Xclock_gate clk_gated CLK EN VDDL AGND sg13g2_and2_1

* into the AVIN domain
Xup_clk clk_gated CLK_H VDDL AVIN AGND level_up
Xup_en EN EN_H VDDL AVIN AGND level_up
Xup_vsel VSEL VSEL_H VDDL AVIN AGND level_up
Xup_src src_en SRC_EN_H VDDL AVIN AGND level_up
Xup_snk snk_en SNK_EN_H VDDL AVIN AGND level_up

* bias
Xbias EN_H BIAS_OK IB_EA IB_PWM IB_WIN_A IB_WIN_B IB_PUMP IB_RAMP AVIN AGND bias

* clock monitor
Xclock_monitor CLK_H EN_H BIAS_OK CLK_OK READY AVIN AGND clock_monitor
* A stopped clock holds pump_control in reset, which leaves both pumps and the feed-forward off.
Xdown_clock_ok CLK_OK clock_ok AVIN VDDL AGND level_down
Xlogic_enable logic_en EN clock_ok VDDL AGND sg13g2_and2_1

* window ADC and pump logic
Xsense VOUT_S SENSE AGND sense_divider
* ngspice folds case, so the AVIN and VDDL sides of each shifter keep names that differ by more
Xwindow VBG VSEL_H EN_H SENSE IB_WIN_A IB_WIN_B VSET ABOVE_H BELOW_H AVIN AGND window_adc
Xdown_above ABOVE_H above AVIN VDDL AGND level_down
Xdown_below BELOW_H below AVIN VDDL AGND level_down
Xlogic clk_gated POR_N logic_en VSEL above below src_en snk_en VDDL AGND pump_control

* voltage loop
Xsoft_start VSET SENSE EN_H READY VREF AVIN AGND soft_start
Xerror_amp VREF FB EAO IB_EA READY AVIN AGND error_amplifier
Xcompensator VOUT_S FB EAO AGND compensator
Xramp CLK_H EN_H RAMP IB_RAMP AVIN AGND ramp_generator
Xpwm RAMP EAO PWM IB_PWM EN_H AVIN AGND pwm_comparator
* the pump's enables into the integrator, so that the loop takes the step over while the pump holds
Xfeedforward SRC_EN_H SNK_EN_H VOUT_S FB AGND pump_feedforward

.ends controller
