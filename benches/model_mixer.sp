* Mixer conversion from the LNA Norton equivalent, LO static and running

.include ../spice/coil.spice
.include ../spice/package.spice
.include blocks.inc

.param f_lo=2.44g
.param f_one=2.46g
.param f_two=2.47g
.param t_edge={25p / 0.8}
.param t_lo={1 / f_lo}

* Supply
vsupply board_vdd 0 {vdd}
xpkg board_vdd vdd vss vdd_lo vss_lo package

* LNA as its Norton equivalent, with L_D and the wire loads of the receiver
inorton_one lna_n lna_p dc 0 ac {norton_amp} sin(0 {norton_amp} {f_one})
inorton_two lna_n lna_p dc 0 sin(0 {norton_amp} {f_two})
rnorton lna_p lna_n {norton_ohms}
cnorton lna_p lna_n {norton_farads}
xld lna_p lna_n coil l=9n
xwire_lna_p lna_p 0 cparasitic c=8.5f
xwire_lna_n lna_n 0 cparasitic c=8.5f

* Hold the LNA outputs' common mode where the LNA puts it, through 1 Mohm each
vcommon common 0 {lna_common}
rcommon_p lna_p common 1meg
rcommon_n lna_n common 1meg

* Bias at the receiver's operating point of this corner
* The extracted bias_gen made this run seven times slower and moved the mixer factor by under 0.001 dB at tt.
vbias_mix vmix 0 {bias_vmix}
vbias_cmi vcmi 0 {bias_vcmi}
vbias_bb vbb 0 {bias_vbb}

* LO square waves through 200 ohm, 25 ps from 10 to 90 percent
vlo_p lo_drive_p 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {t_lo / 2 - t_edge} {t_lo})
vlo_n lo_drive_n 0 pulse({vdd} 0 0 {t_edge} {t_edge} {t_lo / 2 - t_edge} {t_lo})
rlo_p lo_drive_p lo_in_p 200
rlo_n lo_drive_n lo_in_n 200

* LO buffer, mixer and baseband amplifier, as in the receiver
xlo lo_in_p lo_in_n lo_p lo_n vdd_lo vss_lo vss lo_buffer
xmix lna_p lna_n lo_p lo_n vmix if_p if_n vss mixer
xbb if_p if_n bb_p bb_n vcmi vbb vdd vss bb_amp
xwire_lo_p lo_p 0 cparasitic c=3.0f
xwire_lo_n lo_n 0 cparasitic c=3.0f
xwire_if_p if_p 0 cparasitic c=7.4f
xwire_if_n if_n 0 cparasitic c=7.4f

* Test current into the mixer output, off until the baseband gain is taken
iinject if_n if_p dc 0 ac 0

* ADC input load
cadc_p bb_p vss 1p
cadc_n bb_n vss 1p

* KLU gave the model bench the same figures to five digits at tt, in a quarter of the time of this deck
.option method=gear klu

.control
echo "* mixer block" > mixer.txt

* Take the LNA output with the LO held at its starting phase (lo_n on)
ac lin 1 2.46g 2.46g
let static_re = real(v(lna_p) - v(lna_n))
let static_im = imag(v(lna_p) - v(lna_n))
echo "static_lna_re = $&static_re" >> mixer.txt
echo "static_lna_im = $&static_im" >> mixer.txt

* Take the baseband gain at the tones and their third-order products
alter inorton_one ac = 0
alter iinject ac = 1
ac lin 4 10meg 40meg
let baseband = (v(bb_p) - v(bb_n)) / (v(if_p) - v(if_n))
set wr_singlescale
set wr_vecnames
wrdata mixer_baseband.txt baseband

* Run the LO and settle for 20 ns, then keep one period of the 10 MHz spacing
tran 2p 120n 20n 10p
linearize v(lna_p) v(lna_n) v(if_p) v(if_n) v(bb_p) v(bb_n)
let lna = v(lna_p) - v(lna_n)
let if = v(if_p) - v(if_n)
let bb = v(bb_p) - v(bb_n)
wrdata mixer_tran.txt lna if bb
.endc
