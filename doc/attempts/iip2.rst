IIP2 attempts
=============

The limit is IIP2 of at least +10 dBm at 729 MHz at every corner and over
mismatch at tt, sf_hot and fs_cold. The ``iip2`` bench now fits g1 to g4 to
tones at -52 and -46 dBm and prints that reading with the HD2 slopes up to
-40 dBm and g4's shift beside it. In the first attempts it ran tones at -40
and -34 dBm and gave no figure where g4 moved the -34 dBm second harmonic by
more than 1 dB.

Attempt 1: smaller NMOS unit and a g2 null in gmA
-------------------------------------------------

What changed: the NMOS unit went from 45 um (nine 5 um fingers) to 20 um
(four fingers) at L = 0.18 um, which lifts the common V_GS from about 0.77 V
to 0.85 V, and the gmA PMOS went from 55 um to 100 um at L = 0.15 um, where
its g2 cancels that of the gmA NMOS. The gmB PMOS unit became 70 um.

Figures:

- The ``iip2`` deck run directly in ngspice at tt with the PMOS gates and
  cascodes held by fixed voltages (vcasn 1.3 V, vcasp 0.55 V): +19.8 dBm,
  g4 shift -0.78 dB.
- The same deck with vcasn at 1.249 V or vcasp at 0.489 V, the values the
  bias block gives: no figure, g4 shifts of +1.22 dB and -6.13 dB. Tighter
  reltol (1e-6) gave the same numbers to three digits, so this is the circuit
  and not the simulator.
- ``signoff run signoff/lna.toml`` with the real bias: +6.9 dBm at ss_cold,
  and no figure at tt (-1.41 dB), ff_hot (-3.10 dB), sf_hot (-3.88 dB) and
  fs_cold (+1.50 dB). Over mismatch 15 of 18 runs gave no figure.

Reading the two outputs apart at tt, each carries g2 near 0.03 A/V^2 and g4
near 100 A/V^4, and both largely cancel in i_d because the matching stage's
distortion reaches both nodes. What is left (g2 0.007, g4 23 at tt) depends
on how well the two paths agree in gain and phase at 2 and 4 times the tone,
so it moves with the cascode voltages and the corner.

Attempt 2: wider gmB PMOS
-------------------------

What changed: the gmB PMOS unit went from 70 um to 120 um (replica resized,
coupling capacitor 9.1 pF), for more PMOS transconductance and a smaller g2
in gmB.

Figures, ``signoff sim signoff/lna.toml iip2`` in a copy of the project with
``--samples 0``: no figure at tt (g4 shift -3.24 dB) or ss_cold (-1.32 dB).
Not adopted.

Attempt 3: revised core
-----------------------

What changed: gmA became one unit of the cascoded gmB row on the same
cascode gates, so one PMOS unit width sets the g2 null of both stages at the
same V_DS and current density. The outputs are AC-coupled and the switches
are 800 um wide (see the switch note in the design failures).

Figures, scratch bench of ``build/netlist/lna_core.spice`` with ideal
stand-ins for the bias loops, vcasn at V_GS + 0.40 V and vcasp at
pb_b - 0.40 V, tones at -40, -34 and -28 dBm, g1 to g4 fitted to the first
two. The PMOS unit width at tt, each switch held off V_DS = 0 by 1.5 to 2 mA
in this sweep: +4.5 dBm at 50 um, +9.9 dBm at 70 um, +20.0 dBm at 90 um,
+25.4 dBm at 100 um, +18.4 dBm at 110 um, +11.3 dBm at 130 um and +6.6 dBm
at 160 um. We chose 100 um.

With 100 um, the inverter at 1.64 mA and each switch held off zero by 1 mA,
the circuit's own IIP2 is +24.7 dBm at tt, +19.7 dBm at ss_cold, +18.0 dBm at
ff_hot, +31.3 dBm at sf_hot and +29.0 dBm at fs_cold. The null moves with the
current at ss_cold: +11.7 dBm at 1.23 mA and +15.5 dBm at 1.41 mA, so the
bias must not let the inverter current fall below about 1.35 mA there. At
the higher currents that ff_hot and sf_hot need for 33 mS (2.27 and 1.86 mA)
the figure is +28.9 and +28.2 dBm.

