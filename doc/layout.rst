Layout of the core
==================

``layout/lna_core.tcl`` draws ``lna_core`` in Magic with the kit's device
generators. ``make layout`` runs it in ``build/layout`` and writes
``lna_core.gds``. The core is 254.6 by 236.4 um, 60,187 um^2 as the sign-off
measures it (``lna_core.area_um2`` in ``report.json`` of ``signoff run
signoff/lna_core.toml --only drc,lvs`` on commit 121191d). The picture is
written by ``make layout-png`` (``doc/layout_png.py``).

.. image:: lna_core_layout.png

Floorplan
---------

The core has three cells, each drawn by one procedure:

* ``lna_sw`` (``layout/lna_sw.tcl``) at the bottom: the two switches beside
  the centre line, each under a 4 by 3 array of 28.8 um MIM squares (20 pF,
  ``cap_mim_m3_1``, met3 and met4). The right half is the mirror image of the
  left, so ``outp`` and ``outn``, ``lop`` and ``lon`` run alike to the bottom
  edge. Each side's bottom plates form one met3 sheet tied to the switch
  sources, and the top plates come out on a met4 strip along the top edge.
* ``lna_row`` (``layout/lna_row.tcl``) above it: the inverter and the matched
  row in one set of wells and rings, with the bank of stage coupling
  capacitors above the devices.
* the resistor array (``lna_res`` in ``layout/lna_core.tcl``) to the right
  of the row, with a channel of met3 columns between the two.

The gap between ``lna_sw`` and ``lna_row`` carries ``rfin`` on met3 from the
left edge to the channel, and ``ip`` on met4 to its sense resistor. Each
stage output drops straight down to the top-plate strip of its own half of
``lna_sw``: ``ip`` between the columns left of gmA's first half, ``in``
between the columns right of its second.

The sizes that may still move are set once each: the column kinds, the
fingers of each device row and the inverter's unit and finger counts at the
top of ``layout/lna_row.tcl``, the count and size of every stage's coupling
capacitors in ``coupling_caps`` there, and the Rf strip length in
``draw_lna_res``. The row's width, the capacitor bank, the gate drops, the
channel and the resistor array's place follow from them.

Matching
--------

The four device rows (NMOS, NMOS cascode, PMOS cascode, PMOS) hold 14
columns on one 11.4 um pitch, in the order D B B B B A B B A B B B B D: ten
gmB units (B), gmA's two half units (A) and a dummy unit (D) at each end.
Each A column holds one half stack of its own (P 55 um, PC 35 um, NC 20 um,
N 10 um, all in 5 um fingers), so both halves have their own cascode nodes
and share ``x``, ``xa_gp``, ``vcasn``, ``vcasp`` and ``ip``.

The centroids were read from the drawn coordinates, in the ``use`` lines of
Magic's extraction of the GDS (``build/layout/lna_row.ext`` after ``make
extract`` on commit 121191d), by averaging the x translation of the
instances of each stage and device row. Every generated device is symmetric about its
origin, so the translation of each ``b*`` and ``a*`` instance is its
centre. In each of the four device rows the ten gmB devices and the two gmA
devices both average to x = 126.4 um in ``lna_row`` (130.4 um in
``lna_core``), the middle of the 14 columns, with no offset on the 5 nm grid.
The same follows from the placement: column k is centred at
46.6 + 11.4 (k + 0.5) um, the B columns 1 to 4, 6, 7 and 9 to 12 average
k = 6.5, and the A columns 5 and 8 do too. A linear gradient along the row
therefore moves gmA and gmB alike to first order. Commit 012637b gave each gmA PMOS
half an eleventh finger, and the generator keeps each device centred on its
origin, so the centres and both centroids are unchanged.

The inverter stands left of the matched row: the 80-finger PMOS XM5 in the
PMOS row and the four NMOS units XM1 to XM4 in the input row, each group
with a dummy on both sides. Dummies have every terminal on their rail and
are left out of the extracted netlist.

The resistor array holds Rf (four 1p41 strips), the three gate feeds and the
two sense resistors (0p35 strips), each group with a dummy strip at both
ends tied to vss. The groups stand on one baseline in their own guard rings.

Coupling capacitors
-------------------

