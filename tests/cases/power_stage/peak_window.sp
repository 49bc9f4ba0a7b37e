* small top level for the loss-group tests
.subckt peak_window PVIN PGND AVIN AGND SW
Xdriver SW HG NG BOOT AVIN AGND PVIN PGND dead_time_driver
Xswitches HG NG SW PVIN PGND power_switches
Xpump AVIN AGND PVIN PGND current_pump
Xother HG AGND something_else
.ends peak_window
