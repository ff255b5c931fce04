Second-order linearity
======================

IIP2 is taken from g1 and g2 fitted to single 729 MHz tones at -52 and
-46 dBm, with a third tone at -40 dBm. The fit is refused unless the second
harmonic of i_d rises 12 +/- 1 dB for each 6 dB step of the source, over
both steps, and unless g4 moves the -46 dBm harmonic by at most 1 dB. The
third level therefore checks every run.

The switch kink
---------------

The kit's nfet_01v8 model uses the 40/60 charge partition (xpart = 0),
which is not smooth at V_DS = 0. Behind the output coupling capacitors each
held-on switch carries no DC at all, so the kink adds a second harmonic
proportional to the tone amplitude rather than its square. In the ``iip2``
bench, which is the product as it is, the second harmonic rises only 4.6 to
6.5 dB per 6 dB at every corner, the signature of that kink.

Higher levels do not open a window. Copies of the ``iip2`` deck from
``signoff sim`` at each corner, with the run's ``.spiceinit`` and the levels
moved, gave these slopes over the two steps (dB per 6 dB):

.. list-table::
   :header-rows: 1

   * - Levels, dBm
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - -34, -28, -22
     - 12.5, 19.8
     - 14.9, 16.7
     - 9.9, 11.3
     - 6.6, 9.3
     - 17.6, 21.3
   * - -28, -22, -16
     - 19.8, 14.5
     - 16.7, 12.1
     - 11.3, 5.8
     - 9.3, 19.0
     - 21.3, 12.9

Where the kink and the circuit's own term are of one size they partly
cancel and the slope runs above 12 dB, and higher up g4 takes over. No set of
levels is both above the kink and below the circuit's higher-order terms at
every corner, so the ``iip2`` and ``iip2_mismatch`` rows stay open with a
reason that names the charge partition.

The ``iip2_diag`` bench stands in for them as a row of our own. It builds a
copy of the core from its leaves with the same tones and load, and holds
each switch off V_DS = 0 with about 1.7 mA of DC fed through kit resistors
in the bench. Every one of its runs meets the square-law check, and the two
fitted g2 agree within a few percent, so it measures the circuit.

``make iip2-diag`` runs both decks at the five corners (``iip2_window`` is
the ``iip2`` deck with its figures printed where the row refuses them):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``iip2``: HD2 slopes, dB per 6 dB
     - ``iip2``: reading, dBm
     - ``iip2_diag``: HD2 slopes
     - ``iip2_diag``: IIP2, dBm
   * - tt
     - 5.26, 4.70
     - +5.9
     - 12.04, 11.83
     - +28.0
   * - ss_cold
     - 6.15, 6.51
     - -1.2
     - 12.09, 12.48
     - +23.2
   * - ff_hot
     - 6.02, 6.31
     - +6.3
     - 12.15, 11.90
     - +29.2
   * - sf_hot
     - 6.03, 6.08
     - -0.1
     - 11.64, 11.88
     - +32.4
   * - fs_cold
     - 4.95, 4.54
     - +11.3
     - 12.06, 11.70
     - +29.9

Over six mismatch samples (``signoff sim signoff/lna.toml iip2_diag
--corner C --samples 6``) the ``iip2_diag`` figure ranges from +25.6 to
+29.0 dBm at tt and +27.8 to +30.7 dBm at ``fs_cold``. At ``sf_hot`` four
samples read +21.8 to +40.7 dBm, and samples 2 and 3 are refused: they sit on
the gm2 null (g2 of 0.13 and 0.19 mA/V^2, about +50 dBm), so g4 moves their
second harmonic by more than 3 dB at -40 dBm, and lower levels give no square
law either (IIP2 attempt 4). That row stays open for those two samples. The
worst measured case over the five corners and the samples, +21.8 dBm, leaves
11.8 dB over the +10 dBm limit and 8.8 dB over our +13 dBm aim. The six
``iip2`` samples at tt were all refused, with HD2 rising about 6 dB per
6 dB.

Scratch decks copied out of a run must keep the run's ``.spiceinit``: without
the kit's ``ngbehavior=hsa`` the same ``iip2_diag`` deck read +12.5 dBm at
``ss_cold`` (see the design failures).

At the crossing of fast transistors with high passives (ff, 1.98 V, 110 C,
res and cap high) ``iip2_diag`` reads +10.9 dBm, because the constant-gm
bias lowers the current there and the gm2 null moves. It is above the limit
but under our aim, see the crossings record.

Two-tone check
--------------

The fit is checked against the specification's two-tone case: Rx at
729 MHz (-60 dBm), Tx at 1428 MHz (-26 dBm) and a blocker at 699 MHz
(-30 dBm), all from the 50 ohm source, in the product as it is (no DC in the
switches). The deck runs twice with the Rx tone inverted and takes half the
sum of the two spectra of i_d at 729 MHz, which removes the Rx tone and
keeps IM2 once. IM2 is referred to the input through the gm of the same deck,
and IIP2 = P_Tx + P_blocker - P_IM2. ``make two-tone`` gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - IM2 at the input, dBm
     - IIP2, two tones
     - IIP2, ``iip2_diag`` fit
   * - tt
     - -82.7
     - +26.7 dBm
     - +28.0 dBm
   * - ss_cold (for information)
     - -67.6
     - +11.6 dBm
     - +23.2 dBm

At tt the two agree within 1.3 dB. At ``ss_cold`` the two-tone figure is
11.6 dB below the fit. There ``x`` swings about 8 times the input, about
0.12 V at the Tx level, and the units run with the least overdrive. As on
the first cut, we take gmA's higher-order terms to be the cause, but we have
not separated the two stages' shares at these levels. The first cut read +12.0 dBm at tt and +6.3 dBm at
``ss_cold`` in the same test.
