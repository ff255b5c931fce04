Design notes
============

These notes give the choices behind the schematic and the runs that back
them. The drawn core, and what its extraction changed, are in
``doc/layout.rst``. Figures marked "sim" come from ``signoff sim signoff/lna.toml BENCH
--corner CORNER --samples 0`` on the schematic netlists at the commit that
added the note, and the mismatch figures from the same command with
``--samples N``. Figures marked "sign-off" come from the sign-off runs that
the README's results table names, on the drawn core. Figures marked
"estimate" come from the same command on an edited copy of an earlier
extraction, described where they are used.

Signal path
-----------

The inverter (``lna_inv``) has four NMOS units of 20 um at L = 0.18 um and
a 400 um PMOS at L = 0.18 um, whose gate is coupled from ``rfin`` by 7.2 pF
(four 30 um MIM squares) and fed from ``pb_inv`` through 21 kohm. Rf is four
res_high_po_1p41 strips of 7.05 um, five squares each, 475 ohm in a DC run.
With five squares the contact heads are about 15 % of each strip, so Rf
follows the resistor corner.

gmA and gmB are built from one cascoded unit:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - ``XN`` (NMOS)
     - 20 um, L = 0.18 um, four 5 um fingers
     - the same unit as the inverter's NMOS, so every NMOS shares one V_GS
   * - ``XNC`` (NMOS cascode, gate ``vcasn``)
     - 40 um, L = 0.15 um
     - wide for a low V_DSAT at 1.62 V
   * - ``XPC`` (PMOS cascode, gate ``vcasp``)
     - 70 um, L = 0.15 um
     -
   * - ``XP`` (PMOS)
     - 100 um, L = 0.15 um, twenty 5 um fingers (55 um in each gmA half)
     - sets the gm2 null of the push-pull unit

gmA is two half units and gmB ten units, each device of each unit its own
instance. The halves have half a unit's NMOS and cascodes, and a PMOS one
finger wider than half a unit (see below). Each stage's PMOS gate is coupled
from its input by a MIM capacitor, 10.4 pF for gmB and 1.57 pF for gmA, and
fed from ``pb_a`` or ``pb_b`` through 21 kohm. gmA's was scaled with the
unit count (0.94 pF) until the drawn core showed that its gate node's own
capacitance had moved the g2 null (``doc/layout.rst``). Each output has a 50 kohm sense resistor to
``sense_a`` or ``sense_b``.

The PMOS unit width was swept in fingers of 5 um with the ``iip2_diag``
bench at tt and ``ss_cold``. Eighteen to twenty-two fingers gave +23.2,
+29.0, +28.0, +22.9 and +19.5 dBm at tt and +15.0, +18.9, +23.3, +23.7 and
+19.8 dBm at ``ss_cold``. The null lies near nineteen fingers at tt and
twenty-one at ``ss_cold``, so twenty gives the best worst case.

Each output drives its switch through 20 pF (twelve 28.8 um MIM squares,
top plate on the stage node), so no DC reaches the switches or
the TIA. The switches are 800 um at L = 0.15 um, 4.1 ohm at ``ss_cold``, where
body effect leaves them about 0.14 V of overdrive. A 400 um switch gave an
IIP2 of only +3.9 dBm there.

gmB to gmA ratio and Rf
-----------------------

We keep gmB/gmA at ten (ten gmB units against two gmA half units) and Rf at
475 ohm, and give the inverter four NMOS units and a 400 um PMOS. The match
sets these sizes. At ``sf_hot`` the inverter's gm falls 16 % and Rf rises
19 %, and the previous core (three inverter units, a 300 um PMOS, eleven gmB
units) read -8.28 dB there (sign-off). Every NMOS unit runs at the
inverter's V_GS, so the fourth inverter unit and the wider PMOS give the
inverter a third more current (2.29 mA at tt) with every unit's current
unchanged. One gmB unit less keeps the supply power at 14.80 mW at tt,
against 14.68 mW before.

Rf is not set by the cancelling condition gmB/gmA = 1 + Rf/Rs, because that
condition leaves out the capacitance at ``rfin``. A current injected at
``x``, as the inverter's channel noise is, moves ``x`` 12.0 times as far as
``rfin`` at 729 MHz and tt (14.1 times at ``sf_hot``), while the two paths'
transconductances, i(vln)/v(rfin) against i(vlp)/v(x), stand at 8.95 to 1 at
-4 degrees. About 46 % of the inverter's noise current still reaches the
output at tt (estimate), and any Rf from 450 to 500 ohm moves that by about
2 points. The inverter makes only about 9 % of the added noise at 960 MHz
and ``ff_hot_high_passives``, against 56 % from gmB, 15 % from Rf and 9 %
from gmA. Rf therefore trades the match against gm and noise. From 475 to
450 ohm the estimate gains 0.5 dB of S11 at ``sf_hot`` and loses 0.75 mS and
0.05 dB of NF. We keep 475 ohm, which holds gm and NF as well as the match,
and keeps five squares in each strip (450 ohm in four strips would need 4.7).

