* a comparator output and a shifter output whose names differ only in case, as in the first cut
.subckt controller_slice SENSE VLO AVIN VDDL AGND
Xbelow VLO SENSE ABOVE AVIN AGND window_comparator
Xdown ABOVE above AVIN VDDL AGND level_down
.ends controller_slice
