Stability
=========

Rf loop
-------

With ``rfin`` open the inverter and Rf form a loop of gain near ``|Av|``. The
``stability`` bench drives a second instance of ``lna`` with an AC current
alone into its open input, and reads the loop's margin (``pm_deg``) from the
impedance into ``rfin``. No loop is broken inside the core, so the bench runs
on the extracted core as sign-off simulates it. Each peak of the normalised
phase derivative of Z locates a closed-loop pole pair, a local rational fit
gives its damping, and the margin is that of the second-order loop with that
damping. The least damped pair counts.

Together with ``re_zin_min_ohm`` at or above zero from 10 MHz to 20 GHz, the
margin with the input open shows the IP stable with any passive source.

The drawn core, at each corner (the ``stability`` bench in the sign-off run
that the README's results table names):

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin from Z_in, deg
     - Smallest Re(Z_in), ohm
   * - tt
     - 62.2
     - 0.34
   * - ss_cold
     - 62.3
     - 0.33
   * - ff_hot
     - 63.0
     - 0.35
   * - sf_hot
     - 62.8
     - 0.33
   * - fs_cold
     - 62.2
     - 0.36
   * - ff_hot_high_passives
     - 62.4
     - 0.33

Schematic cross-check
---------------------

Tian's probe needs the loop broken between the far end of Rf and the
inverter's gates, which the extracted core does not allow. The
``stability_schematic`` bench of ``diagnostics/lna_diag.toml`` (``make
stability-check``) builds the core from its schematic leaves twice, once with
the Tian probe (``pm_tian_deg``) and once whole with the input open
(``pm_zin_deg``). A test checks that the copy follows ``lna_core``.

The wire loads of the copy come from the extraction. For each of ``rfin``,
``x``, ``ip``, ``in``, ``outp``, ``outn``, ``sense_a`` and ``sense_b`` we sum
every C line of ``build/layout/lna_core_merged.spice`` on that net, to any
net, and place the sum to vss. Lines between the two plates of a coupling
capacitor are left out, because they lie in parallel with a capacitor of
several picofarads and load neither net. A test checks the loads against the
extraction.

``make stability-check`` at tt on the final layout gave 59.7 degrees from
Tian's probe and 57.0 degrees from Z_in on the schematic copy, against 62.2
degrees on the drawn core. Runs of the same bench before gmA's coupling
capacitor was widened read 60.0 and 57.1 degrees at ``ss_cold`` and 60.4
and 57.5 degrees at ``sf_hot``.

The impedance method reads about 2.8 degrees below Tian's on the same copy,
as it did with the estimated wire loads (64.3 and 61.2 degrees at ss_cold),
so it errs on the safe side. The schematic copy reads about 5.5 degrees below
the drawn core. Lumping the coupling between the listed nets to vss accounts
for about 1 degree of that. The rest was not split up. The copy carries
neither the extracted device geometry nor the capacitance of the nets inside
the leaves.

Bias loops
----------

Each feedback loop of ``lna_bias`` has a Tian probe, and the ``loops`` bench
takes its loop gain from 1 kHz to 10 GHz with a voltage and a current
injection. Output loops a and b and the inverter current loop must keep
45 degrees at every corner and at both ends of the supply range. The beta
multiplier is a positive feedback loop, whose gain at the operating point
must stay below 1.

The figures below come from the ``loops`` runs at both supply ends in the
sign-off runs of commit b8d286c, on the drawn core:

.. list-table::
   :header-rows: 1

   * - Corner, vdd
     - Loop a: margin, crossover
     - Loop b: margin, crossover
     - Inverter loop: margin
     - Beta multiplier gain
   * - tt, 1.62 V
     - 69.7 deg, 884 kHz
     - 81.0 deg, 754 kHz
     - 81.2 deg
     - 0.353
   * - tt, 1.98 V
     - 69.4 deg, 838 kHz
     - 78.1 deg, 750 kHz
     - 80.6 deg
     - 0.347
   * - ss_cold, 1.62 V
     - 55.1 deg, 806 kHz
     - 52.0 deg, 1015 kHz
     - 83.0 deg
     - 0.361
   * - ss_cold, 1.98 V
     - 55.8 deg, 754 kHz
     - 52.7 deg, 949 kHz
     - 82.5 deg
     - 0.353
   * - ff_hot, 1.62 V
     - 101.4 deg, 640 kHz
     - 100.1 deg, 380 kHz
     - 79.4 deg
     - 0.347
   * - ff_hot, 1.98 V
     - 97.2 deg, 651 kHz
     - 98.2 deg, 409 kHz
     - 78.2 deg
     - 0.342
   * - sf_hot, 1.62 V
     - 74.1 deg, 633 kHz
     - 84.8 deg, 509 kHz
     - 84.5 deg
     - 0.343
   * - sf_hot, 1.98 V
     - 71.1 deg, 631 kHz
     - 80.1 deg, 555 kHz
     - 83.8 deg
     - 0.338
   * - fs_cold, 1.62 V
     - 65.3 deg, 1332 kHz
     - 78.8 deg, 1171 kHz
     - 78.2 deg
     - 0.365
   * - fs_cold, 1.98 V
     - 68.6 deg, 1118 kHz
     - 77.3 deg, 999 kHz
     - 77.5 deg
     - 0.356
   * - ff_hot_high_passives, 1.62 V
     - 102.3 deg, 361 kHz
     - 101.2 deg, 222 kHz
     - 84.5 deg
     - 0.342
   * - ff_hot_high_passives, 1.98 V
     - 99.5 deg, 366 kHz
     - 100.1 deg, 235 kHz
     - 83.6 deg
     - 0.337

The output loops cross over between 0.22 and 1.33 MHz. The crossover moves
with the output resistance of the stages, which falls at fast corners and
high temperature, and with the two res_high_po of each loop (the amplifier's
degeneration and the trim sink's), so it is lowest with fast transistors
and high passives. Loop a runs on 18 pF and loop b on 25 pF, because loop b
also carries the pole of gmB's gate feed (about 21 kohm into 12 pF, near
0.6 MHz).

Large-signal settling
---------------------

A small-signal margin does not exclude a limit cycle. The first output
loops had slew boosts that switched on past thresholds at 0.42 and
0.58 vdd, and with margins over 50 degrees they held cycles of up to 1.1 V
at 1.98 V (design failures, "Output loops in limit cycles at 1.98 V").

The loops now hold no element with a threshold or a dead zone. Each
amplifier is one NMOS pair with 9.1 uA in each tail and 150 kohm between the
sources, so its output current follows the error in proportion up to about
1.3 V and then saturates at the tail current. The other nonlinearities
in the loop are the stage leaving saturation when ``ip`` or ``in`` nears a
rail, the trim sink turning off and the floor on the amplifier output. Each
of them can only lower the gain around the loop below its small-signal value,
never raise it. The loops are not conditionally stable: over every
frequency where the loop gain is at least 1, the phase stays at least 52
degrees above -180 degrees in every run of the table above (read from the
same runs' loop gain). A lower gain therefore moves the crossover down to
where the phase lies further from -180 degrees, and no amplitude exists at
which a cycle could sustain itself. In a large step the loop slews at the
tail current and then closes linearly, and its windup is bounded by the
floor and by the trim sink's range.

The runs that show it, on the drawn core:

- Start-up, ramped and held, at every process corner at 1.62 and 1.98 V
  and -30 and 110 C (rows ``startup_range`` and ``startup_held_range``).
  In the 48 scratch runs of start-up attempt 10 every run settled, the
  slowest in 7.04 us.
- A supply step from 1.62 to 1.98 V and back with 100 ns edges (row
  ``supply_step_settle``, bench ``supply_step``): 2.15 to 4.64 us over the
  six corners in the sign-off runs of commit b8d286c.
- A 1 us, 0 dBm burst at 699 MHz at both supply ends (row
  ``burst_settle``, bench ``burst``).

The sign-off figures of these rows are in the results table of the README.
