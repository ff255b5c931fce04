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

``make crossings`` on the drawn core at commit b8d286c (ac, noise, dc, loops,
stability, function and supply_step benches at each crossing, and the burst
bench at each crossing with vdd at 1.62 and 1.98 V, as its row runs it; the
core from its extraction):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low_supply
     - slow_low_passives
     - ff_hot_high_passives
   * - gm, mS
     - 35.63
     - 33.60
     - 36.14
     - 33.38
   * - worst S11, dB
     - -15.13
     - -15.72
     - -17.55
     - -11.27
   * - worst NF, dB
     - 2.09
     - 3.16
     - 2.13
     - 3.13
   * - smallest V_DS - V_DSAT, mV
     - 120.7
     - 99.9
     - 108.8
     - 238.4
   * - output level error, mV
     - 8.91
     - 11.44
     - 9.44
     - 1.09
   * - loop a margin, deg
     - 54.0
     - 101.4
     - 52.5
     - 99.5
   * - loop b margin, deg
     - 50.3
     - 100.1
     - 47.6
     - 100.1
   * - inverter loop margin, deg
     - 80.7
     - 79.4
     - 78.3
     - 83.6
   * - beta multiplier loop gain
     - 0.363
     - 0.347
     - 0.366
     - 0.337
   * - Rf loop margin from Z_in, deg
     - 59.4
     - 60.4
     - 59.7
     - 59.3
   * - smallest Re(Z_in), ohm
     - 0.373
     - 0.375
     - 0.387
     - 0.357
   * - start-up, slower of ramp and held, us
     - 4.37
     - 3.53
     - 3.52
     - 5.75
   * - settling after the supply step, us
     - 2.75
     - 2.75
     - 2.11
     - 4.64
   * - settling after the burst at 1.62 V, us
     - 1.74
     - 0.82
     - 1.46
     - 1.49
   * - settling after the burst at 1.98 V, us
     - 1.92
     - 1.59
     - 1.62
     - 2.85

The output loops have their least margin at the slow crossings. Loop b
keeps 47.6 degrees at ``slow_low_passives``, against 50.3 degrees at commit
dacdaaa, above the 45 degree row. There the inverter current loop sized
against mismatch leaves gmB 3 % less current (5.11 against 5.28 mA), and
loop b's gain at 1 kHz is 0.6 dB higher, with its crossover at 1.73 against
1.70 MHz (``signoff sim diagnostics/lna_diag.toml dc loops --corner
slow_low_passives`` on both commits).

The output level error rose from about 6 mV to 12 mV at worst when the slew
boosts gave way to a linear amplifier (design failures, "Level error from
the amplifier's linear range" and the note after it).

On the schematic, before the core was drawn, the same run read S11 of
-12.5 dB and gm of 35.5 mS at ``ff_hot_high_passives``, and the ``function``
bench at the crossings (``signoff sim diagnostics/lna_diag.toml function
--corner C --samples 0``) gave start-up times of 5.75, 4.61, 4.45 and 7.20 us
in the order of the table. On the drawn core of commit 4bfa37e ``function`` at
``ff_hot_high_passives`` reads a start-up of 7.10 us and 34.1 mS, and
``iip2_diag`` reads +11.9 dBm, above the +10 dBm limit but under our +13 dBm
aim: the constant-gm bias gives less current there than at ``ff_hot`` (5.7
against 7.8 mA in gmB), and the gm2 null of the fast devices needs more.

Every figure meets its row at every crossing. S11 at
``ff_hot_high_passives`` keeps 3.27 dB.

The ends of the supply and temperature ranges at every process corner are
sign-off rows now (``startup_range``, ``startup_held_range``, the loop
margins at both supply ends and ``burst_settle``), so they are not repeated
here.
