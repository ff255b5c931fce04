Design failures
===============

Each note gives what failed, its cause and the fix. The figures come from
single .ac runs at tt (1.8 V, 27 C) of the core with its PMOS gates held by
fixed bias voltages, before the bias block existed.

Input match too weak with 0.15 um devices
-----------------------------------------

The first sizing used L = 0.15 um for every NMOS unit and for the inverter
PMOS. S11 reached -8.5 dB at 960 MHz against the -8 dB limit, and the real
part of the input admittance corresponded to about 78 ohm. The inverter's
output resistance was only about 300 ohm because both of its devices lose
much of their output resistance to DIBL at minimum length, and the input
resistance of a resistive-feedback inverter rises as (Rf + r_o)/(1 + g_m r_o)
when r_o falls.

We moved the NMOS unit and the inverter PMOS to L = 0.18 um. The same run
then gave S11 of -13.7 dB at 960 MHz and 52 mS of transconductance for the
same currents.

Feedback resistor 40 percent high
---------------------------------

A res_high_po_1p41 of L = 1.8 um was meant as about 500 ohm and measured
692 ohm in a DC run, because the end contacts add to the 325 ohm/sq body.
With Rf at 692 ohm the cancelling ratio 1 + Rf/Rs is about 15, not the 11
that the unit counts set. L = 1.0 um gives 508 ohm at tt.

gmB cascode node near triode
----------------------------

With vcasn at 1.15 V the node between the gmB NMOS and its cascode sat at
0.29 V, so the eleven gmB units ran at a lower V_DS than the gmA unit and
carried 0.25 mA each against 0.33 mA for gmA. The cascode's V_GS, raised by
body effect, had been underestimated. vcasn at 1.3 V lifts that node to
about 0.44 V.

Source and drain resistance of the kit's symbols
------------------------------------------------

The kit's xschem symbols write nrd and nrs as 0.29/W, which adds about 3 ohm
in the source of each unit. Against the hand-written first cut, which had
none, this cost 1.8 mS of transconductance and 0.1 dB of noise figure at tt.
We kept the kit's values, so that the bias replicas drawn from the same
symbols match the core. Magic's extraction writes none, so the model's own
default applies after layout.

Second-order distortion of the first cut
----------------------------------------

A single -40 dBm tone at 729 MHz on the first cut (NMOS unit of 45 um at
L = 0.18 um, 55 um PMOS unit) gave a second harmonic of i_d only 36 dB below
the fundamental, which puts IIP2 near -10 dBm. The gmA output alone carried
7.9 uA of second harmonic against 220 uA of fundamental. Its NMOS sat close
to weak inversion at 0.77 V of V_GS, where g2/g1 is large, and the 0.15 um
PMOS is velocity saturated, so its g2 was far too small to cancel the NMOS's.
Widening the PMOS alone would have needed about 300 um for gmA and several
millimetres for gmB, far beyond the input capacitance budget.

We shrank the NMOS unit to 20 um (four 5 um fingers), which lifts the common
V_GS to about 0.85 V, and sized the gmA PMOS at 100 um for the g2 null. The
same single-tone run then put the second harmonic of i_d 57 dB below the
fundamental (IIP2 near +18 dBm from g1 and g2 alone), with 36 mS of
transconductance and S11 of -18 dB at 960 MHz. The gmB PMOS unit became
70 um. The price is about 1 mA more supply current for the same gm.

Switch distortion at ss_cold
----------------------------

With the output coupling capacitors in place, a 400 um switch gave IIP2 of
+3.9 dBm at ss_cold in a single-tone transient of the core with each switch
held off V_DS = 0 by a DC current, against +29 dBm at tt. At ss, 1.62 V and
-30 C body effect leaves the switch about 0.1 to 0.14 V of overdrive, so its
on-resistance carries a large square term in V_DS. The stage output node
swings with that voltage and its capacitance takes a nonlinear share of the
current. With the switch replaced by its 8.3 ohm on-resistance the same run
read +17.4 dBm, which located the cause.

