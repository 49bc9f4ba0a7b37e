peak-window start-up at 20 mA: EN at 100 ns, output from 0 V
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=1 clock_on=1 inject=0 en_start=0 en_at=100n clock_delay=10n
.param vout_start=0
.include start.sp
