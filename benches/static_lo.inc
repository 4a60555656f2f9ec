* Receiver with the LO held static and the ADC load

* LO held with lo_in_p high, so the lo_p switches conduct
rlo_p vdd lo_in_p 200
rlo_n 0 lo_in_n 200

xrx rfin lo_in_p lo_in_n bb_p bb_n vdd 0 rxfe

* ADC input load
cadc_p bb_p 0 1p
cadc_n bb_n 0 1p