We widened each switch to 800 um (4.1 ohm at ss_cold). The run then read
+19.7 dBm at ss_cold, for 1.2 mS less transconductance at 960 MHz. These
scratch runs lacked the kit's compatibility mode (see the last note), so
their figures compare the two switches and nothing more.

Bench stand-in adding noise
---------------------------

The scratch bench first fed its reference V_GS straight into the ideal
source that stands in for the inverter's bias loop. The reference device's
channel noise then reached the PMOS gate, and NF read 3.6 dB at tt instead
of 2.5 dB. Every stand-in now takes its inputs through a 1 s low-pass, and
``.noise`` lists no bench device among the largest contributors.

Bias replicas after the core revision
-------------------------------------

The first bias, sized for a four-unit inverter with a 70 um PMOS unit, drove
the revised core at 2.16 mA of inverter current and 17.9 mW at tt, over the
16 mW limit. Over ten mismatch samples at tt the same bias spread the
inverter current from 1.63 to 2.68 mA, because its replica was one 5 um
PMOS finger against a 1.33 um NMOS diode. The trim sink of each output loop
covered about 20 percent of the diode current, and one sample drove loop b
to its rail.

We made the inverter replica two PMOS fingers (1/30) compared through NMOS
diodes of W/L 8 at L = 1 um, widened the reference resistor to 1.41 um, set
the inverter current to 1.68 mA, and gave each trim sink about half the
diode current. The spread over the same ten samples fell to 1.44 to
1.79 mA, and ``ip`` and ``in`` stayed within 21 mV of vset.

Output loop amplifier offset
----------------------------

With 140 kohm between the sources of the loop amplifier's input pair, a
mismatch of the PMOS mirror load appears at the input divided by only about
6 uS, so a W = 4 um, L = 2 um load gave up to 39 mV of offset at tt. At
sf_hot, a load of W/L 1 needed 1.23 V of V_SG at 1.62 V and pushed the input
device on the mirror side into triode, which added 21 mV of systematic
offset. A W = 8 um, L = 3 um load at 2.3 uA per side brought both below
25 mV.

Floor of the loop outputs
-------------------------

A floor follower as wide as its own bias copy (W = 4 um, L = 1 um) held
``a_ret`` above the level that one mismatch sample needed, and ``ip`` sat 102 mV
above vset. The floor follower is now W = 1 um, L = 4 um, which keeps it
off at the operating point at every corner but leaves the amplifier to slew
``a_ret`` from about 0.3 V at start-up.

Boost threshold too close to vset
---------------------------------

The first slew boost steered its tail into the amplifier's mirror diode
whenever the sense node was below vlow, with no dead zone. With vlow at
vdd/3 and the pair in moderate inversion, the pair still passed 20 to 70 nA
at the operating point, and ``ip`` moved 4 mV at tt and 8 mV at sf_hot. Moving
vlow closer to vset, which the start-up needs, would have made this worse.
An NMOS pair in the same place starved its tail at ss_cold and gave only
1.6 uA of boost.

We made the pair a wide lvt PMOS pair, raised vlow to 0.42 vdd, and added a
bleed sink of 1.2 uA at the pair's output, so the boost mirror stays off
until the pair's current passes the bleed. The boost sink then carries
under 0.3 nA at the operating point.

Inverter current low at ss_cold
-------------------------------

The inverter loop's target was a PTAT copy of the beta multiplier's current,
so the inverter current followed about T/R and fell to 1.25 mA at ss_cold
against 1.35 mA that IIP2 needs there. Raising it uniformly would have put
the power at tt over 14.5 mW.

A res_high_po_1p41 of L = 126 um from the replica diode node to vss now adds
a V_GS/R share (about 22 uA of 56 uA at tt), and the target source has 7
fingers instead of 12. The inverter current reads 1.66 (tt), 1.38
(ss_cold), 2.15 (ff_hot), 1.58 (sf_hot) and 1.85 mA (fs_cold).

The 1.35 mA need came from scratch runs without the kit's compatibility
mode. With it, ``iip2_diag`` at ss_cold stays above +18 dBm from 1.13 to
1.73 mA of inverter current, so the share now serves the flatness of gm
over temperature, not IIP2.

