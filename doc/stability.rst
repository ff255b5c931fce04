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
stability --corner C --samples 0``) and at the crossings (``make
crossings``):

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
   * - fast_high_passives
     - 64.3
     - 61.5
     - 0.44

The impedance method reads 2.8 to 3.3 degrees below Tian's at every corner,
so it errs on the safe side. Both rows hold at least 45 degrees.
