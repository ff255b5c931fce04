Second-order linearity
======================

IIP2 is taken from g1 and g2 fitted to single 729 MHz tones at -52 and
-46 dBm, with a third tone at -40 dBm. The fit measures the circuit only
where the second harmonic of i_d rises 12 +/- 1 dB for each 6 dB step of the
source, over both steps, and where g4 moves the -46 dBm harmonic by at most
1 dB. The third level shows that in every run.

Two benches run these tones:

- ``iip2`` runs the product as it is and prints the specification's reading
  in every run: ``iip2_dbm`` from the lower two tones, with
  ``hd2_slope_low_db``, ``hd2_slope_high_db``, ``g4_shift_db`` and
  ``square_law`` (1 inside the window, 0 outside) beside it. The ``iip2``
  and ``iip2_mismatch`` rows are judged on that reading.
- ``iip2_diag`` runs the same tones with each switch held off V_DS = 0 by DC
  from the bench and gives no figure outside the window. Its rows
  (``iip2_diag``, ``iip2_diag_mismatch``) are our own and stand in for the
  specification's.

A failed simulation, a missing or garbled trace, or a source off its level
by more than 0.1 dB fails both.

Capacitance step of the switch model
------------------------------------

Behind the output coupling capacitors each held-on switch carries no DC, so
its V_DS sits at zero and the tone swings it through zero every period. The
kit's nfet_01v8 model (BSIM4, capmod 2) has a step in its terminal
capacitance there. As source and drain swap roles, the capacitance into one
terminal of the 800 um by 0.15 um switch falls from 901 to 610 fF at tt,
a step of 291 fF, while the DC current stays smooth. This is the
Gummel-symmetry failure of a source-referenced BSIM4 model. The step adds a
second harmonic proportional to the tone amplitude rather than its square,
and its size against the signal goes as the switch's on-resistance times
the step.

The ``switch_step`` bench reads this on one switch alone, gate at vdd and
both terminals at ``vtia``, at V_DS = +1 and -1 mV
(``signoff sim diagnostics/lna_diag.toml switch_step --corner C --samples 0
--at vtia=0.6,0.3 -j 2`` at commit 360d76a). At 0.6 V the step is 274 fF
(ss_cold) to 310 fF (ff_hot), and 0.3 V moves it by at most 8.4 fF.

It is not the charge partition. We copied the tt run folder of the ``iip2``
bench (``signoff sim signoff/lna.toml iip2 --corner tt --samples 0`` at
commit 33eeb08), gave the two switches a private copy of the kit's nfet_01v8
subcircuit with xpart or capmod changed in all 48 bins, and ran the copies
with ngspice and the run's ``.spiceinit``:

.. list-table::
   :header-rows: 1

   * - Switch model
     - Reading, dBm
     - HD2 slopes, dB per 6 dB
   * - as in the kit (xpart 0, capmod 2)
     - +3.19
     - 5.34, 4.64
   * - xpart 0.5
     - +3.19
     - 5.35, 4.64
   * - xpart 1
     - +3.20
     - 5.34, 4.62
   * - capmod 1
     - +3.37
     - 5.37, 4.71
   * - capmod 0
     - +5.08
     - 5.25, 4.41

The charge partition moves the reading by less than 0.01 dB. The older
capacitance models move it by 0.2 and 1.9 dB and leave the slopes near
5 dB per 6 dB, so they carry a step too. With xpart changed in every
nfet_01v8 of the circuit instead, the reading was +3.18 dBm (xpart 0.5) and
+3.25 dBm (xpart 1).

Sign-off readings
-----------------

The sign-off runs of commit 73605ef on the drawn core:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``iip2``: reading, dBm
     - ``iip2``: HD2 slopes, dB per 6 dB
     - ``iip2``: g4 shift, dB
     - ``iip2_diag``: IIP2, dBm
     - ``iip2_diag``: HD2 slopes
   * - tt
     - +4.25
     - 3.26, 4.22
     - -10.45
     - +15.3
     - 11.99, 11.88
   * - ss_cold
     - -3.21
     - 4.85, 3.62
     - -8.65
     - +19.0
     - 11.88, 11.24
   * - ff_hot
     - +4.15
     - 4.98, 4.43
     - -8.50
     - +22.4
     - 12.18, 11.84
   * - sf_hot
     - -2.38
     - 5.14, 4.20
     - -8.33
     - +19.3
     - 12.01, 11.97
   * - fs_cold
     - +10.83
     - 1.68, 13.00
     - -12.35
     - +16.1
     - 11.98, 11.79
   * - ff_hot_high_passives
     - -0.26
     - 8.09, 9.04
     - -4.91
     - +11.7
     - 11.96, 11.89