PMOS cascode margin at sf_hot
-----------------------------

With the stage current flatter over temperature, ``vcasp`` at sf_hot fell to
0.13 V and left the PMOS cascode 56 mV of V_DS - V_DSAT, while the PMOS
below it had 338 mV. The replica's drop resistor (casp_res) went from
L = 27 um to L = 21 um, which lifts ``vcasp`` by about 0.1 V. The smallest
margin of any stack device is now 121 mV (ss_cold, PMOS) nominal and 96 mV
over three sf_hot mismatch samples.

Low-threshold devices in the bias
---------------------------------

The third bias used nfet_01v8_lvt for the input pairs of both output loop
amplifiers and pfet_01v8_lvt for both slew-boost pairs, against the rule
that every device is nfet_01v8 or pfet_01v8. All eight are now regular-Vt
devices of the same size.

The amplifier pairs keep working at 1.62 V. At ss_cold each input device
runs in weak inversion at 1.55 uA with 0.67 V of V_GS, which leaves its tail
0.14 V of V_DS (0.12 V at ss, 1.62 V, -30 C with low resistors) against a
V_DSAT of 0.05 V. The level error fell slightly, to 5.9 mV at most over the
five corners and 6.5 mV over the crossings, and the phase margins moved by
under 1 degree.

The boost pairs did not. A regular pfet_01v8 needs about 1.1 V of V_SG at
ss_cold, so the pair's tail runs out of headroom once ``sense_a`` passes about
0.5 V, well below vlow (0.68 V), and the boost let go about 0.5 us earlier
than with the lvt pair. The held start took 8.69 us at ss_cold, 8.34 us at
sf_hot and 6.58 us at tt. A wider or shorter pair (W = 64 or 128 um,
L = 0.5 or 1 um) gained under 0.2 us, and vlow at 0.45 or 0.46 vdd gained
nothing. An NMOS boost pair, which sources its current into the amplifier
output through a PMOS mirror, gave only 4 uA at ss_cold because its tail
sat at 0.08 V, and took 9.9 us.

We kept the regular PMOS pair and widened the boost sink from three to
seven fingers, so the amplifier output slews about twice as fast while the
boost is on. The start-up time is back to 7.8 us at ss_cold and sf_hot.

Scratch decks without the kit's compatibility mode
--------------------------------------------------

The kit's ngspice start-up file sets ``ngbehavior=hsa``. With it, the
binned models choose the bin by the finger width W/nf, and without it by
the total width W, so every multi-finger device sits in another bin. In an
operating point at tt, an nfet_01v8 of four 5 um fingers at L = 0.18 um
carried 4.00 times the current of one finger with the setting and 3.91
times without it. Scratch decks copied from a ``signoff sim`` run and
started with plain ``ngspice -b`` in another folder lose the setting,
because it lives in the run's ``.spiceinit`` and not in the deck.

The ``iip2_diag`` deck at ss_cold read +12.5 dBm that way and +23.3 dBm with
the setting, and +24.1 against +28.0 dBm at tt. The PMOS unit sweep and the ss_cold current
floor of the third IIP2 attempt were both run without it.

A scratch deck now gets a copy of the run's ``.spiceinit`` beside it, and
``Compatibility modes selected: hs a`` is checked at the top of its log.

Output loops slow from above
----------------------------

At fast_high_passives the ramped start left `ip` 41 mV above its dc level
at the end of the 20 us window. During the ramp the inverter current had
not yet settled, so the gmA NMOS carried more than its final current, and
loop a drove `a_ret` up to 1.51 V to match it with the PMOS. Once the
inverter settled, `ip` rose to 1.42 V, where the PMOS stack leaves
saturation. The amplifier's 150 kohm degeneration keeps it linear over
about 0.35 V, so it brought `a_ret` back to 1.0 V at its small-signal rate
of under 0.1 V/us, and only the rising boost could slew.