Eleven gmB units with Rf at 500 ohm give about 2 mS more gm and 0.1 dB less
NF, but the eleventh unit's gate capacitance costs 0.85 dB of S11 at
``sf_hot`` (estimate), and its current costs 0.92 mW.

gmA's PMOS halves are 55 um each, one finger more than half a unit. With the
higher inverter gain, gmA's own second-order term, which reaches the output
through the square of that gain, took ``iip2_diag`` at
``ff_hot_high_passives`` to +9.46 dBm (estimate). Only 1.2 of the
18.5 mA/V^2 at gmA's output there come from the second harmonic of ``x``
itself. The wider PMOS moves gmA's null and
gives +11.83 dBm (estimate). A larger
gmA coupling capacitor moves the null the same way at
``ff_hot_high_passives``, but it puts ``ss_cold`` so near the null that the
bench refuses the tones (HD2 rising 12.4 and 13.7 dB per 6 dB with 1.74 pF).
Note that the output loop of gmA now mirrors one PMOS finger into 22.

The inverter's coupling stays at four 30 um squares (7.2 pF, 17 times the
gate). A fifth square gained 0.09 dB of S11 and 0.04 mS at ``sf_hot`` on the
estimate, but the kit's MIM generator stops at 30 um, and five squares do not
fit beside gmB's and gmA's in the capacitor bank above the row.

On the drawn core the match has more margin than the estimate gave, because
the coupling bank took the bottom plates off the row's wiring (see the layout
notes). ``signoff sim signoff/lna.toml ac noise iip2_diag --samples 0`` at the
six corners on the drawing of D read S11 -10.68 dB and gm 33.89 mS at worst
(both ``sf_hot``), NF 3.10 dB at worst (``ff_hot_high_passives``) and
``iip2_diag`` +11.73 dBm at worst (``ff_hot_high_passives``, every corner in
the square-law window).

The stronger inverter costs some linearity, because ``x`` swings further for
the same input. In the sign-off runs of commit 73605ef IIP3 at tt reads
-8.89 dBm against -7.61 dBm on the previous core (stretch goal -10 dBm), and
``make two-tone`` reads +23.0 dBm at tt against +34.2 dBm before, still
above the +10 dBm of the specification (``doc/linearity.rst``).

.. list-table:: Candidates, worst over the six corners (corner in parentheses)
   :header-rows: 1

   * - Candidate
     - Netlist
     - NF (dB)
     - gm (mS)
     - S11 (dB)
     - S11 over mismatch, ``sf_hot`` (dB)
     - ``iip2_diag`` (dBm)
     - Power at tt (mW)
   * - Previous core: 11 units, 475 ohm
     - extracted, sign-off of f4a412b
     - 3.22 (``ff_hot_high_passives``)
     - 34.02 (``sf_hot``)
     - -8.28 (``sf_hot``)
     - -8.06
     - +11.90 (``ff_hot_high_passives``)
     - 14.68
   * - A: 10 units, 450 ohm
     - schematic (sim)
     - 3.05 (``ff_hot``)
     - 33.87 (``sf_hot``)
     - -15.88 (``fs_cold``)
     - not run
     - +11.22 (``ff_hot_high_passives``)
     - 14.80
   * - A
     - estimate
     - 3.27 (``ff_hot_high_passives``)
     - 32.35 (``sf_hot``)
     - -10.32 (``sf_hot``)
     - -10.04
     - +10.01 (``ff_hot_high_passives``)
     -
   * - B: 11 units, 500 ohm
     - schematic (sim)
     - 2.83 (``ff_hot``)
     - 37.20 (``sf_hot``)
     - -13.90 (``sf_hot``)
     - not run
     - refused at ``ss_cold``, +10.46 (``ff_hot_high_passives``) elsewhere
     - 15.72
   * - B
     - estimate
     - 3.10 (``ff_hot_high_passives``)
     - 35.20 (``sf_hot``)
     - -8.98 (``sf_hot``)
     - -8.67
     - +9.41 (``ff_hot_high_passives``)
     -
   * - C: 10 units, 475 ohm (commit 528179e)
     - schematic (sim)
     - 2.96 (``ff_hot``)
     - 34.82 (``sf_hot``)
     - -15.24 (``sf_hot``)
     - not run
     - +10.55 (``ff_hot_high_passives``)
     - 14.80
   * - C
     - estimate
     - 3.22 (``ff_hot_high_passives``)
     - 33.11 (``sf_hot``)
     - -9.83 (``sf_hot``)
     - -9.56
     - +9.46 (``ff_hot_high_passives``)
     -
   * - D: C with 55 um gmA PMOS halves and 9.0 pF inverter coupling
     - schematic (sim)
     - 2.94 (``ff_hot``)
     - 35.04 (``sf_hot``)
     - -15.32 (``sf_hot``)
     - not run
     - +10.45 (``ss_cold``)
     - 14.80
   * - D
     - estimate
     - 3.21 (``ff_hot_high_passives``)
     - 33.30 (``sf_hot``)
     - -9.84 (``sf_hot``)
     - -9.71
     - +11.63 (``ff_hot_high_passives``)
     -
   * - D (chosen), four inverter squares
     - drawn core
     - 3.10 (``ff_hot_high_passives``)
     - 33.89 (``sf_hot``)
     - -10.68 (``sf_hot``)
     - -10.38
     - +11.73 (``ff_hot_high_passives``)
     - 14.80

