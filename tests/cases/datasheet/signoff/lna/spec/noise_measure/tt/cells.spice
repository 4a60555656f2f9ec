* The cells of bench noise_measure
* lna_balun, extracted by the project
* lna_balun
* bias_gen, extracted by the project
* bias_gen
