Stability
=========

Rf loop
-------

With ``rfin`` open the inverter and Rf form a loop of gain near |Av|. The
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
injection. Output loops a and b must keep 45 degrees at every corner. The
beta multiplier is a positive feedback loop, whose gain at the operating
point must stay below 1. The inverter current loop has its own margin row
as well.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop a: margin, crossover
     - Loop b: margin, crossover
     - Inverter loop: margin, crossover
     - Beta multiplier gain
   * - tt
     - 86.2 deg, 515 kHz
     - 81.8 deg, 537 kHz
     - 104.1 deg, 13.2 MHz
     - 0.349
   * - ss_cold
     - 68.9 deg, 511 kHz
     - 56.6 deg, 696 kHz
     - 104.7 deg, 10.7 MHz
     - 0.361
   * - ff_hot
     - 109.3 deg, 299 kHz
     - 100.4 deg, 275 kHz
     - 103.8 deg, 16.1 MHz
     - 0.340
   * - sf_hot
     - 92.4 deg, 360 kHz
     - 88.6 deg, 350 kHz
     - 105.3 deg, 9.5 MHz
     - 0.342
   * - fs_cold
     - 84.1 deg, 701 kHz
     - 79.0 deg, 747 kHz
     - 103.2 deg, 18.0 MHz
     - 0.355
   * - ff_hot_high_passives
     - 110.4 deg, 169 kHz
     - 101.9 deg, 157 kHz
     - 103.5 deg, 10.3 MHz
     - 0.334

The output loops cross over between 0.16 and 0.75 MHz, above the 0.25 MHz
that the plan set against the output pole of the cascoded stages near
1 MHz. The margins are measured with that pole in the loop, and the least
of them is 56.6 degrees (loop b at ``ss_cold``), so we kept the faster
loops, which the start-up time needs.
