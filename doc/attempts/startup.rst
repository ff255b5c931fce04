Start-up attempts
=================

The limit is 10 us from vdd at 90 percent to settled supply current and
``ip`` and ``in`` within 50 mV of their settled levels, for the ramped and the
held start at every corner.

Attempt 1: first bias on the revised core
-----------------------------------------

Scratch copy of the function bench with ``ip`` and ``in`` saved: the held start
settled in 10.7 us at tt, 19.5 us at ss_cold and 15.1 us at sf_hot. The
ramped start at ss_cold ended its window with ``ip`` 467 mV below vset. The
inverter loop needed about 3 us to pull ``pb_inv`` down, because ``rfin`` charges
through the PMOS gate coupling capacitors and the 9 uA error amplifier could
not hold ``pb_inv`` against that current. Each output amplifier then slewed its
output at about 0.07 V/us.

Attempt 2: faster inverter loop, degenerated output amplifiers
--------------------------------------------------------------

What changed: inverter loop tail 28 uA, output amplifiers with 2.3 uA per
side, 140 kohm between the sources and a 16 kohm zero resistor in series with
the 40 pF capacitor.

Figures, ``signoff sim signoff/lna.toml function --samples 0`` (supply current
only): 7.65 us at tt, 10.2 us at ss_cold, 11.3 us at sf_hot, 5.0 us at
ff_hot. With ``ip`` and ``in`` included (scratch bench), the held start took
10.1 us at tt, 13.3 us at ss_cold and 14.8 us at sf_hot. The inverter
current now settles within about 1.5 us, and the rest is the output
amplifier slewing ``a_ret`` up from about 0.3 V at 2.3 uA into 40 pF.

Attempt 3: twice the amplifier current, degenerated load, wider floor
---------------------------------------------------------------------

What changed from attempt 2: 4.7 uA per side, 40 kohm in each load source,
floor follower W = 4 um, L = 1 um.

Figures, scratch bench: held start 7.5 us at tt, 9.2 us at ss_cold and
10.2 us at sf_hot, but ``ip`` and ``in`` settled 65 mV (tt) to 214 mV (sf_hot)
below vset, because the load resistors left the input device on the mirror
side in triode at 1.62 V. Not adopted.

Attempt 4: slew boost with a dead zone
--------------------------------------

What changed: each output loop has a second pair (lvt PMOS, W = 32 um,
L = 1 um, one 4.7 uA tail finger) that compares its sense node with vlow,
a tap of the vset divider at 0.42 vdd. While the sense node sits below vlow
the pair's current, less a 1.2 uA bleed sink, is mirrored three times into
the amplifier's mirror diode, so the amplifier's output slews at about
0.25 V/us instead of 0.06 V/us. The bleed sink takes the pair's residual
current near vset, so the boost sink carries under 0.3 nA at the operating
point over every corner and the mismatch samples, and adds nothing to the
loop gain or the offset.

Figures, scratch bench with ``ip`` and ``in`` within 50 mV, held and ramped start:
6.2 and 3.9 us at tt, 8.3 and 5.8 us at ss_cold, 5.0 and 5.4 us at ff_hot,
7.5 and 4.8 us at sf_hot, 4.9 and 3.9 us at fs_cold. Five mismatch samples
at tt took 6.2 to 6.4 us held. ``signoff sim signoff/lna.toml function
--samples 0`` gave ``startup_us`` of 6.31 (tt), 8.29 (ss_cold), 5.19 (ff_hot),
7.78 (sf_hot) and 4.96 us (fs_cold). The target is met, but ss_cold and
sf_hot stay above the 7 us aim.

The remaining time at ss_cold is spent before the boost can act. For about
2.5 us the inverter carries little current, because ``rfin`` charging through
the inverter's coupling capacitors pulls the inverter PMOS gate about
0.14 V above ``pb_inv``, and the inverter loop amplifier does not pull
``pb_inv`` low enough to make up for it. ``ip`` sits at vdd during that time.

Attempt 5: regular-Vt boost pair, seven-finger boost sink
---------------------------------------------------------

What changed from attempt 4: the boost pairs are pfet_01v8 of the same
size, and each boost sink has seven fingers instead of three. The output
loop amplifiers' input pairs are nfet_01v8.

