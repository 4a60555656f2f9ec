hohbal datasheet
================

hohbal is a 2.4 GHz receive front end on IHP SG13G2. It takes the single-ended antenna signal to a
differential baseband voltage for the ADC of a wireless microcontroller. A noise-cancelling CG/CS
active balun LNA amplifies the antenna signal and splits it into two antiphase outputs. A
double-balanced voltage-mode passive mixer, driven by two CMOS inverter LO buffers, converts them to
baseband, and a resistively loaded baseband amplifier with common-mode feedback drives the ADC. A
replica bias generator sets every current in the chain and holds the LNA output common mode. The chain
runs from sg13_lv devices only and holds no logic or trim. The LO buffer has a supply and ground of its
own, vdd_lo and vss_lo, so that its current pulses stay off the LNA's supply.

Block diagram
-------------

::

    rfin ─┬──────────► lna_balun ══ lna_p, lna_n ══► mixer ══ if_p, if_n ══► bb_amp ══ bb_p, bb_n ══► ADC, 1 pF each
          │              ▲    ▲        └─ L_D ─┘        ▲    ▲                ▲    ▲
      L_in to vss       vbn  vbp                     lo_p  lo_n             vcmi  vbb
                         │    │                        ▲    ▲                 │    │
                       bias_gen ─── vmix to mixer     lo_buffer ◄── lo_in_p, lo_in_n
                                                     (vdd_lo, vss_lo)

The CG stage matches the input and the CS stage cancels the CG's channel noise at the differential
output. Both paths must deliver equal signal currents into equal node admittances, so the two outputs
carry the same device widths and matched tuning capacitors. The input coil L_in (6.8 nH) and the output
coil L_D (9 nH) are lumped models with a Q of 10 at 2.44 GHz, placed in ``spice/rxfe.spice`` outside
the drawn core. Capacitors couple each block to the next, and each block sets its own input DC level,
so no DC current crosses a block boundary except the supplies and bias voltages.

Pins
----

The top cell is ``rxfe`` in ``spice/rxfe.spice``.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Pin
     - Type
     - What you connect
   * - rfin
     - RF input
     - A 50 ohm antenna source. L_in to vss and 100 fF of pad and ESD capacitance are inside rxfe, and
       rfin sits a few millivolts above vss because L_in returns the CG current.
   * - lo_in_p
     - LO input
     - A 2.44 GHz square wave from 0 to vdd with 25 ps edges (10 to 90 %), driven through 200 ohm.
   * - lo_in_n
     - LO input
     - The complement of lo_in_p, driven the same way.
   * - bb_p, bb_n
     - Baseband output
     - The ADC input, 1 pF to vss on each pin. The outputs sit at 0.7 vdd.
   * - vdd
     - Supply
     - 1.08 to 1.32 V, for the LNA, the bias generator and the baseband amplifier.
   * - vss
     - Ground
     - Substrate and ground, on the exposed pad.
   * - vdd_lo
     - LO supply
     - The same supply as vdd on the board, through a pin and bond wire of its own. It feeds the LO
       buffer only.
   * - vss_lo
     - LO ground
     - The board's ground, through a pin and bond wire of its own. It returns the LO buffer's current.

Package and supplies
--------------------

Every figure is simulated with a package model (``spice/package.spice``) that puts one bond wire
between the board's ideal supply or ground and each supply and ground pin: 1 nH and 0.2 ohm on vdd,
vdd_lo and vss_lo, and 0.2 nH and 0.05 ohm on vss, which stands for the exposed pad with several down
bonds. rfin and the LO inputs carry no bond wire, because your matching network on the board absorbs it.
Inside the chip, 15.4 pF of PMOS capacitors decouple vdd_lo to vss_lo, and 9.2 pF more sit behind 9.2 ohm,
which damps the loop of the two LO bond wires. Two 4.2 pF MIM capacitors from vss to vdd_lo and to vss_lo
return the mixer switches' LO current on chip, which keeps the LO harmonics that reach the antenna under
-60 dBm. A 6.7 pF MIM decouples vdd to vss beside the LNA. The coils L_in and L_D are lumped models with a
Q of 10 at 2.44 GHz.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Least
     - Typical
     - Most
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - RF band
     - 2.40 GHz
     -
     - 2.48 GHz
   * - LO frequency
     -
     - 2.44 GHz
     -

Every bench feeds a tone of -50 dBm available power at 2.46 GHz from the 50 ohm source, so the wanted
signal leaves at 20 MHz. Each figure is checked at the corners below. The first four are the
specification's, and slow_hot_bcs and fast_hot_wcs are the project's own, because the DC margins are
least where the passives are of the other extreme than the devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - slow_hot_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.08 V
     - 85 C
     - wcs

Results
-------

The tables below are the rows of ``signoff/rxfe.toml`` (the whole chain) and ``signoff/lna.toml`` (the
drawn LNA core alone) from the run that each names. Each cell is the worst value of its row at that
corner. Rows with samples take 30 fixed-seed mismatch samples. The balance, offset and ``dc_mismatch``
rows give the mean and 3 sigma, and the ``_mismatch`` rows of noise and S11 give the worst sample. A
row marked "at" keeps the corner's process and passives and runs at the temperature and supply that it
names. A stretch row is printed and gates nothing.

