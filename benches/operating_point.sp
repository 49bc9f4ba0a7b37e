* start near the operating point: the output and the error amplifier's output are held at their
* working values for the operating point, and released at the start of the transient
.ic v(VOUT)={vout_start} v(xdut.xcontroller.eao)={eao_start}
