Blocker records of the real-number model
========================================

Chip simulations use the real-number model ``lna_model`` in place of the
transistors. It computes i_d = g1 H(f) v + g2 v^2 + g3 v^3 with one pole in
H, and the ``model`` bench fits g1 and the pole from ``.ac`` and g2 and g3 from
the single tones of the ``iip2_diag`` bench, at each corner. A third-order
polynomial has an IIP3 and an IIP2 that do not move with level, so we drove
the model with a blocker and checked it against the drawn core at a few
levels.

The records are made by ``make model-records`` (outside CI). The figures
below come from that target on commit ``98247d9``, unless a paragraph names
another run. The target does the following:

- It runs the ``model`` bench at the six corners of ``signoff/lna.toml`` and
  takes the worst corner from it.
- It runs the Verilator testbench on the parameters of tt and of the worst
  corner, with a 699 MHz blocker from -40 to -15 dBm in 1 dB steps and a
  -60 dBm tone at 729 MHz, no noise.
- It runs the ``model_blocker`` bench of ``diagnostics/lna_diag.toml`` on the
  drawn core at the same two corners, with the blocker at -40, -30, -25, -20
  and -15 dBm.

It writes ``build/diagnostics/model_records.md``, with the whole 1 dB sweep,
and keeps every run under ``build/diagnostics/model_records/``. It fails
when a transistor run gives no figures.

Figures
-------

Each run gives four figures (``measure/blocker.py``), for the model and for
the transistors alike:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``compression_db``
     - loss of the blocker's own gain at 699 MHz against the small-signal gain, positive where the gain falls
   * - ``desense_db``
     - loss of the tone's gain at 729 MHz under the blocker, positive where the gain falls
   * - ``iip3_dbm``
     - (2 P_blocker + P_tone - P_IM3) / 2, with IM3 at 669 MHz (2 x 699 - 729)
   * - ``iip2_dbm``
     - P_blocker + P_tone - P_IM2, with IM2 at 1428 MHz (699 + 729)

Both products are referred to the input through the small-signal gain at
729 MHz. On the transistors it comes from ``.ac`` in the same deck, and on
the model from a run with both tones at -60 dBm. We did not use the gain at
the product frequencies, because the model's g2 and g3 terms bypass its pole,
and at 1428 MHz the transistors' gain lies outside the band. With the 729 MHz
gain the IIP2 of the sum product is the quantity that the ``iip2_diag`` fit
gives (g1/g2), and the IIP3 is that of the ``iip3`` bench.

Worst corner
------------

The ``model`` bench at the six corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - gm, mS
     - IIP3, dBm
     - IIP2, dBm
     - g1, mS
     - g2, mA/V^2
     - g3, mA/V^3
   * - tt
     - 36.85
     - -8.85
     - +28.7
     - 40.53
     - -2.16
     - -943
   * - ss_cold
     - 35.27
     - -11.05
     - +17.4
     - 40.29
     - +7.63
     - -1497
   * - ff_hot
     - 35.70
     - -6.35
     - +34.7
     - 38.35
     - -1.04
     - -513
   * - sf_hot
     - 33.67
     - -7.70
     - +34.4
     - 39.08
     - +1.03
     - -660
   * - fs_cold
     - 39.26
     - -9.03
     - +29.3
     - 41.77
     - +2.15
     - -1047
   * - ff_hot_high_passives
     - 33.76
     - -7.72
     - +12.0
     - 39.00
     - -13.5
     - -665

We took the corner with the lowest model IIP3, which is ``ss_cold``. In the
model, g3/g1 alone sets compression, desensitisation and IM3, and ``ss_cold``
has the largest g3/g1, 48 percent above the next (``fs_cold``). Its IIP2
is the second lowest. The lowest IIP2 is at ``ff_hot_high_passives``, so we
ran the transistor bench there too (see below).

Transistor bench
----------------

``benches/model_blocker.sp`` runs the whole IP as ``benches/iip3.sp`` does:
the drawn core from its extraction with the bias and decoupling from their
schematics, a 50 ohm source through the 100 pF DC block and the TIA load of
every bench. The blocker level is the deck's ``blocker_dbm``, which
``signoff sim --at`` sets.

- The switches carry about 1.7 mA of DC, fed as in ``iip2_diag``, because the
  model's g2 and g3 are fitted with the switches held off V_DS = 0. At
  -15 dBm the output swings about 3.7 mA, so the switch current does pass
  zero. A scratch copy with three times the switch DC read IIP2 within
  0.2 dB at tt (-20 and -15 dBm) and within 1.1 dB at ``ss_cold`` (-25 to
  -15 dBm), and the other figures within 0.5 dB. The IM2 below is therefore
  the circuit's own and not that of the switch model's capacitance step.
- The window is one 3 MHz period (333 ns) after 1 us, at 64 steps a period of
  729 MHz (21.4 ps).
