Layout of the core
==================

``layout/lna_core.tcl`` draws ``lna_core`` in Magic with the kit's device
generators. ``make layout`` runs it in ``build/layout`` and writes
``lna_core.gds``. The core is 250 by 175 um (43,775 um^2 as the sign-off
measures it). The picture is written by ``make layout-png``
(``doc/layout_png.py``).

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
* ``lna_row`` (``layout/lna_row.tcl``) above it: the matched row and the
  inverter, with the coupling capacitors over them.
* the resistor array (``lna_res`` in ``layout/lna_core.tcl``) to the right of
  the row, with a channel of met3 columns between the two.

The gap between ``lna_sw`` and ``lna_row`` carries ``rfin`` on met3 from the
left edge to the channel, and ``ip`` on met4 to its sense resistor. Each
stage output drops straight down to the top-plate strip of its own half of
``lna_sw``.

Matching
--------

The four device rows (NMOS, NMOS cascode, PMOS cascode, PMOS) hold 14
columns on one 11.4 um pitch, in the order D B B B B B A B B B B B B D: the
gmA unit (A) in the middle of the eleven gmB units (B), with a dummy unit (D)
at each end. The gmB centroid lies 0.55 column (6.3 um) from the gmA unit,
so a linear gradient of 1 % per 100 um moves the ratio by about 0.06 %. The
inverter's PMOS and its three NMOS units sit at the left end, each with a
dummy on both sides. Dummies have every terminal on their rail and are left
out of the extracted netlist.

The resistor array holds Rf (four 1p41 strips), the three gate feeds and the
two sense resistors (0p35 strips), each group with a dummy strip at both
ends tied to vss. The groups stand on one baseline in their own guard rings.

Coupling capacitors over the devices
------------------------------------

The coupling capacitors are the met4/met5 MIM (``cap_mim_m3_2``) over the
row: the inverter's four 30 um squares at the left, gmB's six 29.4 um
squares in the middle and gmA's 26.1 by 30 um plate at the right end, which
overhangs the row into the space before the channel. The top plates are
joined by met5 bars and a bus above the row that runs down the left edge to
``rfin``; gmA's top plate goes to ``x``. Each bottom plate reaches its PMOS
gate track through a via stack between two unit columns.

The first drawing used the met3/met4 MIM there, with the bottom plates 0.4 um
above the row's met2 straps. That loaded the PMOS gate nodes with 0.59 pF
(gmB) and 0.32 pF (inverter) besides their coupling, and S11 read -7.28 dB at
``sf_hot``. On met4 the same nodes carry 0.36 and 0.19 pF (see the design
failures).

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
     - top of the row
   * - ``vcasn``, ``vcasp``, ``pb_inv``, ``pb_a``, ``pb_b``, ``sense_a``, ``sense_b``
     - met2
     - right

The top cell also names the inner nets that benches reach: ``x``, ``ip``,
``in``, ``xinv_gp``, ``xa_gp``, ``xb_gp``, ``xsw_swp`` and ``xsw_swn``.

Extraction and sign-off
-----------------------

Only capacitance is extracted. Magic writes one transistor per finger, 888 in
all. ``make extract`` runs Magic's flat extraction on the GDS
(``layout/extract.tcl``) and ``layout/merge_fingers.py`` merges the fingers of
each drawn device back into one transistor of nf fingers, summing the
diffusion areas per net and leaving out the dummies. Every capacitor is kept.
``signoff/lna.toml`` gives the result to the sign-off through the core's
``extracted`` key, and the sign-off matches it against the schematic before
each run. The sign-off's table then says "met on the schematic" for rows run
on it, although the figures are those of the drawn core: S11 at tt reads
-11.22 dB there and -16.22 dB with ``--schematic``.

``signoff/lna_core.toml`` lists the drawn core alone: both DRC decks, LVS and
the locked ``core_gm`` row on the sign-off's own extraction, one transistor
per finger. Its planted fault, ``tests/faults/gmb_unit_as_dummy.patch``,
marks one gmB column as a dummy in the row's list of column kinds, and LVS
refuses it.

Run time
--------

One run of each bench at tt, one ngspice thread, wall time of ``signoff sim``
on this machine:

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

From ``make extraction-compare`` (``ac`` and ``noise`` at every corner, once
with ``--schematic`` and once on the drawn core, after gmA's plate was
widened). The schematic has no wire loads:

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
     - 38.44
     - 37.23
     - -16.22
     - -11.22
     - 2.30
     - 2.52
   * - ss_cold
     - 37.47
     - 35.83
     - -14.38
     - -9.80
     - 1.92
     - 2.15
   * - ff_hot
     - 36.88
     - 35.93
     - -17.07
     - -12.38
     - 2.94
     - 3.16
   * - sf_hot
     - 35.85
     - 34.02
     - -12.20
     - -8.29
     - 2.87
     - 3.21
   * - fs_cold
     - 40.45
     - 39.63
     - -18.28
     - -14.45
     - 1.95
     - 2.09
   * - ff_hot_high_passives
     - 35.86
     - 34.11
     - -12.98
     - -8.71
     - 2.89
     - 3.22

S11 loses the most. The input capacitance at 960 MHz rises from about
0.86 pF to 1.36 pF at tt: about 0.1 pF of ``rfin`` to vss and the parasitic
capacitance of the two PMOS gate nodes, which the coupling capacitors pass to
the input almost whole. At ``sf_hot`` S11 is 0.29 dB inside the limit, the
smallest margin of any row.

Pad and ESD allowance
---------------------

The chip's pad and ESD structure load ``rfin`` beside the IP. ``make
pad-allowance`` runs ``benches/pad_allowance.sp``, the ``ac`` and ``noise``
benches in one deck with a capacitor ``c_pad`` from ``rfin`` to vss after the
input probe, on the drawn core at the six corners of ``signoff/lna.toml``.
S11, gm and NF are those of the chip input with the pad. A second probe
between the capacitor and ``rfin`` gives the IP's own input capacitance,
Im(Y_in)/omega at 960 MHz, and the deck also prints the DC level of ``rfin``.

On commit 542106d, worst over the six corners:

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
