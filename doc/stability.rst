Stability
=========

Rf loop
-------

With ``rfin`` open the inverter and Rf form a loop of gain near |Av|. Its
margin is judged two ways in the ``stability`` bench:

- ``pm_deg``: Tian's method on a copy of the core built from its leaves, with
  the loop broken between the far end of Rf and the inverter's gates. A test
  checks that the copy follows ``lna_core``.
- ``pm_zin_deg``: from the impedance into ``rfin`` of a second, unbroken
  instance of ``lna`` driven by an AC current alone. Each peak of the
  normalised phase derivative of Z locates a closed-loop pole pair, a local
  rational fit gives its damping, and the margin is that of the second-order
  loop with that damping. The least damped pair counts. This figure needs no
  loop broken inside the core, so it will run on the extracted core.

Together with ``re_zin_min_ohm`` at or above zero from 10 MHz to 20 GHz, the
margin with the input open shows the IP stable with any passive source.

The two margins at every corner (sim, ``signoff sim signoff/lna.toml
stability --corner C --samples 0``) and at the other three crossings
(``make crossings``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tian, deg
     - From Z_in, deg
     - Smallest Re(Z_in), ohm
   * - tt
     - 64.3
     - 61.3
     - 0.47
   * - ss_cold
     - 64.3
     - 61.2
     - 0.47
   * - ff_hot
     - 65.5
     - 62.4
     - 0.45
   * - sf_hot
     - 64.7
     - 61.6
     - 0.46
   * - fs_cold
     - 64.5
     - 61.5
     - 0.48
   * - slow_cold
     - 64.8
     - 61.5
     - 0.48
   * - fast_hot_low_supply
     - 66.2
     - 62.9
     - 0.46
   * - slow_low_passives
     - 65.5
     - 62.0
     - 0.49
   * - ff_hot_high_passives
     - 64.3
     - 61.5
     - 0.44

The impedance method reads 2.8 to 3.3 degrees below Tian's at every corner,
so it errs on the safe side. Both rows hold at least 45 degrees.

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
