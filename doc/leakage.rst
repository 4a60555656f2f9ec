LO emission
===========

The emission bench prints lo_leakage_dbm, the largest of the powers at f_LO, 2 f_LO, 3 f_LO and 4 f_LO
that the chain sends into the 50 ohm antenna source, |V_k|^2 / (2 x 50 ohm) from single-bin DFTs of
v(rfin), with the receiver in its package, the LO running and no RF tone. It steps at most 2 ps and
reads a window of whole LO periods after the start has settled. The complementary LO of the bench
leaves the odd harmonics to the small asymmetry of the drawn cells in the nominal run, and the
fixed-seed mismatch samples below show them under mismatch. The limit of the row is -60 dBm.

This page is written by ``make leakage`` (``benches/leakage.py``), from ``signoff sim benches/leakage.toml
emission --corner tt``. The run below was made on 2026-12-20 at commit 125d71a, in ``leakage`` under ``build``.

Results
-------

======== ===== ====== ====== ====== ======= =============
Run      f_LO  2 f_LO 3 f_LO 4 f_LO Largest vdd_lo ripple
         dBm   dBm    dBm    dBm    dBm     mV
======== ===== ====== ====== ====== ======= =============
nominal  -74.4 -67.6  -80.1  -68.5  -67.6   9.30
sample 1 -73.1 -67.8  -80.2  -69.4  -67.8   9.33
sample 2 -72.3 -67.3  -81.4  -68.2  -67.3   9.37
sample 3 -79.2 -67.8  -81.3  -68.7  -67.8   9.32
sample 4 -77.8 -66.9  -77.4  -67.9  -66.9   9.32
sample 5 -72.3 -68.1  -77.6  -68.7  -68.1   9.36
======== ===== ====== ====== ====== ======= =============

Over 5 mismatch samples the largest harmonic reaches -66.9 dBm, at 2 f_LO,
within the -60 dBm of the row. A value near -200 dBm or below is numerical zero.