The stage coupling capacitors are ``cap_mim_m3_1`` in a bank 2 um above the
row's top rail, over field only. Each stage's capacitors stand in stacks of
two and their met3 bottom plates, the PMOS gate node, are joined into one
sheet by filling the gaps between them:

* the inverter's four 30 um squares at the left, on ``xinv_gp``,
* gmB's six 29.4 um squares beside them, on ``xb_gp``,
* gmA's 26.1 by 30 um plate at the right end, on ``xa_gp``, drawn mirrored
  so that its bottom-plate via strip is on its left.

A KLayout count on the GDS of commit 121191d finds no met1, met2, li1, poly,
diffusion, tap or n-well under the three sheets. Each sheet reaches its gate
track by 0.4 um met3 drops down gaps between two unit columns, then via2 and
via1: one for the inverter (left of column 0), three for gmB and one for gmA
(left of the last column). The drops cross 3.5 um^2 of met1 and 3.2 um^2 of
met2 in all.

The top plates of the inverter and gmB are joined by a 2 um met4 strip up
each stack to a 1.5 um met4 bus along the top of the bank, which comes down
the left edge as a 1.5 um riser to the ``rfin`` island of ``lna_row``. The
bus and the riser lie over field, clear of every bottom plate. gmA's top
plate is ``x``: a 1 um met4 riser comes up the right edge of the row from
the ``x`` stub and enters the plate from the right.

Extracted capacitance of the input and gate nodes, from the merged netlist of
``make extract`` on commit 121191d, against the previous drawing with the
coupling on the met4/met5 MIM over the row (``make extract`` on commit
528179e, whose layout scripts still drew that design). "Besides the
coupling" counts every capacitor of the net except those to the other plate
of its own coupling capacitors. Magic also extracts the met4-to-met3 overlap over each
MIM as a capacitor beside the device, about 4.5 % of the coupling in every
stage (471 fF between ``rfin`` and ``xb_gp``, 328 fF to ``xinv_gp``, 69 fF
between ``x`` and ``xa_gp``):

.. list-table::
   :header-rows: 1

   * - Net
     - Besides the coupling, fF
     - Largest parts, fF
     - Previous drawing, fF
   * - ``rfin``
     - 119
     - vss 99, ``x`` 6
     - 122
   * - ``x``
     - 148
     - vdd 82, vss 38, ``xinv_gp`` 11
     - 130
   * - ``xinv_gp``
     - 137
     - vss 56, vdd 43
     - 192
   * - ``xa_gp``
     - 56
     - vdd 16, vss 15, cascode nodes 11
     - 68
   * - ``xb_gp``
     - 232
     - vdd 98, vss 75, cascode nodes 47
     - 360

