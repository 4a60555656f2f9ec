LO emission
===========

The emission bench prints lo_leakage_dbm, the largest of the powers at f_LO, 2 f_LO, 3 f_LO and 4 f_LO
that the chain sends into the 50 ohm antenna source, |V_k|^2 / (2 x 50 ohm) from single-bin DFTs of
v(rfin), with the receiver in its package, the LO running and no RF tone. It steps at most 2 ps and
reads a window of whole LO periods after the start has settled. The complementary LO of the bench
leaves the odd harmonics to the small asymmetry of the drawn cells in the nominal run, and the
fixed-seed mismatch samples below show them under mismatch. The limit of the row is -60 dBm.

This page is written by ``make leakage`` (``benches/leakage.py``), from ``signoff sim benches/leakage.toml
emission --corner tt``. The run below was made on 2026-12-20 at commit 313855c, in ``leakage`` under ``build``.

Results
-------

======== ===== ====== ====== ====== ======= =============
Run      f_LO  2 f_LO 3 f_LO 4 f_LO Largest vdd_lo ripple
         dBm   dBm    dBm    dBm    dBm     mV
======== ===== ====== ====== ====== ======= =============
nominal  -74.6 -67.4  -80.2  -68.2  -67.4   9.49
sample 1 -73.5 -67.6  -80.5  -69.2  -67.6   9.52
sample 2 -72.6 -67.1  -81.7  -67.8  -67.1   9.56
sample 3 -79.7 -67.6  -81.2  -68.5  -67.6   9.50
sample 4 -78.7 -66.7  -77.5  -67.6  -66.7   9.51
sample 5 -72.6 -67.9  -77.8  -68.5  -67.9   9.55
======== ===== ====== ====== ====== ======= =============

Over 5 mismatch samples the largest harmonic reaches -66.7 dBm, at 2 f_LO,
within the -60 dBm of the row. A value near -200 dBm or below is numerical zero.
