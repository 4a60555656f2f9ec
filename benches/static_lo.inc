* Receiver with the LO held static and the ADC load, in its package

* The package's bond wires from the board's supply (board_vdd, which the deck drives) and ground to
* the chip's pins
xpkg board_vdd vdd vss vdd_lo vss_lo package

* LO held with lo_in_p high, so the lo_p switches conduct; the drivers return to the board
rlo_p board_vdd lo_in_p 200
rlo_n 0 lo_in_n 200

xrx rfin lo_in_p lo_in_n bb_p bb_n vdd vss vdd_lo vss_lo rxfe

* ADC input load, returned to the chip's vss
cadc_p bb_p vss 1p
cadc_n bb_n vss 1p