With the regular pair and three sink fingers, ``signoff sim signoff/lna.toml
function --samples 0`` gave ``startup_us`` of 6.58 (tt), 8.69 (ss_cold) and
8.34 us (sf_hot). Scratch held starts at ss_cold with the sink at five, seven
and ten fingers took 8.09, 7.92 and 7.85 us, and a second boost tail finger
with five sink fingers took 7.84 us for 17 uW more. Seven fingers cost no
current.

Figures, ``signoff sim signoff/lna.toml function --samples 0``:

======== ============ =================
Corner   startup_us   startup_held_us
======== ============ =================
tt       5.95         5.95
ss_cold  7.78         7.78
ff_hot   5.43         4.73
sf_hot   7.75         7.75
fs_cold  4.55         4.55
======== ============ =================

Five mismatch samples at tt (``--samples 5``) took 5.85 to 6.03 us. The
target is met everywhere, and ss_cold and sf_hot stay about 0.8 us above
the 7 us aim. The time from about 6 us on goes to the last 0.3 V of ``ip``,
which the amplifier closes at its small-signal rate after the boost has let
go.

Attempt 6: falling boost, 30 pF compensation
--------------------------------------------

At fast_high_passives (ff, 1.98 V, 110 C, resistors and capacitors high)
the ramped start drove `ip` down to 0.24 V at 6 us and then up to 1.42 V at
12 us, and `ip` still read 1.02 V at 19.9 us against 0.988 V at the
operating point. The 8.5 us of `startup_us` only held because the figure
takes the end of the window as its settled level. The rising boost acts
only below vlow, so nothing sped up the recovery from above.

What changed from attempt 5:

- The vset divider has a second tap, vhigh at 0.58 vdd.
- Each output loop has a falling boost. An nfet_01v8 pair (W = 32 um,
  L = 1 um, 4.6 uA tail) compares the sense node with vhigh. A PMOS mirror
  copies the current of the device on the sense side into a 1.2 uA bleed
  sink, and the excess is mirrored seven times into a sink that discharges
  the compensation capacitor.
- A diode-connected nfet_01v8 in series with that sink lets go once the
  capacitor node falls to one V_GS.
- The compensation capacitor is 30 pF instead of 40 pF, and the zero
  resistor is 23 um long instead of 17 um, so the zero stays near 250 kHz.

Figures, `signoff sim ... function --samples 0` and `signoff sim ... dc
--samples 0`, with `ip` and `in` taken as the mean of the last 1 us of the
ramped run against the dc bench:

===================== ======== ======== ============ ============
Corner                ramp us  held us  ip - dc, mV  in - dc, mV
===================== ======== ======== ============ ============
tt                    3.44     5.52     +0.03        -0.07
ss_cold               4.49     7.23     -0.06        -0.21
ff_hot                2.66     4.34     +0.05        -0.05
sf_hot                4.75     7.22     +0.64        -0.96
fs_cold               2.62     4.27     -0.01        -0.01
slow_cold             3.67     5.75     -0.01        -0.02
fast_hot_low_supply   3.06     4.61     +0.10        -0.10
slow_low_passives     2.86     4.45     -0.01        -0.01
fast_high_passives    4.69     7.20     +2.33        -2.59
===================== ======== ======== ============ ============

At fast_high_passives `ip` now peaks at 1.35 V at 10.6 us and is within
50 mV of its operating point 3.9 us after vdd crosses 90 percent. Ten
mismatch samples at tt took 5.40 to 5.65 us, and each sample ended within
0.1 mV of its own dc level. The boost sinks carry under 2 pA at 27 C and
under 0.35 nA at 110 C at the operating point, which is their channel
leakage, over the corners and 16 mismatch samples.

The slowest part left is the linear tail of loop b at
fast_high_passives. The rising boost lets go about 110 mV below vset at
1.98 V, and from there the loop closes at about 160 kHz of unity gain, so
`in` ends the window 2.6 mV below its dc level.

Attempt 7: no slew boosts, a linear amplifier
---------------------------------------------

At 1.98 V the held start never settled at tt and fs at 110 C and at ss at
both temperatures, because the loops fell into limit cycles of up to 1.1 V
(see the design failures). The boosts were the cause, so they had to go,
and the amplifier alone had to be fast enough.

