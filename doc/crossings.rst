Crossings of the ranges
=======================

Before the corners were counted as closed, the short benches of each block
ran once at the crossings that the specification's ranges allow, outside
CI. The crossings are corners of ``diagnostics/lna_diag.toml``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Resistors, capacitors
   * - ``slow_cold``
     - ss
     - 1.62 V
     - -30 C
     - typical
   * - ``fast_hot_low_supply``
     - ff
     - 1.62 V
     - 110 C
     - low
   * - ``slow_low_passives``
     - ss
     - 1.62 V
     - -30 C
     - low
   * - ``ff_hot_high_passives``
     - ff
     - 1.98 V
     - 110 C
     - high

What we found
-------------

The first run, on the first bias of the revised core, found two faults:

- At ff, 1.98 V, 110 C with high passives the output loops had lost their
  gain (-2.4 dB at 1 kHz), and ``ip`` and ``in`` sat 78 mV above ``vset``,
  because the trim sink had run out of range.
- At ff, 1.62 V, 110 C the smallest V_DS - V_DSAT of the stacks was 38 mV.

Both were mended in the bias: the trim sink of each loop now covers about
half the diode current instead of a fifth, and ``vcasp`` was raised by about
0.1 V (see the design failures). We kept both cases as
rows: ``ff_hot_high_passives`` is a corner of ``signoff/lna.toml``, so every
row runs there, and ``headroom_low_supply`` runs the ``dc`` bench at
``ff_hot`` with vdd at 1.62 V.

A later run of the ``function`` bench at ``ff_hot_high_passives`` showed
``ip`` overshooting to 1.42 V during the ramped start and still 41 mV high
at the end of the 20 us window, because the slew boost acted only from
below. A second boost that acts from above mended it (start-up attempt 6).

Figures
-------

``make crossings`` on the final schematic (ac, noise, dc, loops and
stability benches at each crossing):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low_supply
     - slow_low_passives
     - ff_hot_high_passives
   * - gm, mS
     - 37.71
     - 34.95
     - 37.90
     - 35.50
   * - worst S11, dB
     - -16.09
     - -16.13
     - -17.98
     - -12.48
   * - worst NF, dB
     - 1.96
     - 3.02
     - 2.03
     - 2.91
   * - smallest V_DS - V_DSAT, mV
     - 112.3
     - 96.9
     - 100.0
     - 231.4
   * - output level error, mV
     - 6.11
     - 6.18
     - 6.45
     - 0.78
   * - loop a margin, deg
     - 68.7
     - 110.1
     - 68.8
     - 110.4
   * - loop b margin, deg
     - 56.3
     - 101.1
     - 56.6
     - 101.9
   * - inverter loop margin, deg
     - 105.1
     - 105.5
     - 105.9
     - 103.5
   * - beta multiplier loop gain
     - 0.362
     - 0.346
     - 0.365
     - 0.334
   * - Rf loop margin, Tian / from Z_in, deg
     - 64.8 / 61.5
     - 66.2 / 62.9
     - 65.5 / 62.0
     - 64.3 / 61.5
   * - smallest Re(Z_in), ohm
     - 0.478
     - 0.456
     - 0.492
     - 0.442

The ``function`` bench at the crossings (``signoff sim
diagnostics/lna_diag.toml function --corner C --samples 0``, same schematic)
gave start-up times of 5.75, 4.61, 4.45 and 7.20 us, and transconductance of
37.6, 34.9, 37.8 and 35.5 mS, in the order of the table. At
``ff_hot_high_passives`` the spread reads 1.48 dB and ``iip2_diag`` reads
+10.9 dBm, above the +10 dBm limit but under our +13 dBm aim: the
constant-gm bias gives less current there than at ``ff_hot`` (5.6 against
7.6 mA in gmB), and the gm2 null of the fast devices needs more.

Every figure meets its row at every crossing.