Every ``iip2`` run lies outside the window, so the ``iip2`` row is measured
and missed. Only the ``fs_cold`` reading lies above +10 dBm, with the lower
slope at 1.7 dB per 6 dB. The g2 that the bench fits at tt (35.6 mA/V^2) is
3.6 times the circuit's own (9.9 mA/V^2 in ``iip2_diag``), so at -52 and
-46 dBm the step's harmonic still lies about 11 dB above the circuit's. On
the previous core (commit 33eeb08) the ratio was 19, with the circuit's own
g2 at 2.16 mA/V^2. The
negative g4 shift is the step too, because a harmonic that grows as the
amplitude reads as a falling HD2/V^2 in the fit.

Over six mismatch samples at each of tt, sf_hot and fs_cold the
``iip2_mismatch`` reading runs from -3.29 dBm (sf_hot, sample 2) to
+11.52 dBm (fs_cold, sample 4), with slopes of 0.8 to 13.4 dB per 6 dB and
no sample in the window (sign-off of commit 73605ef).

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

Where the step's harmonic and the circuit's own are of one size they partly
cancel and the slope runs above 12 dB, and higher up g4 takes over. No set of
levels is both above the step and below the circuit's higher-order terms at
every corner, so the ``iip2`` and ``iip2_mismatch`` rows stay open with a
reason that names the capacitance step. A lower TIA common mode lowers the
switches' on-resistance and raises the reading, but opens no window either
(IIP2 attempt 6).

Switches held off V_DS = 0
--------------------------

The ``iip2_diag`` bench runs the drawn core with the same tones and load,
and holds each switch off V_DS = 0 with about 1.7 mA of DC fed by bench
mirrors into the switch sources (``xsw_swp`` and ``xsw_swn``, which the
layout labels) and taken back at the TIA side. Every one of its runs meets
the square-law check, and the two fitted g2 agree within a few percent, so
it measures the circuit. ``make iip2-diag`` runs ``iip2`` and this deck
(``iip2_diag_window``, with its reading printed outside the window too) at
the five corners of the specification.

``make iip2-diag`` on commit 012637b reads +15.26, +18.97, +22.41, +19.31
and +16.10 dBm for ``iip2_diag_window`` at tt, ``ss_cold``, ``ff_hot``,
``sf_hot`` and ``fs_cold``, every run in the window, and the ``iip2`` deck
beside it reads +4.25, -3.21, +4.15, -2.38 and +10.83 dBm, every run outside
the window. The stronger inverter of that commit moved gmA's null away from
tt, where the circuit's own g2 is now 9.9 mA/V^2 (design notes and design
failures).

On the schematic of an earlier core the same decks read +28.0, +23.2, +29.2,
+32.4 and +29.9 dBm. The drawn core first read less (+9.2 dBm at
``ff_hot_high_passives``), because the capacitance of gmA's PMOS gate node
moved its g2 null; gmA's coupling capacitor was widened for it (IIP2 attempt
5).

Over six mismatch samples (``signoff sim signoff/lna.toml iip2_diag --corner
tt,sf_hot,fs_cold --samples 6 -j 2`` at commit 33eeb08) on the drawn core the
``iip2_diag`` figure ranges from +23.4 to +37.2 dBm at tt, +24.7 to
+31.1 dBm at ``sf_hot`` and +24.7 to +37.2 dBm at ``fs_cold``, every run
inside the square-law window. The schematic had two ``sf_hot`` samples on
the gm2 null, which the window refused (IIP2 attempt 4). With the present core the 18
samples of the sign-off runs of commit 73605ef read +15.06 to +23.58 dBm,
every run in the window.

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
and IIP2 = P_Tx + P_blocker - P_IM2. ``make two-tone`` on the drawn core at
commit 012637b gave (the fit from ``make iip2-diag`` on the same commit):

.. list-table::
   :header-rows: 1

   * - Corner
     - IM2 at the input, dBm
     - IIP2, two tones
     - IIP2, ``iip2_diag`` fit
   * - tt
     - -79.0
     - +23.0 dBm
     - +15.3 dBm
   * - ss_cold (for information)
     - -71.2
     - +15.2 dBm
     - +19.0 dBm

At tt the two-tone figure lies 7.7 dB above the fit, and at ``ss_cold``
3.7 dB below it. The previous core (eleven gmB units, three inverter units,
commit f4a412b) read +34.2 and +16.6 dBm in the same check, against fits of
+28.5 and +17.3 dBm, and with the slew-boosted loops before (commit c466bbd)
+34.0 and +17.2 dBm. On the schematic, before gmA's coupling was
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
-8.89 dBm against -10 dBm (sign-off of commit 73605ef; -7.59 dBm on the previous
core), so we left its deck as it is and read its figure
as good to a few tenths of a dB.