The sign-off figures of the chosen sizes are in the datasheet. Every figure
above comes from one of these runs:

* drawn core: ``signoff sim signoff/lna.toml ac noise iip2_diag --samples 0``
  at the six corners and ``signoff sim signoff/lna.toml ac --corner sf_hot
  --samples 10`` on the layout of the commit that chose four inverter
  squares.
* sim: ``signoff sim signoff/lna.toml ac noise --corner
  tt,ss_cold,ff_hot,sf_hot,fs_cold,ff_hot_high_passives --samples 0
  --schematic`` on the schematics of each candidate. C is commit 528179e. A
  is 528179e with the Rf strips at 6.6 um. B is 528179e with the eleven gmB
  units of commit 2988cfe on cap_mim_m3_1 and the strips at 7.5 um. D is the
  commit that added this section.
* sim, ``iip2_diag``: the ``iip2_diag`` bench feeds the switch current into
  the drawn core's node names (``xsw_swp``, ``xsw_swn``), which the schematic
  does not have, so with ``--schematic`` the switches stay at V_DS = 0 and the
  bench refuses the tones. These figures come from the decks of that command
  rerun in ngspice with the schematic's names (``xsw.swp``, ``xsw.swn``).
* estimate: the merged extraction of commit 2988cfe (``make views``), edited
  to each candidate and placed at ``build/layout/lna_core_merged.spice``, then
  ``signoff sim signoff/lna.toml ac noise iip2_diag`` with the same corners
  and ``signoff sim signoff/lna.toml ac --corner sf_hot --samples 10``. The
  merged inverter NMOS goes from 60 to 80 um and its PMOS from 300 to 400 um,
  with their wiring to the rails scaled alike and 10 fF added from ``rfin``
  to ground for the fourth unit. For ten gmB units the end unit's four
  devices and the capacitance of its two inner nodes are removed. gmA is
  split into two halves that share its inner nodes' capacitance, and the Rf
  strips, the gmA PMOS and the inverter's coupling squares take the
  candidate's sizes. The copy keeps the previous layout's wiring, and its
  mismatch draws follow its own instance order, not the new layout's.
* power: ``function.power_mw`` on the estimate for D. For A, B and C it is
  vdd times the supply current at the operating point of the ``dc`` deck,
  which gives the same 14.80 mW for D.
* other rows of D: ``signoff sim signoff/lna.toml dc loops function`` with
  the same corners, ``iip2_diag --corner tt,sf_hot,fs_cold --samples 6``,
  ``dc ac noise --corner tt --samples 10`` and ``supply_step burst --corner
  ss_cold,ff_hot_high_passives``, each on the estimate.
* the noise split and the injected current: the ``noise`` deck with one
  frequency and every device's contribution printed, and the ``ac`` deck
  with a 1 A AC current from ground into ``x`` and the source's AC set to
  zero, both on the estimate (not in the repository).

On the estimate D meets S11 of -9.5 dB over mismatch at ``sf_hot`` (-9.71),
33 mS (33.30) and 3.22 dB of NF (3.21), but not the -10 dB that we aimed at
for the match at ``sf_hot`` without mismatch (-9.84 dB). At 14.8 mW no Rf
gives both -10 dB and 33 mS on the estimate, as A and C show. Much of the
match is in the wiring that the new layout replaces. In the estimate for C,
removing the wiring capacitance of one net at a time gains this much S11 at
``sf_hot``:

* about 210 fF on ``x``: 1.3 dB
* about 180 fF from the inverter's PMOS gate to the rails: 0.6 dB
* 229 fF from gmB's PMOS gates to the rails: 0.6 dB
* about 110 fF from ``rfin`` to ground: 0.4 dB

