LO emission
===========

The chain bench prints lo_leakage_dbm, the largest of the powers at f_LO, 2 f_LO, 3 f_LO and 4 f_LO
that the chain sends into the 50 ohm antenna source, |V_k|^2 / (2 x 50 ohm) from single-bin DFTs of
v(rfin) over the 100 ns window of the conversion gain (244 LO periods), with the receiver in its
package. The nominal circuit with the bench's complementary LO is exactly symmetric, so its odd
harmonics cancel to numerical zero and the row lo_leakage reads the even ones at every corner. The
fixed-seed mismatch samples below show the odd ones too. The limit of the row is -60 dBm.

This page is written by ``make leakage`` (``benches/leakage.py``), from ``signoff sim benches/leakage.toml
chain --corner tt``. The run below was made on 2026-12-20 at commit e047899, in ``leakage`` under ``build``.

Results
-------

======== ====== ====== ====== ====== ======= ============= ====
Run      f_LO   2 f_LO 3 f_LO 4 f_LO Largest vdd_lo ripple Gain
         dBm    dBm    dBm    dBm    dBm     mV            dB
======== ====== ====== ====== ====== ======= ============= ====
nominal  -145.6 -91.5  -145.5 -51.6  -51.6   9.14          23.6
sample 1 -85.2  -80.5  -83.0  -53.1  -53.1   9.16          23.6
sample 2 -91.6  -90.0  -76.1  -50.6  -50.6   9.19          23.6
======== ====== ====== ====== ====== ======= ============= ====

Over 2 mismatch samples the largest harmonic reaches -50.6 dBm, at 4 f_LO,
above the -60 dBm of the row. A value near -200 dBm or below is numerical zero.
signoff sim ended with exit status 1, which it also gives when a row is not met.
