* CAUDA bench fixture

* supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vdd 0.1

* reference current from a PMOS mirror on VDD, 2.0 mA at typical
Iset pdiode 0 2.1m
XMREF pdiode pdiode vdd vdd sg13_lv_pmos w=400u l=1u ng=40
XMSRC irefsense pdiode vdd vdd sg13_lv_pmos w=400u l=1u ng=40
Viref irefsense iref 0

* direction pin through 1 kohm
Rdir dsrc dir 1k

* amplifier, with its own supply current sensed
Vidd vdd vddcore 0
XDUT rfa rfb dir iref vddcore 0 cauda
