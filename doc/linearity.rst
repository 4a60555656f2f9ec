Linearity
=========

The in-band IIP3 of the chain is measured with two tones of equal power at 2.460 and 2.465 GHz,
whose third-order products fall at 15 and 30 MHz at the baseband output, over a 200 ns window of
whole periods after 50 ns of settling. The figure is in dBm of available power at the matched
50 ohm input, from the larger of the two products. The model's figure comes from the third-order
products of its block runs at the same corner, referred to the input and added in phase, so it
takes the worst case of their phases. Every cell is simulated from its extracted layout, in the
package.

This page is written by ``make linearity`` (``benches/model_bench.py report``). The run below was made
on 2026-12-20 at commit 9efc73d, in ``linearity`` under ``build``, at tt.

Results
-------

================================================ ======== =====
Figure                                           Value    Unit
================================================ ======== =====
Chain IIP3, two-tone transient                   -8.88    dBm
Model IIP3, from the blocks                      -10.10   dBm
Tone power at the input, each                    -35.01   dBm
Larger third-order product                       -52.26   dBc
LNA IIP3, model block                            -3.37    dBm
Mixer IIP3 referred to the input, model block    -5.50    dBm
Baseband IIP3 referred to the input, model block -6.55    dBm
================================================ ======== =====

The measured IIP3 is -8.88 dBm against the model's -10.10 dBm,
a difference of +1.22 dB.