We added a falling boost above vhigh = 0.58 vdd with its own bleed sink.
Its first version discharged the compensation capacitor without a limit.
In the held start `ip` sits at vdd for about 2 us while the inverter starts,
and the boost then discharged the capacitor to 0.03 V at ss_cold, against
0.33 V without it, although the floor still held `a_ret` at 0.22 V. The held start took 8.49 us at ss_cold, 8.11 us at
sf_hot and 8.31 us at fast_high_passives. A diode-connected device in
series with the boost sink now stops it at one V_GS. With the 40 pF
capacitor `in` still ended the ramped run 4.4 mV below its dc level at
fast_high_passives, because loop b reaches only 110 kHz of unity gain there.
The capacitor is now 30 pF, which lowers the smallest phase margin to 56
degrees (loop b at slow_cold, 71 degrees before).

Splitting the upper half of the vset divider for the vhigh tap moved vset
down by about 2 mV, because each half now has two resistors and the same
number of contact heads. The level error is unchanged.

Input match lost under the coupling plates
------------------------------------------

The first drawing put the coupling capacitors on the met3/met4 MIM over the
row, with their bottom plates on the PMOS gate nodes 0.4 um above the row's
met2 straps. The extraction gave ``xb_gp`` 0.59 pF and ``xinv_gp`` 0.32 pF to
vdd, vss and the stack nodes besides their coupling to ``rfin``. Through
10.5 and 7.2 pF of coupling nearly all of it loads the input, which rose to
1.8 pF at 960 MHz at tt, and the PMOS gates lost about 5 % of their drive.
``signoff sim signoff/lna.toml ac`` read S11 of -7.28 dB at ``sf_hot`` and
-7.61 dB at ``ff_hot_high_passives``, against the -8 dB limit, and gm fell to
32.4 mS at ``sf_hot``.

A scratch copy of that run with the gate-node capacitances other than the
coupling removed read -10.15 dB and 34.8 mS, and one with them scaled to 0.3
read -9.17 dB. We moved the coupling capacitors to the met4/met5 MIM, whose
bottom plate sits 1.7 um above met2, and joined their top plates on met5.
The gate nodes then carry 0.36 and 0.19 pF, and the same bench read -8.43 dB
and 33.8 mS at ``sf_hot``.

The schematic has since put every stage coupling on ``cap_mim_m3_1`` again,
and the layout now draws those capacitors in a bank above the row with
nothing under their bottom plates. The gate nodes carry 232 and 137 fF
besides their coupling, and ``ac`` reads -10.80 dB and 33.7 mS at
``sf_hot`` on commit 121191d.

Coupling bank rows too close
----------------------------

The first drawing of the coupling bank above the row left 1 um between its
two rows of ``cap_mim_m3_1``, with met3 joining the rows only beside each
bottom-plate via strip. Both DRC decks refused it: KLayout's capm.2b (1.2 um
between bottom plates), Magic's capm.11 (1.34 um from capm to the met3 of
another capacitor) and met3.3c (0.4 um beside wide met3, at the ends of the
joins). The rows are now 0.6 um apart and the gap is filled with met3 across
each stage's width, as in ``lna_sw``, so each stage's bottom plates are one
sheet. ``signoff run signoff/lna_core.toml --only drc,lvs`` passes on commit
121191d.

gmA's g2 null moved on the drawn core
-------------------------------------

On the drawn core ``iip2_diag`` read +9.2 dBm at ``ff_hot_high_passives``
(+10.9 on the schematic) and +13.0 dBm at ``ss_cold``. In scratch copies of
the ``ff_hot_high_passives`` run, removing the extracted capacitance of
``xa_gp`` alone gave +11.5 dBm, while removing that of ``xb_gp`` or
``xinv_gp`` moved it by 0.2 dB at most. The 59 fF on gmA's PMOS gate besides
its 0.94 pF coupling cut the PMOS drive by about 5 %, which moved the stage
off its g2 null. Raising the coupling in the copies gave +10.3, +11.2 and +12.1 dBm at
24, 26 and 28 um squares, and at tt +27.1 dBm for 28 um against +23.2 dBm for
30 um, which is past the null there.

