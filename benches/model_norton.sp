* LNA output Norton equivalent at the tone

.include ../spice/coil.spice
.include ../spice/package.spice

* Supply
vsupply board_vdd 0 {vdd}
xpkg board_vdd vdd vss vdd_lo vss_lo package

* LNA with its input network and bias, as in the receiver
xpad rfin vss cparasitic c=100f
xlin rfin vss coil l=6.8n
xlna rfin lna_p lna_n vbn vbp vdd vss lna_balun
xbias vbn vbp vmix vcmi vbb vdd vss bias_gen
xwire_vbn vbn 0 cparasitic c=8.9f
xwire_vbp vbp 0 cparasitic c=12.4f
xwire_vmix vmix 0 cparasitic c=34.2f
xwire_vcmi vcmi 0 cparasitic c=40.5f
xwire_vbb vbb 0 cparasitic c=40.5f

* Keep the DC path of L_D, open at RF
lshort lna_p lna_n 1

* Hold rfin and the outputs at RF through 1 F, which leaves every DC level free
vin hold_in 0 dc 0 ac 1
cin hold_in rfin 1
vout_p hold_p 0 dc 0 ac 0
cout_p hold_p lna_p 1
vout_n hold_n 0 dc 0 ac 0
cout_n hold_n lna_n 1

.control
echo "* LNA Norton equivalent" > norton.txt

* Short-circuit current out of each output per volt at rfin
ac lin 1 2.46g 2.46g
let sc_p = i(vout_p)
let sc_n = i(vout_n)
let sc_re = real((sc_p - sc_n) / 2)
let sc_im = imag((sc_p - sc_n) / 2)
echo "short_circuit_re = $&sc_re" >> norton.txt
echo "short_circuit_im = $&sc_im" >> norton.txt

* Differential output admittance with rfin held
alter vin ac = 0
alter vout_p ac = 0.5
alter vout_n ac = -0.5
ac lin 1 2.46g 2.46g
let admittance = -(i(vout_p) - i(vout_n)) / 2
let y_re = real(admittance)
let y_im = imag(admittance)
echo "admittance_re = $&y_re" >> norton.txt
echo "admittance_im = $&y_im" >> norton.txt
.endc
