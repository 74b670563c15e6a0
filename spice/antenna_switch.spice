* Antenna switch and antenna of the bench load

* On-resistance and off-state capacitance of a typical SoC transmit switch, then the 50 ohm antenna.
* ANT is the antenna terminal, where output power is measured.
.subckt antenna_switch IN ANT GND
RON IN ANT 1
COFF ANT GND 0.1p
RANT ANT GND 50
.ends antenna_switch
