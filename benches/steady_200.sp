peak-window steady state at 200 mA, 1.2 V setting
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=1 clock_on=1 inject=0 en_start=1 en_at=1n clock_delay=10n
.param iout=200m iout_start=200m vout_start={vsel > 0.5 ? 1.2 : 1.0}
.param eao_start={vsel > 0.5 ? 1.15 : 1.08}
.include steady.sp