- The post also prints the largest level in the six bins beside each product
  (3, 6 and 9 MHz off it), where no product below the 40th order falls. The
  record marks a figure whose product is less than 10 dB above them.

The step was chosen on scratch copies of the deck at tt, each with its own
step and the window at 27 ns as it was then:

.. list-table::
   :header-rows: 1

   * - Steps a period
     - -40 dBm: desense, IIP3, IIP2
     - -15 dBm: desense, IIP3, IIP2
     - Run at -15 dBm
   * - 64
     - 0.014 dB, -8.96, +28.87 dBm
     - 2.014 dB, -5.21, +26.92 dBm
     - 24 s
   * - 128
     - 0.014 dB, -8.97, +28.80 dBm
     - 2.014 dB, -5.21, +26.92 dBm
     - 35 s
   * - 256
     - 0.013 dB, -8.96, +28.83 dBm
     - 2.014 dB, -5.21, +26.86 dBm
     - 64 s
   * - 512 (the ``iip3`` bench's)
     - 0.013 dB, -8.96, +28.84 dBm
     - 2.014 dB, -5.20, +26.83 dBm
     - 135 s

64 steps are within 0.1 dB of 512 on every figure. We did not try 32 steps,
the coarsest that the spectrum check of ``measure/rf.py`` allows at 1428 MHz.

The window was moved because a -15 dBm blocker moves the bias for about
500 ns. On a scratch copy run for 2 us at tt, the blocker's output
amplitude rose by about 1 percent over the first 300 ns and then rang. A
window at 27 ns read 2.01 dB of desense and +26.9 dBm IIP2, and one at 1 us
read 1.66 dB and +15.7 dBm. At -25 and -30 dBm the 27 ns window is within
0.05 dB on desense and 0.35 dB on IIP3, which suggests that the ``iip3``
bench's 27 ns window is off by a few tenths of a dB at most at its own
levels. IIP2 settles more slowly. On copies run for 5.34 us at -25 dBm it
fell by 0.87 dB at tt and 0.75 dB at ``ss_cold`` after the 1 us window, by
less each microsecond, while every other figure moved by less than
0.13 dB. The transistor IIP2 below is therefore about 0.8 dB optimistic. We
kept the 1 us window, because a 4 us one takes four times as long.

Model against transistors
-------------------------

At tt (``T``: transistors, ``M``: model; dB and dBm):

.. list-table::
   :header-rows: 1

   * - Blocker, dBm
     - Compression M
     - Compression T
     - Desense M
     - Desense T
     - IIP3 M
     - IIP3 T
     - IIP2 M
     - IIP2 T
   * - -40
     - 0.01
     - 0.01
     - 0.01
     - 0.01
     - -8.82
     - -8.94
     - +28.69
     - +28.89
   * - -30
     - 0.06
     - 0.06
     - 0.12
     - 0.13
     - -8.82
     - -8.62
     - +28.69
     - +35.90
   * - -25
     - 0.19
     - 0.18
     - 0.39
     - 0.35
     - -8.82
     - -8.01
     - +28.69
     - +27.22
   * - -20
     - 0.62
     - 0.45
     - 1.28
     - 0.87
     - -8.82
     - -6.92
     - +28.69
     - +16.03
   * - -15
     - 2.11
     - 0.95
     - 4.57
     - 1.66
     - -8.82
     - -3.57
     - +28.69
     - +15.69

At ``ss_cold``:

.. list-table::
   :header-rows: 1

   * - Blocker, dBm
     - Compression M
     - Compression T
     - Desense M
     - Desense T
     - IIP3 M
     - IIP3 T
     - IIP2 M
     - IIP2 T
   * - -40
     - 0.01
     - 0.01
     - 0.02
     - 0.02
     - -11.00
     - -11.13
     - +17.37
     - +16.95
   * - -30
     - 0.10
     - 0.10
     - 0.19
     - 0.22
     - -11.00
     - -11.14
     - +17.37
     - +12.66
   * - -25
     - 0.31
     - 0.29
     - 0.63
     - 0.63
     - -11.00
     - -10.70
     - +17.37
     - +6.65
   * - -20
     - 1.01
     - 0.71
     - 2.09
     - 1.35
     - -11.00
     - -8.22
     - +17.37
     - +5.41
   * - -15
     - 3.46
     - 1.93
     - 6.50
     - 3.61
     - -11.00
     - -6.51
     - +17.37
     - +0.51

No transistor product came within 10 dB of its floor at these two corners.
The closest was IM3 at -20 dBm at tt, 16.6 dB above it.

The model's IIP3 in this test (-8.82 and -11.00 dBm) differs slightly from
the model bench's (-8.85 and -11.05 dBm), which uses tones at 699 and
714 MHz, a -26 dBm Tx tone, and the compressed gain of a -30 dBm tone.

At ``ff_hot_high_passives`` the transistor bench alone (``signoff sim
diagnostics/lna_diag.toml model_blocker --corner ff_hot_high_passives --at
blocker_dbm=-40,-30,-25,-20,-15`` on commit ``90fc08e``, the same deck and
post) read the following,
against a model IIP3 of -7.72 dBm and a model IIP2 of +12.0 dBm:

.. list-table::
   :header-rows: 1

   * - Blocker, dBm
     - Compression
     - Desense
     - IIP3
     - IIP2
   * - -40
     - 0.01
     - 0.01
     - -7.95
     - +12.0
   * - -30
     - 0.04
     - 0.08
     - -7.42
     - +13.2
   * - -25
     - 0.10
     - 0.22
     - -6.35
     - +16.8
   * - -20
     - 0.24
     - 0.46
     - -4.34
     - +29.0, 2.2 dB above its floor
   * - -15
     - 0.59
     - 1.12
     - -2.43
     - +20.2, 5.2 dB above its floor

The last two IIP2 readings are not measurements. Every floor there was
high at -20 and -15 dBm, which points to a bias that had not settled at
1 us, and IM3 stood only 13 and 15 dB above its floor.

Where the model stops following the circuit
-------------------------------------------

- Up to -30 dBm the model follows the transistors in compression and
  desense (within 0.03 dB) and in IIP3 (within 0.2 dB). IIP2 agrees within
  0.5 dB at -40 dBm only. At -30 dBm the circuit's IM2 has a dip at tt
  (+35.9 dBm) and has already grown at ``ss_cold`` (+12.7 dBm).
- Compression and desense are overstated above -25 dBm. The cubic has no
  fifth-order term to slow it, so at -15 dBm the model's desense is 4.57 dB
  against 1.66 dB at tt and 6.50 against 3.61 dB at ``ss_cold``.
- IIP3 is understated above -30 dBm. The transistors' IIP3 rises with the
  blocker, by 5.4 dB at tt and 4.6 dB at ``ss_cold`` from -40 to -15 dBm,
  while the model's stays where it was fitted.
- IIP2 is overstated, which is the failure that matters. The circuit's IM2
  grows faster than the blocker. At ``ss_cold`` it rose 11 dB for the 5 dB
  step from -30 to -25 dBm, so IIP2 falls from +17.0 dBm at -40 dBm to
  +6.6 dBm at -25 dBm and +0.5 dBm at -15 dBm. The model keeps +17.4 dBm
  and is 4.7, 10.7, 12.0 and 16.9 dB high at -30, -25, -20 and -15 dBm. At tt
  it is 12.7 dB high at -20 dBm. The model holds g2 alone, and the higher
  even-order terms that the circuit has are not in it.
- The cubic has a limit of its own. From the fitted parameters, the tone's
  gain g1 H + 3/2 g3 A^2 loses its real part at a blocker of about -14.5 dBm
  at ``ss_cold`` and -12 dBm at tt. Above that the model's desense falls
  again, which no circuit does. A scratch run of the testbench on the
  ``ss_cold`` parameters gave 6.65 dB at -14.5 dBm and 1.48 dB at -12 dBm.

The ``+6.6 dBm`` at ``ss_cold`` under a -25 dBm blocker lies below the
specification's +10 dBm IIP2. That row is defined with other tones and
levels and is met by the ``iip2_diag`` fit and the two-tone check
(``doc/linearity.rst``), so this record is not a sign-off figure. It does
show that the second-order margin at ``ss_cold`` depends on the blocker's
level.

What this means for chip simulations
------------------------------------

- With blockers up to about -30 dBm at the antenna, the model can be used for
  gain, compression, desensitisation and IM3 at the corners we checked.
- Its IM2 holds at -40 dBm but is 4.7 dB optimistic at -30 dBm at
  ``ss_cold``, and up to 17 dB at -15 dBm. A chip simulation that depends on
  the LNA's IM2 under a blocker above -40 dBm must add that margin or be
  checked on the transistors with ``model_blocker``.
- From -30 to -15 dBm the model's compression, desensitisation and IM3 are
  pessimistic, which is safe for a link budget.
- Above -15 dBm the model must not be used, because its desensitisation
  turns back at -14.5 dBm at ``ss_cold``.
- A g4 term fitted on these two-tone runs, or a g2 that depends on the
  blocker level, would let the model follow the IM2. We have not built
  either.

Run times
---------

On the shared 8-core machine, with other work running:

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``make model-records``, whole
     - 7.2 min
   * - its ten transistor runs, three at a time
     - 5.1 min (60 to 103 s each, the longest at -15 dBm at ``ss_cold``)
   * - one transistor run, 1.34 us at 21.4 ps
     - about 1 min
   * - the same at 2.68 ps (512 steps a period), 361 ns
     - 2.2 min