Without the DC that holds the switches off zero, the step in the switch
model's terminal capacitance at V_DS = 0 adds a second harmonic proportional
to the tone (``doc/linearity.rst``; these runs named the charge partition,
which later runs cleared). It is up to 16 dB above the
circuit's own at -40 dBm (sf_hot) and 2.5 to 13 dB below it at -28 dBm, so at
-40 and -34 dBm the bench measures the switch model at most corners.

At the specification's two-tone levels at tt (Tx 1428 MHz at -26 dBm,
blocker 699 MHz at -30 dBm, Rx 729 MHz at -60 dBm, IM2 as half the sum of
two runs with the Rx tone inverted, 333 ns coherent window, switches without
DC) the IM2 referred to the input is -78.3 dBm, so IIP2 is +22.3 dBm, with
the Rx gain compressed to 35.0 mS.

Where it went next
------------------

The figures above came from scratch runs without the kit's compatibility
mode (see the design failures). Run through ``signoff sim``, no set of
levels from -52 to -16 dBm gives the ``iip2`` bench a square law at every
corner, because the switch model's capacitance step sets the second harmonic
below about -34 dBm and g4 above it (``doc/linearity.rst``). The ``iip2``
rows therefore stay open with a reason that names that step, and the
switch-DC copy, at -52, -46 and -40 dBm, is signed off as our own rows.

Figures of the switch-DC copy
-----------------------------

The ``iip2_diag`` bench builds the core from its leaves and holds each
switch off V_DS = 0 with a DC current, with tones at -52, -46 and -40 dBm
and g1 to g4 fitted to the lower two. Every run below rose 11.5 to 12.7 dB
per 6 dB over both steps, and g4 moved the second harmonic by under 0.2 dB.
The figures come from ``signoff sim signoff/lna.toml iip2_diag`` on commit
f124b25 with the unit PMOS at 100 um (20 fingers of 5 um).

=========  =========  =================================================
Corner     Nominal    Mismatch samples 1 to 6
=========  =========  =================================================
tt         +28.0      +28.2, +28.3, +30.5, +29.4, +26.8, +21.4
ss_cold    +23.3      +19.3, +23.4, +22.4, +21.6, +25.2, +22.3
ff_hot     +29.2
sf_hot     +32.4      +23.3, +28.8, +27.9, +28.3, +31.9, +27.4
fs_cold    +29.9      +29.0, +29.5, +32.3, +31.7, +27.9, +24.6
=========  =========  =================================================

All figures are in dBm. The ss_cold samples lie outside the sign-off rows
and were run for information. The smallest figure is +19.3 dBm, so the
+13 dBm design aim holds with 6 dB to spare and no sizing was changed.

Earlier figures of +24.1 dBm at tt and +12.5 dBm at ss_cold came from the
same deck run by plain ``ngspice -b`` without the kit's ``ngbehavior=hsa``
(see the design failures). Rerun that way, the deck gives +24.1 and +12.5
dBm again, and with the kit's setting +28.0 and +23.3 dBm.

Unit width and inverter current in the kit's mode
-------------------------------------------------

The PMOS unit width and the inverter current at ss_cold were swept again in
copies of the ``iip2_diag`` deck with the kit's start-up settings. The unit
width moves by whole 5 um fingers in every XP of gmA and gmB.

==========  ===========  ================
XP fingers  tt (dBm)     ss_cold (dBm)
==========  ===========  ================
18          +23.2        +15.0
19          +29.0        +18.9
20          +28.0        +23.3
21          +22.9        +23.7
22          +19.5        +19.8
==========  ===========  ================

The null lies near 19 fingers at tt and near 21 at ss_cold, so 20 fingers
gives the best worst case of the two.

The inverter current at ss_cold was moved with a DC source in series with
``pb_inv`` at the inverter, which also moves the V_GS that gmA and gmB
share.

=====================  ==========
Inverter current (mA)  IIP2 (dBm)
=====================  ==========
1.13                   +18.2
1.26                   +21.5
1.33                   +22.7
1.41 (bias as is)      +23.3
1.49                   +23.2
1.56                   +22.6
1.73                   +21.0
=====================  ==========

IIP2 stays above +18 dBm from 1.13 to 1.73 mA, so the 1.35 mA floor that
the third attempt set for ss_cold is not needed.

Attempt 4: lower levels for samples at the null
-----------------------------------------------