gmA's coupling is now a 26.1 by 30 um plate (783 um^2, as a 28 um square),
since the generator draws at most 30 um a side, and it overhangs the row's
right edge. ``iip2_diag`` then reads +11.9 dBm at ``ff_hot_high_passives``,
+17.3 dBm at ``ss_cold`` and +28.6 dBm at tt.

Planted fault unmeasured on the drawn core
------------------------------------------

The planted fault ``gma_sense_on_input.patch`` changed only the schematic.
Once the sign-off simulated the drawn core, it refused the run, because the
extracted core no longer matched the schematic, and ``dc_level`` came out
unmeasured, which counts as no catch. The patch now moves the sense resistor
in the layout too, and its build extracts the core again. ``dc_level`` then
reads 706 mV at tt against the 50 mV limit.

Model bench fitted at one frequency
-----------------------------------

The first model bench asked ngspice for ``ac lin 2 600e6 960e6`` and got a
single point at 600 MHz, so the one-pole fit refused the run. The deck now
runs one ``.ac`` at each frequency into its own file, and the fit checks that
each file holds exactly its one point.

Model parameter file read by $sscanf
------------------------------------

Verilator's ``$sscanf`` with ``"%s = %f %s"`` returned -1, not 2, on a good
``name = value`` line, and it read ``1.2.3`` as 1.2. The model would have run
on a garbled value. It now splits each line at ``=`` and accepts a value
only if every character fits a decimal number with an optional exponent,
and the Verilator tests feed it seven kinds of wrong file.

Model noise figure from too few bins
------------------------------------

The model's own NF first averaged the output noise over the bins from 690
to 768 MHz of 32 windows and read 2.45 dB at tt against 2.34 dB from
``.noise`` at 729 MHz. Those 864 bins leave about 0.08 dB of scatter per
sigma. The average now covers every bin from 600 to 960 MHz, each divided by
the model's own ``|g1 H(f)|^2``, and reads 2.36 dB.


Output loops in limit cycles at 1.98 V
--------------------------------------

The ``function`` bench at every process with each end of the supply and
temperature ranges found four cases, all at 1.98 V, in which the output
loops never settled. At tt and 110 C the held start left ``ip`` swinging
from 0.60 to 1.39 V at about 2 MHz for the whole 20 us window
(``signoff sim signoff/lna.toml function --corner tt --at vdd=1.98 --at
temp=110``), and a supply step from 1.62 to 1.98 V at ``ss_cold`` left
``in`` swinging from 0.39 to 1.50 V. The loops' small-signal margins read
over 50 degrees in those cases.

The slew boosts caused it. Each boost was off within its dead zone and
steered a large current once the sense node crossed vhigh or vlow, so it
acted as a relay with a threshold. The sense filter, the gate feed and the
stage's output pole delay its effect by a fraction of a microsecond, and a
relay behind such a delay oscillates at the frequency where that delay
turns the phase by 180 degrees, whatever the small-signal margin says. At
1.98 V the thresholds lie 0.32 V from vset, so each swing overshot past the
other threshold.

We removed the boosts and the two divider taps. Each amplifier is now a
degenerated pair that stays linear over about 1.3 V of error and saturates
beyond it, with no threshold and no dead zone, and its capacitor is smaller
(18 pF for loop a, 25 pF for loop b), so the linear loop alone is fast
enough (start-up attempts 7 to 9, ``doc/stability.rst``).

Level error from the amplifier's linear range
---------------------------------------------

The first linear amplifier had 18.8 uA tails and 220 kohm of degeneration,
linear over about 4 V. Over ten mismatch samples at tt (``signoff sim
signoff/lna.toml dc --corner tt --samples 10``) the level of ``ip`` or
``in`` reached 62.9 mV from vset (sigma 18.2 mV) against the 50 mV row,
where the amplifier with boosts had reached 24 mV. A mismatch between the
two tail currents must flow through the degeneration resistor, so the input
offset is about half the relative tail mismatch times the linear range.
The range only needs to cover the largest error, so the tails are now
9.1 uA at L = 2 um with 150 kohm (about 1.3 V), and the same run reaches
30.0 mV (sigma 9.0 mV) with the loads of the next note.

