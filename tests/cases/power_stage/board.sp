* places the small top level as the converter benches do
Xdut PVIN PGND AVIN 0 SW peak_window