Over six mismatch samples at sf_hot, ``iip2_diag`` refuses samples 2 and 3
(``signoff sim signoff/lna.toml iip2_diag --corner sf_hot --samples 6``).
Their g2 is 0.13 and 0.19 mA/V^2 against 2.7 to 4.3 mA/V^2 in the others,
so they sit almost on the gm2 null, and at -40 dBm g4 lifts or lowers their
second harmonic by 3.6 and 3.4 dB. The diagnostic run of the same deck
(``iip2_diag_window``) reads +52.7 and +49.2 dBm for them.

What changed: the same two samples were run with the levels moved down, in
copies of their decks with the run's ``.spiceinit``.

Figures (HD2 slopes in dB per 6 dB, then IIP2 from the lower pair):

===========================  ==========================  ==========================
Levels, dBm                  Sample 2                    Sample 3
===========================  ==========================  ==========================
-58, -52, -46                11.0, 14.6, +49.8 dBm       8.9, 9.3, +46.0 dBm
-64, -58, -52                8.1, 11.0, +45.3 dBm        7.7, 8.9, +41.5 dBm
===========================  ==========================  ==========================

Below -52 dBm a term that grows with the amplitude appears in both, so no
level set gives them a square law. Part of it comes from the MOS
decoupling capacitors, which sit at V_DS = 0 with the supply ripple on their
gate: with ``lna_decap`` replaced by a plain 27 pF in a
scratch copy, sample 2 read 13.6 and 13.1 dB per 6 dB at -64, -58 and
-52 dBm, still outside the window because g4 then shows. A normal sample
(sample 1) stays inside the window from -64 to -40 dBm (+24.9 to
+25.8 dBm). Every reading of
the two samples lies above +41 dBm. The row stays open for these two
samples, with this reason, in ``signoff/pending``.

Attempt 5: the drawn core
-------------------------

On the extracted core, with the coupling capacitors already on met4/met5,
``iip2_diag`` read +9.2 dBm at ``ff_hot_high_passives``, under the +10 dBm
limit, and +13.0 dBm at ``ss_cold`` (``signoff sim signoff/lna.toml
iip2_diag --corner C --samples 0``). The extracted capacitance of gmA's
PMOS gate node moved the stage off its g2 null (see the design failures).

What changed: gmA's coupling capacitor from a 21.7 um square (0.94 pF) to a
26.1 by 30 um plate (1.57 pF), chosen from copies of the run with 24, 26, 28
and 30 um squares.

Figures, same command on the drawn core:

=======================  ==========  ==========
Corner                   21.7 um     26.1 x 30
=======================  ==========  ==========
tt                       +21.7       +28.6
ss_cold                  +13.0       +17.3
ff_hot                   +21.6       +34.6
sf_hot                   +19.5       +34.3
fs_cold                  +20.7       +29.2
ff_hot_high_passives     +9.2        +11.9
=======================  ==========  ==========

With six mismatch samples at each of tt, ``sf_hot`` and ``fs_cold``
(``--samples 6``), every run of the wider plate lies inside the square-law
window, from +23.4 to +37.2 dBm, so no sample sits on the null any more and
``iip2_diag_mismatch`` is met. The ``iip2`` bench then refused every run,
with HD2 rising 3.9 to 9.1 dB per 6 dB. It now prints its reading in every
run, from -3.85 dBm at ss_cold to +8.52 dBm at fs_cold, all outside the
window (``doc/linearity.rst``).

Attempt 6: switch overdrive from a lower TIA common mode
--------------------------------------------------------

The ``iip2`` bench reads the switch model's capacitance step, whose harmonic
goes as the switch's on-resistance times the step. The switch gates sit at
vdd and the switch terminals at the TIA's common mode, so a lower common
mode gives the switches more overdrive and less on-resistance, while the
step stays within 8.4 fF of its value (``switch_step`` in
``doc/linearity.rst``). At ss_cold with 0.6 V the switch has V_GS of 1.01 V
against a threshold of 0.88 V, only 0.13 V of overdrive.

What changed: nothing in the product. Copies of the ``iip2`` and ``ac``
decks in ``diagnostics/lna_diag.toml`` take the TIA common mode from the
parameter ``vtia`` (``iip2_tia`` and ``ac_tia``), and ``iip2_tia`` also
writes the operating point of every transistor. The on-resistance below is
1/gds of a switch in that operating point.

Figures, ``signoff sim diagnostics/lna_diag.toml iip2_tia --corner C
--samples 0 --at vtia=V -j 2``, two values or two corners a command, at
commit 33eeb08 (the 0.6 V runs of ff_hot, fs_cold and
ff_hot_high_passives at 360d76a, with the same deck). The table gives
V_GS - V_th and R_on of the switch, the reading in dBm, the HD2 slopes in dB
per 6 dB and the g4 shift in dB:

======================  ======  ============  =======  =======  ==========  ========
Corner                  vtia    V_GS - V_th   R_on     Reading  Slopes      g4 shift
======================  ======  ============  =======  =======  ==========  ========
tt                      0.6 V   0.37 V        1.76     +3.19    5.34, 4.64  -8.09
tt                      0.45 V  0.54 V        1.28     +6.07    4.92, 3.71  -8.58
tt                      0.3 V   0.71 V        1.03     +8.06    4.54, 3.06  -9.00
tt                      0.15 V  0.89 V        0.88     +9.55    4.19, 2.93  -9.40
ss_cold                 0.6 V   0.13 V        4.10     -3.85    6.28, 6.69  -7.02
ss_cold                 0.45 V  0.30 V        1.89     +2.96    5.41, 5.13  -8.02
ss_cold                 0.3 V   0.48 V        1.26     +6.57    4.89, 4.74  -8.62
sf_hot                  0.6 V   0.28 V        3.02     -2.58    5.97, 5.95  -7.38
sf_hot                  0.45 V  0.45 V        1.97     +1.20    5.73, 5.49  -7.65
sf_hot                  0.3 V   0.63 V        1.49     +3.60    5.56, 5.21  -7.85
ff_hot                  0.6 V   0.62 V        1.51     +3.77    5.90, 5.86  -7.45
ff_hot                  0.3 V   0.96 V        1.13     +6.30    5.79, 5.70  -7.59
fs_cold                 0.6 V   0.48 V        1.08     +8.52    4.96, 3.89  -8.53
fs_cold                 0.3 V   0.82 V        0.73     +12.06   4.19, 2.45  -9.39
ff_hot_high_passives    0.6 V   0.62 V        1.50     +0.14    8.14, 9.12  -4.85
ff_hot_high_passives    0.3 V   0.96 V        1.12     +2.00    8.49, 9.49  -4.43
======================  ======  ============  =======  =======  ==========  ========

R_on is in ohms. The 0.6 V rows are the product's own reading, the same as
the ``iip2`` bench's. From 0.6 to 0.3 V the g2 that the bench fits falls
about as R_on does (3.33 against 3.26 times at ss_cold, 1.76 against 1.71
times at tt), which confirms the mechanism. The reading rises by 1.9 to
10.4 dB, but the slopes stay between 2.4 and 9.5 dB per 6 dB, so no
square-law window appears at any corner or level of the common mode. The
fs_cold reading at 0.3 V passes +10 dBm outside the window, so it is still
the step's figure and not the circuit's.

We see no common mode that opens the window. At tt the fitted g2 is 19
times the circuit's own (``iip2_diag``) at 0.6 V and still 11 times at
0.3 V, while R_on falls only another 15 % at 0.15 V, where V_GS at the
1.98 V supply would already pass the 1.8 V nominal of the switch.

What else the lower common mode moves:

- Switch headroom at ss_cold (1.62 V, -30 C): the overdrive rises from
  0.13 V to 0.48 V and R_on falls from 4.10 to 1.26 ohm. At 1.98 V and
  0.3 V, V_GS is 1.67 V.
- Junctions: in the operating point of every ``iip2_tia`` run above no
  transistor has a source or drain junction forward-biased. The switch
  terminals, the only nets that follow the common mode, sit 0.3 V above
  the substrate at 0.3 V.
- Output coupling capacitors: the DC across each rises by the drop in the
  common mode, from 0.20 to 0.50 V at ss_cold and from 0.38 to 0.68 V at
  ff_hot, where ``ip`` and ``in`` stay at 0.80 and 0.98 V whatever the
  common mode. The kit models these MIM capacitors as linear, so their
  value does not move.
- Transconductance and match, ``signoff sim diagnostics/lna_diag.toml ac_tia
  --corner C --samples 0 --at vtia=0.6,0.3 -j 2`` at commit 33eeb08: gm from
  37.24 to 37.08 mS at tt and from 35.83 to 35.68 mS at ss_cold, S11 within
  0.02 dB. The terminal capacitance of each switch rises by 17 to 23 fF at
  0.3 V (``switch_step``), in line with that small loss of gm.

Not adopted. The product benches keep the TIA common mode at 0.6 V, and the
``iip2`` rows stay open with the capacitance step as their reason.
