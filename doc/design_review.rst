Design review
=============

The plan of the LNA was reviewed before any circuit was drawn. The reviewers
had only the requirements and the plan, took no part in either, and worked
concrete cases by hand. Each finding below is a case that failed on paper. The
plan was changed for every one of them and no requirement was eased.

A second reading of the plan added two cases (R2-1 and R2-2). Nothing was
simulated for them at the time. Their status after our own runs is in the
last column. For R2-1 we ran the ``function`` bench at tt and ``ss_cold`` on a
copy of the project with the start-up device's drain moved to vss. The 10 us
ramp alone did not start our bias (8 uW of supply power at tt, 2 uW at
``ss_cold``), so the case does not hold for this circuit, but the held start
was added all the same.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A bias that never starts passes the start-up figure. The supply current
       of a dead sample is flat after the ramp, so it reads as settled within
       about 1 us and power reads near zero. A current already settled at the
       90 % crossing would give a negative time.
     - serious
     - ``startup_us`` reads the whole 20 us window unless the settled supply
       current is at least half the budgeted total and the start-up branch
       carries under 1 % of the reference current. A settled start reads 0.
     - ``startup``, ``startup_mismatch``; measurement tests of the start-up
       figure, including one with the start-up branch removed
   * - 2
     - The IIP2 fit is taken at large signal. At -20 dBm ``x`` swings 285 mV,
       gmA cuts off once per cycle, and a two-point fit reads +10.4 dBm for a
       stage whose true IIP2 is +7.9 dBm.
     - serious
     - Tones at -40 and -34 dBm, a fit of g1 to g4 on coherent windows with
       reltol 1e-5, and the run fails where g4 moves the larger tone's second
       harmonic by more than 1 dB.
     - ``iip2``, ``iip2_mismatch``; fit tests with a known polynomial, both
       orders of amplitude and a garbled spectrum
   * - 3
     - Equal unit fingers at one V_GS carry currents 1 to 11, so a 0.5 mA gmA
       with a 3.5 mA gmB is impossible. The excess of the gmB NMOS flows from
       the bench's virtual ground, which no row saw because power counted vdd
       alone.
     - serious
     - Currents budgeted 1 to 11. ``pb_a`` and ``pb_b`` come from replica
       legs, so each output PMOS carries its own NMOS current. Power counts
       every source, and each output's DC current is printed.
     - ``power``; ``idc_outp_ua`` and ``idc_outn_ua`` printed by ``function``
       at every corner. The replica legs failed over mismatch and gave way
       to AC coupling and output loops (R3-1).
   * - 4
     - S11 taken as 2 v(rfin)/v_s - 1 counts the DC block as part of the IP. A
       50 ohm and 3 pF input behind 10 pF reads -11.3 dB where the true value
       is -7.7 dB at 960 MHz.
     - serious
     - Z_in is v(rfin) over the current of a 0 V probe placed after the block.
     - ``s11``, ``s11_mismatch``; a test on a 50 ohm parallel 3 pF dummy that
       must read -7.7 dB with any block
   * - 5
     - With the TIA virtual ground at vdd/2 the held-on switches keep about
       70 mV of overdrive at ss, 1.62 V and -30 C, and the fitted g2 comes from
       the switch.
     - serious
     - The virtual ground sits at 0.6 V in every bench, which leaves about
       0.3 V of overdrive. The switches are sized at the slow cold corner.
     - ``iip2`` and ``function`` at ``ss_cold``
   * - 6
     - Magic keeps one device per finger, so the extracted core can simulate
       ten times slower than the schematic and push the mismatch runs past
       CI's time limit on 2 cores.
     - serious
     - IIP2 mismatch cut to 6 samples at three corners, both tones in one
       deck. On the drawn core one ``function`` and one ``iip2`` run at tt
       took 431 and 414 s with one transistor per finger, against 25 and
       27 s on the schematic, which puts a sign-off near 56 minutes on 8
       cores. The sign-off therefore simulates our own extraction with the
       fingers merged (all of Magic's capacitance kept), through the core's
       ``extracted`` key: 36 and 35 s per run.
     - the timing record in ``doc/layout.rst``; the whole CI (``.ci/run``,
       both configurations) took 526 s on commit 092d784 and 485 s on
       bb7b964 on this 8-core machine
   * - 7
     - Adding the spectra of the two runs with the Rx tone inverted doubles
       IM2, so a true +10 dBm IIP2 is recorded as +4 dBm.
     - minor
     - IM2 is half the sum of the two complex spectra at 729 MHz.
     - the recorded two-tone check of the IIP2 fit
   * - 8
     - The IIP2 budget referred gmA through 19 dB, which oversizes gmA.
     - minor
     - Budget corrected to about +22 dBm of gate amplitude for gmA alone.
     - the linearity section of the datasheet
   * - 9
     - The transconductance margin at ``sf_hot`` was overstated. The high
       resistance corner at 110 C costs about 16 %, leaving about 32 mS before
       extraction.
     - minor
     - gmB raised to about 100 mS.
     - ``gm``, ``function`` at every corner
   * - 10
     - The input capacitance and the MIM budget did not close. The gmB PMOS
       alone is about 0.8 pF.
     - minor
     - ``rfin`` budget of 2.0 pF, about 12 pF of MIM, core about 200 by
       200 um.
     - ``s11``, ``nf`` at 960 MHz
   * - 11
     - An open input is not the largest loop gain that a source can give. A
       resonant shunt inductor can set a feedback factor of 1.
     - minor
     - Stability rests on two figures: phase margin with ``rfin`` open, and
       the real part of Z_in at or above zero up to 20 GHz.
     - ``stability_pm``, ``stability_zin``
   * - R2-1
     - A 10 us supply ramp can start the bias by itself. The mirror gate
       charges a coupling capacitor of about 2 pF at 0.18 V/us, and the
       resulting 0.4 uA is copied into the beta multiplier, whose loop gain
       is above 1 at low current. A dead start-up branch then passes.
     - serious
     - The ``function`` bench runs a second start with vdd already at its
       final value and the bias nodes set to the off state, and
       ``startup_us`` reports the slower start.
     - ``startup_held``, a row of our own at every corner; the test with the
       start-up branch removed, which must read the whole 20 us window
   * - R2-2
     - Once the core is drawn its wire loads leave the schematic, yet the
       stability, IIP2, spread and function rows name no extracted cell. An
       extra 0.15 pF on ``x`` can take the phase margin from 47 to 44 degrees
       while the schematic still reads 47.
     - serious
     - The core is drawn, and every bench that instantiates ``lna`` runs on
       its extraction, so the wire loads left ``netlist/lna_core.spice``. The
       Rf loop margin is taken from the open-input impedance of the drawn
       core, with no loop broken inside it. The schematic copy that keeps
       Tian's probe for a cross-check takes its loads from the extraction.
     - every row of ``signoff/lna.toml`` on the extracted core;
       ``stability_pm`` and ``stability_zin``; ``make stability-check``

Review of the first cut
-----------------------

The first cut was simulated at every corner by two reviewers, one on the
bias, the loops and the headroom, one on IIP2. The plan was then revised
(AC-coupled outputs with their own loops, cascodes that track their stack)
and the revision was read once more by a reviewer who took no part in it.
Cases R3 come from simulation of the first cut, R4 from the reading of the
revised plan. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3-1
     - The 1/22 replica legs cannot hold a 100 mS stage's output DC. Over five
       mismatch samples at tt ``outn`` carried 179 to 518 uA into the TIA
       against 9.7 uA nominal, because 3.7 mV between replica and ``rfin`` is
       worth about 370 uA.
     - serious
     - The outputs are AC-coupled to the switches. Each stage output is held
       at ``vset`` by its own loop, which senses the real output node through
       a res_high_po and sets the PMOS mirror behind ``pb_a`` or ``pb_b``. The
       replicas are gone.
     - ``dc_level``, ``dc_level_mismatch``; ``loop_a_pm``, ``loop_b_pm``
   * - R3-2
     - The IIP2 bench measured the kit's switch model. The nfet_01v8 model
       steps its terminal capacitance at V_DS = 0 as source and drain swap
       roles (not the charge partition, which moves the reading by under
       0.01 dB), so a held-on switch with no DC adds a second harmonic
       proportional to the amplitude. The fitted g2 of i_d read 0.048, 0.015 and 0.0069 A/V^2 at
       -60/-54, -50/-44 and -40/-34 dBm, and 0.0058 at all three with the
       switch V_DS held off zero.
     - serious
     - The tone levels sit where the second harmonic rises 12 +/- 1 dB per
       6 dB, shown by a third level in every run, and a diagnostic copy with
       the switch V_DS held off zero shows the size of the step's harmonic
       at each corner. The product's bench never reaches that window and
       prints its reading with the slopes beside it, so its rows are
       measured and missed, and the diagnostic copy is signed off as rows
       of our own. A lower TIA common mode does not open the window (IIP2
       attempt 6).
     - ``iip2``, ``iip2_mismatch`` (open, missed); ``iip2_diag``,
       ``iip2_diag_mismatch``; ``make iip2-diag`` and its record
   * - R3-3
     - IIP2 at the specification's two-tone levels was far below the
       small-signal figure: +12.0 dBm at tt and +6.3 dBm at ``ss_cold``
       against +19.8 and +11.9 dBm from the fit, because gmA sees ``x`` at
       about 8.5 times the input.
     - serious
     - The design aims at the two-tone figure too. The two-tone check is
       recorded at tt and, for information, at ``ss_cold``.
     - ``make two-tone`` and its record
   * - R3-4
     - gm at ``ss_cold`` was 29.3 mS on the schematic against 30 mS extracted.
       The plain-diode ``pb_inv`` and the L = 4 um reference let the inverter
       current fall from 1.73 to 1.08 mA.
     - serious
     - Schematic target of 33 mS at every corner, with a bias that holds the
       inverter and gmB currents at the slow cold corner.
     - ``gm``, ``function``
   * - R3-5
     - ``vcasn`` followed the reference current, not gmB. The gmB NMOS
       cascode was in triode at ``ff_hot`` (V_DS - V_DSAT = -50 mV).
     - serious
     - The cascode gates track the gmB stack's own V_GS and V_DSAT.
     - ``headroom`` at every corner, ``headroom_low_supply``
   * - R3-6
     - No bench showed the bias loops stable. Replica loop A had 46.6 degrees
       at ``ss_cold``.
     - serious
     - Every feedback loop of the bias has a Tian probe and a phase margin
       row at every corner.
     - ``loop_a_pm``, ``loop_b_pm``, ``loop_inv_pm``, ``ref_loop_gain``
   * - R3-7
     - The gmB/gmA ratio was 8.9 at -8.8 degrees against 11.2 needed, because
       the PMOS widths stood 1 to 7.7, gmA ran at another V_DS and Rf was 0.7
       square with 55 % of its value in the contact heads.
     - minor
     - The ratio is the unit count at equal V_DS (R4-3). Rf is made of strips
       of at least five squares.
     - ``nf``, ``nf_mismatch``
   * - R3-8
     - Switch overdrive at ``ss_cold`` was 0.14 V, not the 0.3 V that finding
       5 assumed.
     - minor
     - The switches are sized at ``ss_cold``.
     - ``gm`` and ``iip2`` at ``ss_cold``
   * - R3-9
     - The start-up device let go when the reference carried about 1 nA, and
       the beta multiplier then climbed on its own positive feedback.
     - minor
     - The start-up device lets go near the final reference current.
     - ``startup_held``
   * - R4-1
     - The budget assumed 100 mS of gmB for 3.8 mA where the first cut gave
       about 73 mS for 4.0 mA. With the ratio mended, AC coupling, the
       constant-gm loss at ``ss_cold`` and 5 % for extraction, gm would come
       to about 25 mS at ``ss_cold``.
     - serious
     - gmB current raised, total near 14 mW at tt inside the 16 mW limit.
     - ``gm``, ``power``
   * - R4-2
     - Behind the output coupling capacitors the switches carry no DC at all,
       so the switch model's capacitance step is in every IIP2 and model run
       at every corner.
     - serious
     - As R3-2. The model bench fits g2 and g3 on the ``iip2_diag`` deck,
       which holds each switch off V_DS = 0 and must pass the square-law
       window at every corner, so the model carries the circuit's g2.
     - ``iip2_diag``; ``make iip2-diag``; ``model``, ``model_gm``
   * - R4-3
     - With gmA's PMOS fixed at one unit and its current forced by its loop,
       nothing was left to tune gmA's gm2 null, and a plain gmA at vdd/2
       against gmB's NMOS at 0.2 to 0.4 V kept the ratio near 8.5 to 9.
     - serious
     - gmA is one unit of gmB's cascoded stack on the same ``vcasn`` and
       ``vcasp``. One PMOS unit width sets the null of both.
     - ``iip2``, ``iip2_mismatch`` at tt, ``sf_hot`` and ``fs_cold``
   * - R4-4
     - The start-up figure read only the supply current, which moves by less
       than 1 % when an output loop is 100 mV off.
     - minor
     - ``startup_us`` also waits for ``ip`` and ``in`` to settle within
       50 mV.
     - ``startup``, ``startup_held``; measurement tests
   * - R4-5
     - A cascoded gmA has about 7 kohm of output resistance, which puts its
       output pole near 1 MHz inside the loop's band.
     - minor
     - The error amplifier's pole is dominant. The loops cross over between
       0.22 and 1.27 MHz, faster than the plan's 0.25 MHz for the sake of
       start-up, and their margins, measured with the output pole in the
       loop, are at least 56.2 degrees at both supply ends.
     - ``loop_a_pm``, ``loop_b_pm``, ``loop_a_pm_supply``,
       ``loop_b_pm_supply``

Review of the drawn core and the model
--------------------------------------

The drawn core, its extraction, the bias loops and the model were read and
simulated once more, with large-signal runs of the loops at the ends of the
supply and temperature ranges. The cases below are those taken up so far.
R5-7 to R5-9 (the model's third-order fit, its planted fault and its use
at chip level) wait for the next change of the model.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R5-1
     - The output loops hold limit cycles of up to 1.1 V at 1.98 V: the
       held start at tt and 110 C, fs and 110 C and ss at both
       temperatures, and a supply step from 1.62 to 1.98 V at ``ss_cold``.
       Their small-signal margins read over 50 degrees there.
     - serious
     - The switched slew boosts are gone. Each amplifier is linear over
       about 1.3 V of error and saturates beyond it, with no threshold or
       dead zone, and the loops are not conditionally stable
       (``doc/stability.rst``).
     - ``startup_range``, ``startup_held_range``, ``supply_step_settle``,
       ``loop_a_pm_supply``, ``loop_b_pm_supply``, ``loop_inv_pm_supply``
   * - R5-2
     - S11 over ten mismatch samples at ``sf_hot`` read -7.95 dB, -8.28 dB
       without mismatch. There the inverter's gm falls 16 % and Rf rises
       19 %, so the input's parallel resistance at 960 MHz is 87.5 ohm.
     - serious
     - Four inverter NMOS units and a 400 um PMOS give the inverter a third
       more current, and gmB gives up one of its eleven units to pay for it
       (14.8 mW at tt). gmB/gmA is ten, with Rf at 475 ohm (design notes).
       S11 is held at -9.5 dB, 1.5 dB inside the limit.
     - ``s11``, ``s11_mismatch``, own rows ``s11_margin`` and
       ``s11_mismatch_sf_hot``
   * - R5-3
     - The stage coupling capacitors were ``cap_mim_m3_2``, against the
       specification's ``cap_mim_m3_1``, because the met3 bottom plates over
       the row had cost 4 dB of S11.
     - serious
     - Every stage couples through ``cap_mim_m3_1`` in a bank above the
       row, over field only, with no row wiring under a bottom plate
       (``doc/layout.rst``).
     - LVS device list of ``lna_core``; ``s11``
   * - R5-4
     - The pending reason of the IIP2 rows names the kit's charge partition,
       which runs with xpart 0.5 or 1 in the switches do not bear out, and
       the rows read "not measured".
     - serious
     - The reason names the step of 274 to 310 fF in the switch model's
       terminal capacitance at V_DS = 0 (``switch_step`` diagnostic). The
       ``iip2`` bench prints the specification's reading with its slopes and
       g4 shift in every run, and one attempt at more switch overdrive
       through a lower TIA common mode is recorded (no window opened).
     - ``iip2``, ``iip2_mismatch``; IIP2 attempt 6
   * - R5-5
     - After a 1 us, 0 dBm burst at 699 MHz the outputs move by up to 0.66 V
       and ring for about 3 us.
     - minor
     - As R5-1.
     - ``burst_settle`` at both supply ends
   * - R5-6
     - gmA's unit sat half a unit pitch (about 6 um) off gmB's centroid, with
       five gmB units on one side and six on the other.
     - minor
     - gmA is two half units placed symmetrically about the row's centre in
       the order D B B B B A B B A B B B B D. Both centroids read x = 126.4 um
       in ``lna_row`` from the drawn coordinates.
     - ``doc/layout.rst``; ``gm_mismatch``, ``iip2_diag_mismatch``
   * - R5-10
     - The design notes gave 14.43 mW and a worst gm of 35.4 mS against the
       sign-off run's 14.66 mW and 34.02 mS, and called the ``startup``
       figure a time to settled supply current while it is the slower of the
       ramped and the held start.
     - minor
     - The design notes take their figures from the named sign-off run and
       say what ``startup_us`` holds.
     - ``doc/design.rst``
   * - P-1
     - Found later: supply power reached 16.96 mW over 30 samples at tt,
       because the inverter loop's small replica and pair set every stage
       current.
     - minor
     - Eight-finger replica, loop devices at L = 4 um.
     - ``power_mismatch``