What changed from attempt 6: both boosts of each loop and the vhigh and vlow
taps are gone. Each amplifier's tails are four times wider (9.4 uA each
side) and its input pair 32 um at L = 2 um, so the degenerated pair stays
linear over about 1.3 V of error instead of 0.35 V.

Figures, a scratch copy of the function bench (held start with the same
initial conditions, and a 10 us ramp with a 30 us window, settled as
``startup_us`` defines it) on the drawn core at every process corner with
vdd 1.62 and 1.98 V and -30 and 110 C, 48 runs: every run settled, with no
cycle left. The slowest held start took 8.65 us (``ff_hot_high_passives``,
1.62 V, -30 C) and the slowest ramp 6.09 us. The ``loops`` bench at
``ss_cold`` and 1.62 V read only 45.4 degrees for loop b, because the wider
input gate had lowered the pole of the sense node.

Attempt 8: smaller sense node, loop a on 22 pF
----------------------------------------------

What changed from attempt 7: tails 18.8 uA, input pair 32 um at L = 1 um,
220 kohm of degeneration, 0.8 pF sense filter, loads four times wider, and
loop a's capacitor 22 pF. Loop b keeps 30 pF, because its gate feed adds a
pole near 0.6 MHz that loop a does not have.

Figures, the same scratch runs at the slowest cases: 7.12 us for the held
start at ``ff_hot_high_passives``, 1.98 V, -30 C (8.62 us with 30 pF on
both loops). Loop b kept 55.0 degrees at ``ss_cold``. The level of ``ip``
and ``in`` over ten mismatch samples at tt
(``signoff sim signoff/lna.toml dc --corner tt --samples 10``) reached
62.9 mV against the 50 mV row, so this version was dropped (design
failures, "Level error from the amplifier's linear range").

Attempt 9: 9.1 uA tails at L = 2 um, 18 and 25 pF
-------------------------------------------------

What changed from attempt 8: tails 50 um at L = 2 um (9.1 uA), loads 16 um
at L = 6 um, 150 kohm of degeneration (linear over about 1.3 V of error),
and 18 pF on loop a and 25 pF on loop b.

Figures:

- The 48 scratch runs: every run settled. The slowest held start took
  7.02 us (``ff_hot_high_passives``, 1.62 V, -30 C) and the slowest ramp
  5.19 us (``ff_hot_high_passives``, 1.98 V, 110 C).
- ``signoff sim signoff/lna.toml supply_step --corner C`` at the six
  corners: 2.23 to 4.82 us, slowest at ``ff_hot_high_passives``.
- ``signoff sim signoff/lna.toml loops --corner C --at vdd=1.62,1.98``:
  loop a at least 56.5 degrees and loop b at least 56.2 degrees, both at
  ``ss_cold``, the inverter loop at least 103.2 degrees.
- ``signoff sim signoff/lna.toml dc --corner tt --samples 10``: the level
  error reached 31.3 mV over the samples, and 25.2 mV without mismatch at
  ``ff_hot`` with 1.62 V.

Attempt 10: balanced amplifier loads
------------------------------------

The first full sign-off run of attempt 9 lost one sample of the
``iip2_diag_mismatch`` row (design failures, "A mismatch sample moved onto
its gm2 null"). The loads of attempt 9 (W/L 2.7 at 9.1 uA) held the mirror
node at 0.44 V against 1.08 V on the amplifier output at tt, so the two
halves of the pair ran at very different V_DS and the outputs settled 12 mV
below vset.

What changed from attempt 9: loads 32 um at L = 3 um (W/L 10.7), which lifts
the mirror node to about 0.6 V.

Figures:

- The 48 scratch runs: every run settled, the slowest held start in
  7.04 us (``ff_hot_high_passives``, 1.62 V, -30 C) and the slowest ramp in
  5.25 us.
- ``supply_step`` at the six corners: 2.24 to 4.84 us.
- ``loops`` at both supply ends: at least 57.3 degrees (loop b at
  ``ss_cold``, 1.98 V).
- ``dc`` at the six corners and both supply ends: a level error of at most
  11.9 mV (``ff_hot``, 1.62 V), and at most 30.0 mV over ten mismatch
  samples at tt.

These runs used the netlist of commit 2983bf3. The sign-off figures of this version are
in the results table of the README.
