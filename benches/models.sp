* kit models for running a deck by hand; the sign-off tool puts its corner in their place
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_stdcell.spice
