Design notes
============

These notes give the choices behind the schematic and the runs that back
them. The drawn core, and what its extraction changed, are in
``doc/layout.rst``. Figures marked "sim" come from ``signoff sim signoff/lna.toml BENCH
--corner CORNER --samples 0`` on the schematic netlists at the commit that
added the note, and the mismatch figures from the same command with
``--samples N``. Figures marked "sign-off" come from the sign-off runs that
the README's results table names, on the drawn core.

Signal path
-----------

The inverter (``lna_inv``) has three NMOS units of 20 um at L = 0.18 um and
a 300 um PMOS at L = 0.18 um, whose gate is coupled from ``rfin`` by 7.2 pF
and fed from ``pb_inv`` through 21 kohm. Rf is four res_high_po_1p41 strips
of 7.05 um, five squares each, 475 ohm in a DC run. With five squares the
contact heads are about 15 % of each strip, so Rf and the cancelling ratio
follow the resistor corner together.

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
     - 100 um, L = 0.15 um, twenty 5 um fingers
     - sets the gm2 null of the push-pull unit

gmA is one unit and gmB eleven, each device of each unit its own instance.
Each stage's PMOS gate is coupled from its input by a MIM capacitor, 10.5 pF
for gmB and 1.57 pF for gmA, and fed from ``pb_a`` or ``pb_b`` through
21 kohm. gmA's was scaled with the unit count (0.94 pF) until the drawn core
showed that its gate node's own capacitance had moved the g2 null
(``doc/layout.rst``). Each output has a 50 kohm sense resistor to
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

gmB to gmA ratio
----------------

We keep gmB/gmA at eleven units. Noise and distortion of the inverter cancel
when gmB/gmA = 1 + Rf/Rs, which is 10.5 for 475 ohm. An ``.ac`` run at tt
(the ``ac`` deck with the effective transconductance of each path printed,
i(vln)/v(rfin) against i(vlp)/v(x)) gives 83.2 mS against 8.17 mS, a ratio of
10.19 at 176.8 degrees, where 180 degrees is exact cancellation. The residue
is about 6 % of the inverter's noise voltage, so about 24 dB of it cancels.
The same run over the ten mismatch samples of the ``ac`` bench at tt gives
ratios from 9.94 to 10.46 at 175.4 to 179.1 degrees.

A smaller ratio buys transconductance cheaply, because gmA's current is
worth |Av|, about 7.8, times as much as gmB's. We did not take it, because
the worst corner already gives 34.02 mS (``sf_hot``, sign-off) against the
30 mS limit and the
inverter's second-order distortion, which cancels with its noise, would then
reach the output and set the IIP2.

Bias
----

``lna_bias`` holds an NMOS beta multiplier (``Xref``, 40 um at L = 1 um, and
a multiplier eight times its size over a res_high_po_1p41 of 32.5 um), which
runs in moderate inversion at 9.4 uA at tt, so its current follows roughly
T/R. Its start-up device lets go once the reference passes about half its
final current.

The inverter current is held by a loop. A replica of two inverter PMOS
fingers at the inverter's own V_SD is compared with a target current made of
a PTAT share from the beta multiplier and a V_GS/R share, which flattens it
over temperature, and an error amplifier drives ``pb_inv``. The inverter
carries 1.69 mA at tt, 1.40 mA at ``ss_cold``, 2.19 mA at ``ff_hot``,
1.61 mA at ``sf_hot`` and 1.89 mA at ``fs_cold`` (sim, dc bench operating
point). Transconductance then stays between 34.02 mS (``sf_hot``) and
39.63 mS (``fs_cold``) over the five corners (sign-off).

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

The whole IP draws 14.68 mW at tt (sign-off, ``function``), of which the
bias takes about 0.26 mA. Over ten mismatch samples at tt the power spreads from
13.4 to 15.2 mW (``--samples 10``), mostly through the inverter replica's
mismatch. The power limit is judged at the nominal tt point only.

Start-up
--------

The ``function`` bench starts the IP twice: from a 10 us supply ramp, and
with vdd already up and every bias node held off. ``startup_us`` is the
slower of the two, each timed from vdd at 90 percent until the supply current
is within 2 percent and ``ip`` and ``in`` within 50 mV of their settled
values, and ``startup_held_us`` is the held start alone. The held start is
the slower one at every corner, 6.13 us at worst (``ff_hot_high_passives``),
and 7.04 us at worst at the ends of the supply and temperature ranges
(``ff_hot_high_passives`` at 1.62 V and -30 C, sign-off). Its first 2 us go
to recharging ``rfin`` and the 100 pF DC block through the inverter and Rf,
and the rest to the output loops.