D keeps the other rows on the estimate. The ``dc`` bench reads a level error
of at most 10.3 mV (``sf_hot``) and 25.8 mV over ten samples at tt, and
123.5 mV of headroom (``ss_cold``), 101.6 mV at ff, 110 C and 1.62 V. The
smallest phase margins are 55.6 degrees (loop a), 56.4 degrees (loop b) and
103.3 degrees (inverter loop), the beta multiplier's loop gain is at most
0.36, the slowest start over the supply and temperature ends is 7.39 us
(``ff_hot_high_passives`` at 1.62 V and -30 C), and ``iip2_diag`` over
mismatch reads +13.34 dBm at worst (tt sample 6). ``supply_step`` and
``burst`` were run at ``ss_cold`` and ``ff_hot_high_passives`` only, where
they settle within 5.30 and 3.19 us.

Bias
----

``lna_bias`` holds an NMOS beta multiplier (``Xref``, 40 um at L = 1 um, and
a multiplier eight times its size over a res_high_po_1p41 of 32.5 um), which
runs in moderate inversion at 9.4 uA at tt, so its current follows roughly
T/R. Its start-up device lets go once the reference passes about half its
final current.

The inverter current is held by a loop. A replica of eight inverter PMOS
fingers at the inverter's own V_SD is compared with a target current made of
a PTAT share from the beta multiplier and a V_GS/R share, which flattens it
over temperature, and an error amplifier drives ``pb_inv``. Every stage
current follows the inverter current, so the mismatch of this loop sets the
spread of the supply power. The replica is 40 um for that reason and carries
234 uA, and the target and replica diodes, the error pair and the PMOS
mirrors on ``pgate`` run at L = 4 um, the pair's load at L = 2 um. The
inverter carries 2.26 mA at tt, 1.84 mA at ``ss_cold``,
2.94 mA at ``ff_hot``, 2.10 mA at ``sf_hot``, 2.58 mA at ``fs_cold`` and
2.12 mA at ``ff_hot_high_passives`` (``dc`` bench operating point in the
sign-off runs of commit b8d286c). Transconductance then stays between
33.12 mS (``sf_hot``) and 38.45 mS (``fs_cold``) over the six corners on the
drawn core (same runs).

Each output loop senses its stage output through the 50 kohm sense resistor
and a 0.8 pF filter capacitor, compares it with ``vset`` (vdd/2 from a
res_high_po divider) in a degenerated NMOS pair, and sets the PMOS diode
current behind ``pb_a`` or ``pb_b``. The diode is one finger of the unit's
PMOS with its cascode on ``vcasp``, so it works at the stage's own V_SD.
About half the diode current comes from a fixed sink and half from the trim
sink that the amplifier drives, which covers the mismatch between the diode
and the stage. The pair has 9.1 uA in each tail and 150 kohm between its
sources, so it stays linear over about 1.3 V of error and needs no slew
help. A capacitor (18 pF for loop a, 25 pF for loop b) in series with
21 kohm makes the amplifier's pole dominant and puts a zero near 410 and
300 kHz. A floor keeps the
amplifier output off 0 V. The loops and their large-signal settling are in
``doc/stability.rst``. ``vcasn`` and ``vcasp`` come from replicas of the NMOS
and PMOS cascodes at the stage's current density over a res_high_po drop, so
they follow the stack's own V_GS and body effect.

Every feedback loop of the bias has a Tian probe, a 0 V source in one wire
of the loop with a 0 A current source beside it. Both are wires in every
analysis but the loops bench's AC runs.

Supply and power
----------------

The whole IP draws 14.69 mW at tt, of which the bias takes about 0.44 mA,
and 13.65 to 15.62 mW over the 30 mismatch samples of the ``power_mismatch``
row, with a standard deviation of 0.39 mW (sign-off runs of commit b8d286c,
``function``).

Start-up
--------

The ``function`` bench starts the IP twice: from a 10 us supply ramp, and
with vdd already up and every bias node held off. ``startup_us`` is the
slower of the two, each timed from vdd at 90 percent until the supply current
is within 2 percent and ``ip`` and ``in`` within 50 mV of their settled
values, and ``startup_held_us`` is the held start alone. The held start is
the slower one at every corner, 5.75 us at worst (``ff_hot_high_passives``),
and 6.49 us at worst at the ends of the supply and temperature ranges
(``ff_hot_high_passives`` at 1.62 V and -30 C), in the sign-off runs of
commit b8d286c. The
first 2 us go to recharging ``rfin`` and the 100 pF DC block through the
inverter and Rf, and the rest to the output loops.