The vss part of each gate node is mostly its sheet's capacitance to the
substrate (12.4 aF/um^2, 64 fF for gmB's 5,186 um^2, then the edges). The
vdd and cascode parts come mostly from the devices themselves (gate fingers
beside their source and drain strips, poly and gate bars over the n-well)
and from the gate tracks. ``x`` gained with the larger inverter PMOS.

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - ``rfin``
     - met3
     - left
   * - ``outp``, ``outn``, ``lop``, ``lon``, ``vss``
     - met2
     - bottom
   * - ``vdd``
     - met2
     - top of the row, under the capacitor bank
   * - ``vcasn``, ``vcasp``, ``pb_inv``, ``pb_a``, ``pb_b``, ``sense_a``, ``sense_b``
     - met2
     - right

The top cell also names the inner nets that benches reach: ``x``, ``ip``,
``in``, ``xinv_gp``, ``xa_gp``, ``xb_gp``, ``xsw_swp`` and ``xsw_swn``.

Extraction and sign-off
-----------------------

Only capacitance is extracted. Magic writes one transistor per finger, 866 in
all. ``make extract`` runs Magic's flat extraction on the GDS
(``layout/extract.tcl``) and ``layout/merge_fingers.py`` merges the fingers of
each drawn device back into one transistor of nf fingers, summing the
diffusion areas per net and leaving out the dummies. Every capacitor is kept.
``signoff/lna.toml`` gives the result to the sign-off through the core's
``extracted`` key, and the sign-off matches it against the schematic before
each run. The sign-off's table then says "met on the schematic" for rows run
on it, although the figures are those of the drawn core: S11 at tt reads
-15.16 dB there and -19.74 dB with ``--schematic`` (``make extraction-compare`` on commit
012637b).

``signoff/lna_core.toml`` lists the drawn core alone: both DRC decks, LVS and
the locked ``core_gm`` row on the sign-off's own extraction, one transistor
per finger. Its planted fault, ``tests/faults/gmb_unit_as_dummy.patch``,
marks the ninth gmB column as a dummy in the row's list of column kinds, and
LVS refuses it (``signoff run signoff/lna_core.toml --only drc,lvs`` in a
patched copy of commit 121191d: 25 NMOS and 23 PMOS in the layout against 27
and 25, parallel ones counted as one, and DRC still clean).

Run time
--------

One run of each bench at tt, one ngspice thread, wall time of ``signoff sim``
on this machine, measured on the previous drawing:

.. list-table::
   :header-rows: 1

   * - Netlist of ``lna_core``
     - ``function``
     - ``iip2``
   * - schematic
     - 25 s
     - 27 s
   * - extracted, fingers merged
     - 36 s
     - 35 s
   * - extracted, one transistor per finger
     - 431 s
     - 414 s

With one transistor per finger, the 16 ``function`` runs and 48 ``iip2`` and
``iip2_diag`` runs of a sign-off alone come to about 27,000 s of simulation,
56 minutes on 8 cores, so we sign off on the merged extraction. The whole
CI with it (``.ci/run``, both configurations, the planted faults and the
pytest suite) took 526 s on commit 092d784 and 485 s on bb7b964 on this
8-core machine.

Schematic against extracted
---------------------------

``make extraction-compare`` on commit 012637b runs ``ac`` and ``noise`` at
every corner, once on the drawn core and once on the schematic, which has
no wire loads:

.. list-table::
   :header-rows: 1

   * - Corner
     - gm, mS, schematic
     - gm, mS, extracted
     - S11, dB, schematic
     - S11, dB, extracted
     - NF, dB, schematic
     - NF, dB, extracted
   * - tt
     - 37.29
     - 36.72
     - -19.74
     - -15.16
     - 2.29
     - 2.44
   * - ss_cold
     - 36.41
     - 35.40
     - -17.89
     - -12.87
     - 1.90
     - 2.06
   * - ff_hot
     - 35.69
     - 35.37
     - -19.14
     - -16.80
     - 2.94
     - 3.08
   * - sf_hot
     - 35.01
     - 33.88
     - -15.17
     - -10.68
     - 2.85
     - 3.09
   * - fs_cold
     - 38.95
     - 38.72
     - -16.66
     - -18.44
     - 1.95
     - 2.04
   * - ff_hot_high_passives
     - 35.05
     - 33.97
     - -16.38
     - -11.44
     - 2.87
     - 3.10

S11 still loses the most, 4.5 dB at ``sf_hot``, where the previous drawing
(coupling over the row, eleven gmB units) read -8.28 dB extracted. The
extraction costs 0.2 to 1.1 mS of gm and up to 0.24 dB of NF.

gmA's g2 null has moved with the new gate-node loads. ``iip2_diag`` on the
drawn core of commit 121191d reads +22.5 dBm at tt, +26.8 dBm at ``ff_hot``,
+26.7 dBm at ``sf_hot``, +24.7 dBm at ``fs_cold`` and +9.3 dBm at
``ff_hot_high_passives``, under its 10 dBm limit. At ``ss_cold`` the second
harmonic rises 12.2 and 13.0 dB per 6 dB, outside the bench's square-law
window, so that corner has no value. The schematic of the same commit has
no value at tt, ``ss_cold``, ``sf_hot`` or ``ff_hot_high_passives`` for the
same reason. In scratch copies of the ``ff_hot_high_passives`` run, the
56 fF on ``xa_gp`` besides its coupling removed, halved or doubled gave
+11.1, +10.1 and +8.1 dBm, while ``xb_gp``'s removed or raised by half moved
it by 0.15 dB at most. ``ss_cold`` stayed without a value with ``xa_gp``'s
removed or halved.
gmA's coupling against its gate load is therefore what sets this row. The
sizing then widened each gmA PMOS half to 55 um in eleven fingers (design
notes). On that drawing ``signoff sim signoff/lna.toml iip2_diag --samples 0``
at the six corners reads +11.73 dBm at worst (``ff_hot_high_passives``) and
+18.97 dBm at ``ss_cold``, every corner in the square-law window, and ``ac``
reads S11 -10.68 dB and gm 33.89 mS at worst (``sf_hot``).

Pad and ESD allowance
---------------------

The chip's pad and ESD structure load ``rfin`` beside the IP. ``make
pad-allowance`` runs ``benches/pad_allowance.sp``, the ``ac`` and ``noise``
benches in one deck with a capacitor ``c_pad`` from ``rfin`` to vss after the
input probe, on the drawn core at the six corners of ``signoff/lna.toml``.
S11, gm and NF are those of the chip input with the pad. A second probe
between the capacitor and ``rfin`` gives the IP's own input capacitance,
Im(Y_in)/omega at 960 MHz, and the deck also prints the DC level of ``rfin``.

On commit 542106d, with the previous drawing, worst over the six corners.
The sweep has not been rerun on the current one:

.. list-table::
   :header-rows: 1

   * - c_pad
     - S11, worst, dB
     - gm, least, mS
     - NF, worst, dB
   * - 0
     - -8.285 (``sf_hot``)
     - 34.02 (``sf_hot``)
     - 3.218 (``ff_hot_high_passives``)
   * - 50 fF
     - -8.155 (``sf_hot``)
     - 33.97 (``sf_hot``)
     - 3.242 (``ff_hot_high_passives``)
   * - 100 fF
     - -8.027 (``sf_hot``)
     - 33.92 (``sf_hot``)
     - 3.266 (``ff_hot_high_passives``)
   * - 125 fF
     - -7.964 (``sf_hot``)
     - 33.90 (``sf_hot``)
     - 3.278 (``ff_hot_high_passives``)
   * - 200 fF
     - -7.775 (``sf_hot``)
     - 33.82 (``sf_hot``)
     - 3.316 (``ff_hot_high_passives``)
   * - 0.5 pF
     - -7.054 (``sf_hot``)
     - 33.48 (``sf_hot``)
     - 3.477 (``ff_hot_high_passives``)
   * - 1 pF
     - -5.991 (``sf_hot``)
     - 32.82 (``sf_hot``)
     - 3.775 (``ff_hot_high_passives``)
   * - 2 pF
     - -4.362 (``sf_hot``)
     - 31.23 (``sf_hot``)
     - 4.453 (``ff_hot_high_passives``)

The sweep also ran at 25, 75 and 150 fF. Every limit holds at every corner
up to 100 fF, and the first miss is S11 at 125 fF at ``sf_hot``. The pad and
ESD structure may therefore add at most 0.1 pF. S11 sets the allowance alone,
at about 2.6 dB per pF. gm stays above 30 mS up to 2 pF, and NF passes 4 dB
between 1 and 2 pF.

The IP alone, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input capacitance at 960 MHz, pF
     - DC level of ``rfin``, V
   * - tt
     - 1.363
     - 0.874
   * - ss_cold
     - 1.465
     - 0.883
   * - ff_hot
     - 1.327
     - 0.880
   * - sf_hot
     - 1.536
     - 0.819
   * - fs_cold
     - 1.218
     - 0.932
   * - ff_hot_high_passives
     - 1.501
     - 0.840

At c_pad = 0 the deck gives the ``ac`` and ``noise`` figures of the README's
results table to the last printed digit, and the capacitance behind the
first probe exceeds the IP's own by c_pad at every point. The capacitor stands for
the pad alone, lossless and linear. The resistance and junction
nonlinearity of a real ESD structure are not in this run.

Magic traps
-----------

* A DRC check in the same Magic session before ``extract all`` dropped every
  resistor from the extraction of the GDS, so ``layout/extract.tcl`` runs in a
  session of its own.
* The met3/met4 MIM generator draws at most 30 um a side, so the 50 um and
  36 um squares of the schematic became twelve 28.8 um and six 29.4 um
  squares of the same total.
* Magic exits with status 0 when the script fails to parse, so ``make layout``
  also looks for the error in its log and for the GDS.
* The MIM generator's met3 is w + 1.86 by l + 0.4 um, with capm 0.2 um in
  from its lower left corner and the bottom-plate via strip on its right.
  ``row_cap`` places a capacitor by that corner, and the bank is laid out from
  those sizes.