A mismatch sample moved onto its gm2 null
-----------------------------------------

The first sign-off run with the linear amplifiers refused one of the 18
``iip2_diag_mismatch`` runs. Sample 5 at ``sf_hot`` read about +43.5 dBm
from the lower tones, but its second harmonic rose 13.2 dB per 6 dB, outside
the square-law window, so the row had no value there. The same sample had
read +37 dBm in the window before.

The amplifier's loads (W/L 2.7) then held the mirror node at 0.44 V against
1.08 V on the output, and the pair's set side ran at 0.19 V of V_DS. That
systematic offset put ``ip`` and ``in`` 12 mV below vset at tt and 25 mV at
``ff_hot`` with 1.62 V, and the lower stage outputs moved that sample's gm2
null onto its operating point. Loads at W/L 10.7 lift the mirror node to
about 0.6 V. The level error is now at most 11.9 mV over the corners and
both supply ends, and the six ``sf_hot`` samples of ``iip2_diag`` read +24.3
to +35.6 dBm, every one in the window (``signoff sim signoff/lna.toml
iip2_diag --corner sf_hot --samples 6`` with the netlist of commit 2983bf3).

gmA's g2 null lost with the stronger inverter
---------------------------------------------

With four inverter units, ten gmB units and gmA in two halves of 50 um PMOS,
``iip2_diag`` on the drawn core of commit 121191d read +9.3 dBm at
``ff_hot_high_passives`` and had no value at ``ss_cold``, where the second
harmonic rose 12.2 and 13.0 dB per 6 dB. gmA's own second-order term reaches
the output through the square of the inverter's gain, which grew with the
inverter's current. A 30 um square for gmA's coupling in a scratch copy gave
+10.0 dBm at ``ff_hot_high_passives`` but moved ``ss_cold`` further onto its
null (14.2 dB per 6 dB). The PMOS halves are now 55 um in eleven fingers,
which moves gmA's null itself. ``signoff sim signoff/lna.toml iip2_diag
--samples 0`` at the six corners on commit 012637b reads +11.73 dBm at
``ff_hot_high_passives`` and +18.97 dBm at ``ss_cold``, every corner in the
square-law window.

Planted model fault lost in the square-law window
-------------------------------------------------

The first CI run of commit 73605ef failed its ``faults`` check. The planted
fault drew the beta multiplier's degeneration resistor 42.5 um long instead
of 32.5 um, and on the ten-unit core it took the model bench's tones at
``ss_cold`` outside the square-law window that the model's g2 fit requires
(HD2 rising 12.30 and 13.35 dB per 6 dB). That run had no value, so the
``model_gm`` row counted as not measured rather than missed, although the
model read 28.8 mS at ``sf_hot`` and 29.0 mS at ``ff_hot_high_passives``.
The fault now draws 62.5 um, a slip of the same digit, and every corner of
the model bench reads a value under 30 mS (21.87 to 26.78 mS in the CI run
of commit ee69755).

Supply power over mismatch
--------------------------

The ``power_mismatch`` row (30 samples at tt) read 16.96 mW at sample 28 on
commit dacdaaa, against 14.80 mW nominal and the 16 mW limit. Every stage
current follows the inverter current. The bias sets it from a replica of two
inverter PMOS fingers compared with a target current in an error amplifier
of 4 um devices, and the gmA and gmB NMOS rest at the inverter's V_GS, so a
few millivolts of mismatch in that loop moved all three stages together. A
linear fit of the power to every device's threshold draw over 200 scratch
operating points put 0.50 of the 0.76 mW standard deviation on the replica
and most of the rest on the loop's small devices and the PMOS mirror diode
of the beta multiplier.

The replica is now eight fingers, and the loop's diodes, pair and PMOS
mirrors run at L = 4 um (power attempt 1). The same row reads 13.65 to
15.62 mW in the sign-off runs of commit b8d286c.
