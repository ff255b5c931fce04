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

``make crossings`` on the drawn core at commit 012637b (ac, noise, dc, loops,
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
     - 36.26
     - 33.77
     - 36.63
     - 33.97
   * - worst S11, dB
     - -15.30
     - -15.78
     - -17.56
     - -11.44
   * - worst NF, dB
     - 2.06
     - 3.15
     - 2.11
     - 3.10
   * - smallest V_DS - V_DSAT, mV
     - 114.7
     - 101.6
     - 102.6
     - 232.2
   * - output level error, mV
     - 9.39
     - 11.90
     - 9.92
     - 1.52
   * - loop a margin, deg
     - 54.7
     - 102.0
     - 53.1
     - 100.3
   * - loop b margin, deg
     - 52.6
     - 100.3
     - 50.3
     - 100.4
   * - inverter loop margin, deg
     - 105.1
     - 105.5
     - 105.9
     - 103.5
   * - beta multiplier loop gain
     - 0.363
     - 0.346
     - 0.365
     - 0.335
   * - Rf loop margin from Z_in, deg
     - 59.5
     - 60.5
     - 59.8
     - 59.4
   * - smallest Re(Z_in), ohm
     - 0.375
     - 0.376
     - 0.389
     - 0.358
   * - start-up, slower of ramp and held, us
     - 4.91
     - 3.55
     - 3.84
     - 6.01
   * - settling after the supply step, us
     - 2.70
     - 2.82
     - 2.08
     - 4.77
   * - settling after the burst at 1.62 V, us
     - 1.72
     - 0.80
     - 1.43
     - 1.44
   * - settling after the burst at 1.98 V, us
     - 1.95
     - 1.63
     - 1.64
     - 2.93

The output loops lost about 5 degrees at the slow crossings against the
previous core (55.4 degrees for loop b at ``slow_low_passives``, commit
4bfa37e), because gmB's mirror ratio went from 1/220 to 1/200 with ten
units and gmA's PMOS grew. They keep at least 50.3 degrees, above the 45
degree row.

The output level error rose from about 6 mV to 12 mV at worst when the slew
boosts gave way to a linear amplifier (design failures, "Level error from
the amplifier's linear range" and the note after it). The loops keep at
least 55.4 degrees at ``slow_low_passives``.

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
``ff_hot_high_passives`` keeps 3.44 dB (0.71 dB on the previous core).

The ends of the supply and temperature ranges at every process corner are
sign-off rows now (``startup_range``, ``startup_held_range``, the loop
margins at both supply ends and ``burst_settle``), so they are not repeated
here.
