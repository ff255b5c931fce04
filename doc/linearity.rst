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
bench, which is the product as it is, the second harmonic rises only 3.9 to
9.1 dB per 6 dB at the six corners on the drawn core (4.6 to 6.5 on the
schematic), the signature of that kink.

Higher levels do not open a window. On the schematic, copies of the
``iip2`` deck from ``signoff sim`` at each corner, with the run's
``.spiceinit`` and the levels moved, gave these slopes over the two steps
(dB per 6 dB):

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

The ``iip2_diag`` bench stands in for them as a row of our own. It runs the
drawn core with the same tones and load, and holds each switch off V_DS = 0
with about 1.7 mA of DC fed by bench mirrors into the switch sources
(``xsw_swp`` and ``xsw_swn``, which the layout labels) and taken back at the
TIA side. Every one of its runs meets the square-law check, and the two
fitted g2 agree within a few percent, so it measures the circuit.

``make iip2-diag`` runs both decks at the five corners on the drawn core
(``iip2_window`` is the ``iip2`` deck with its figures printed where the row
refuses them):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``iip2``: HD2 slopes, dB per 6 dB
     - ``iip2``: reading, dBm
     - ``iip2_diag``: HD2 slopes
     - ``iip2_diag``: IIP2, dBm
   * - tt
     - 5.35, 4.64
     - +3.2
     - 12.03, 11.76
     - +28.6
   * - ss_cold
     - 6.28, 6.69
     - -3.8
     - 12.06, 12.21
     - +17.3
   * - ff_hot
     - 5.90, 5.86
     - +3.8
     - 11.97, 11.95
     - +34.6
   * - sf_hot
     - 5.97, 5.95
     - -2.6
     - 12.24, 12.12
     - +34.3
   * - fs_cold
     - 4.96, 3.90
     - +8.5
     - 12.02, 11.52
     - +29.2

On the schematic the same decks read +28.0, +23.2, +29.2, +32.4 and
+29.9 dBm. The drawn core first read less (+9.2 dBm at
``ff_hot_high_passives``), because the capacitance of gmA's PMOS gate node
moved its g2 null; gmA's coupling capacitor was widened for it (IIP2 attempt
5). ``ss_cold`` is the lowest of the five corners now.

Over six mismatch samples (``signoff sim signoff/lna.toml iip2_diag
--corner C --samples 6``) on the drawn core the ``iip2_diag`` figure ranges
from +23.4 to +37.2 dBm at tt, +24.7 to +31.1 dBm at ``sf_hot`` and +24.7 to
+37.2 dBm at ``fs_cold``, every run inside the square-law window. The
schematic had two ``sf_hot`` samples on the gm2 null, which the window
refused (IIP2 attempt 4).

Scratch decks copied out of a run must keep the run's ``.spiceinit``: without
the kit's ``ngbehavior=hsa`` the same ``iip2_diag`` deck read +12.5 dBm at
``ss_cold`` on the schematic (see the design failures).

At the crossing of fast transistors with high passives (ff, 1.98 V, 110 C,
res and cap high) ``iip2_diag`` reads +11.9 dBm on the drawn core, because
the constant-gm bias lowers the current there and the gm2 null moves. It is
above the limit but under our +13 dBm aim, see the crossings record.

Two-tone check
--------------

The fit is checked against the specification's two-tone case: Rx at
729 MHz (-60 dBm), Tx at 1428 MHz (-26 dBm) and a blocker at 699 MHz
(-30 dBm), all from the 50 ohm source, in the product as it is (no DC in the
switches). The deck runs twice with the Rx tone inverted and takes half the
sum of the two spectra of i_d at 729 MHz, which removes the Rx tone and
keeps IM2 once. IM2 is referred to the input through the gm of the same deck,
and IIP2 = P_Tx + P_blocker - P_IM2. ``make two-tone`` on the drawn core
gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - IM2 at the input, dBm
     - IIP2, two tones
     - IIP2, ``iip2_diag`` fit
   * - tt
     - -90.0
     - +34.0 dBm
     - +28.6 dBm
   * - ss_cold (for information)
     - -73.2
     - +17.2 dBm
     - +17.3 dBm

At tt the two-tone figure lies 5.4 dB above the fit, and at ``ss_cold`` the
two agree within 0.1 dB. On the schematic, before gmA's coupling was
widened, the same check read +26.7 dBm at tt (fit +28.0) and +11.6 dBm at
``ss_cold`` (fit +23.2), where ``x`` swings about 8 times the input and the
units run with the least overdrive. We have not separated the two stages'
shares at these levels. The first cut read +12.0 dBm at tt and +6.3 dBm at
``ss_cold`` in the same test.

IIP3 window
-----------

The ``iip3`` bench analyses a window that starts 27 ns after its tones. The
blocker bench of ``make model-records`` found that the bias takes about
500 ns to settle under a strong blocker, and starting its own window at
27 ns instead of 1 us moved its IIP3 by up to 0.35 dB at blockers of -25 to
-30 dBm (``doc/blockers.rst``). The ``iip3`` row is a stretch row at
-7.59 dBm against -10 dBm, so we left its deck as it is and read its figure
as good to a few tenths of a dB.