bias_startup is the time from vdd at 90 % of a 10 us ramp from 0 until the reference current is within
5 % of its final value and the LNA and baseband common modes are within 5 % of vdd of theirs. After a
faster supply ramp it takes longer, and vmix, the mixer's IF DC and the baseband input DC keep settling
for many microseconds, which this row does not measure.

The From column is read from the netlists that each row's bench simulated:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - From
     - Meaning
   * - extracted
     - Every cell of the bench comes from its extracted layout (Magic, capacitance only, the fingers
       of each schematic instance merged into one device).
   * - extracted core
     - Some cells come from their extracted layouts and the others from their schematics.
   * - schematic
     - Every cell comes from its schematic.
   * - model
     - The figure comes from the Python model.

The cascade noise figure (``cascade_nf``) is an estimate, because ngspice has no periodic noise
analysis. Its bench combines ``.noise`` at each static LO phase with the mixer's conversion.

.. include:: datasheet/results.rst

Model against the transistors
-----------------------------

The Python model computes the conversion gain, the double-sideband noise figure, the balun imbalance,
the baseband offset and the in-band IIP3 from block runs at the same corner. The ``model`` bench runs
the blocks, the model and the chain transient, and prints ``gain_error_db``, the absolute difference
between the model's conversion gain and the chain's. The row ``model_agreement`` holds it to 1 dB at
every corner. The ``model_blocks`` bench runs the blocks and the model without the chain. The IIP3 comes
from the model alone.

.. include:: datasheet/model.rst

The model's offset is one sigma, beside the bb_offset row's mean and 3 sigma of 30 samples in the
results above. The model's IIP3 adds the blocks' products in phase, so it is a worst case:
``doc/linearity.rst`` holds the two-tone chain transient of ``make linearity`` beside it.

Noise figure and minimum noise figure
-------------------------------------

The noise figure is taken from ``.noise`` over 2.40 to 2.48 GHz at the differential LNA output, with
the source referred to 290 K. NF_min is 10 log10(1 + M_min), where M_min is the smallest positive
eigenvalue of the characteristic noise matrix of the drawn core's three ports (rfin, out_p and out_n).
It is found from the extracted core's Y-parameters and noise correlation matrix, as described in
sections 2.2 and 2.A of *Millimeter-Wave Receiver and Package Design Close to the Device Activity
Limits*. NF_min is the least noise figure that a lossless network around the core can reach at high
gain, so the gap to NF is what the coils, the load and the match cost. The ``noise_measure`` bench
prints the ``.noise`` figure of its own deck beside NF_min.

.. include:: datasheet/noise.rst

Curves
------

.. include:: datasheet/curves.rst

Drawn cells
-----------

Every cell is drawn by one Magic script in ``layout/`` with the PDK's device generators and is clean in
DRC and LVS. In lna_balun the CG, the CS, the CS's gate-off copy and the dummies share one NMOS row in a
common-centroid order by instance, and out_p and out_n run as a symmetric pair to the east edge, each
with six tuning units. The mixer's four switches form a common-centroid cross-quad, the LO buffer's two
chains are mirrored with lo_p and lo_n of equal length, and the baseband pair sits in common centroid
between the halves of its tail. The pictures are drawn from the built GDS by ``layout/picture.py``
(``make pictures``).

.. list-table::
   :header-rows: 1

   * - lna_balun
     - bias_gen
   * - .. image:: lna_balun.png
          :width: 300px
     - .. image:: bias_gen.png
          :width: 300px

.. list-table::
   :header-rows: 1

   * - lo_buffer
     - mixer
     - bb_amp
   * - .. image:: lo_buffer.png
          :width: 200px
     - .. image:: mixer.png
          :width: 200px
     - .. image:: bb_amp.png
          :width: 200px

Making this datasheet
---------------------

Run ``make signoff``, which leaves the runs of both configurations in ``build/signoff``, then
``make datasheet``. It runs ``doc/datasheet.py``, which reads the values, the lna bench's tables, the
``noise_measure`` tables and the model's figures at every corner, and writes the plots and the tables
into ``doc/datasheet/``. It stops with an error when a corner's file is missing or a row can't be read.
The run is named after the commit you are on, so run it on the commit that made ``build/signoff``, or
name the run yourself with ``RUN_NAME`` (``make datasheet RUN_NAME="..."``).

The plots and tables in this version come from the CI run of commit 125d71a (``.ci/run`` on a clean
clone with an empty HOME, 2026-12-20, 1658 s and 167.5 CPU minutes on 8 cores), in which lna.toml, mixer.toml, lo_buffer.toml and bb_amp.toml ended SIGNOFF PASS and rxfe.toml ended SIGNOFF OPEN, with lna_nf_room its one open item. They were written by
``python3 doc/datasheet.py build/signoff`` on that run's folders. The commits after it change only ``README.md``, files under ``doc/``, and one sentence of the
linearity page that ``benches/model_bench.py`` writes.
