* CAUDA bench fixture

.include sources.spice

* amplifier, with its own supply current sensed
Vidd vdd vddcore 0
XDUT rfa rfb dir iref vddcore 0 cauda
