* The cells of bench chain
* lna_balun, extracted by the project
* lna_balun
* bias_gen, extracted by the project
* bias_gen
* lo_buffer
* mixer
* bb_amp
