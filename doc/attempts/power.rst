Supply power attempts
=====================

The limit is 16 mW at tt, 1.8 V and 27 C, bias included, and like every row
of the specification it holds over mismatch. The ``power_mismatch`` row runs
the ``function`` bench on 30 samples at tt, and every sample must hold.

On commit dacdaaa (nominal 14.80 mW) the row was missed:
``signoff sim signoff/lna.toml function --corner tt --samples 30`` read 12.84
to 16.96 mW with a standard deviation of 0.91 mW, and sample 28 stood above
the limit.

Where the spread came from
--------------------------

Every stage current follows the inverter current. The bias sets it through
``pb_inv`` from a replica of inverter PMOS fingers, compared with a target
current in a small error amplifier, and the gmA and gmB NMOS rest at the
inverter's V_GS. We ran a scratch deck, not kept in the project, that takes
the operating point of the same circuit as the ``function`` bench on 200
samples at tt under ``signoff sim`` and prints every device's threshold draw.
A linear fit of the power to those draws leaves 0.035 mW of residue. Its
largest terms, as a standard deviation of the power:

.. list-table::
   :header-rows: 1

   * - Device
     - Size before
     - dacdaaa, mW
     - Attempt 1, mW
   * - ``inv_replica_p``
     - 10 um, L = 0.18 um
     - 0.50
     - 0.25
   * - ``mirror_diode``
     - 10 um, L = 1 um
     - 0.34
     - 0.08
   * - ``inv_in_target``, ``inv_in_replica``
     - 4 um, L = 1 um
     - 0.18 each
     - 0.05 and 0.03
   * - ``inv_load``, ``inv_out``
     - 4 um, L = 1 um
     - 0.17 and 0.15
     - 0.08 and 0.07
   * - ``inv_target``, ``inv_replica_n``
     - 8 um, L = 1 um
     - 0.12 and 0.10
     - 0.03 and under 0.03
   * - ``ref_source``
     - 10 um, L = 1 um
     - 0.12
     - under 0.03
   * - inverter NMOS and PMOS (core)
     - 80 and 400 um, L = 0.18 um
     - 0.10 and 0.08
     - 0.10 and 0.08

The whole fit gave a standard deviation of 0.76 mW over the 200 samples, and
ten of them lay above 16 mW.

Attempt 1: the inverter current loop sized against mismatch
------------------------------------------------------------

What changed (commit b8d286c, ``lna_bias`` only):

- ``inv_replica_p`` is eight inverter PMOS fingers (40 um) instead of two.
  It must stay at the inverter's L and current density to track it over the
  corners, so its current grows four times, to 234 uA, and
  ``inv_replica_n`` (four ``inv_target`` units) and ``inv_share`` (a
  quarter of its length) grow with it.
- ``inv_target``, ``inv_replica_n``, the error pair and the PMOS mirrors on
  ``pgate`` (``mirror_diode``, ``ref_source``, ``inv_target_source``,
  ``floor_source``, ``casn_source``) run at L = 4 um with their W/L kept,
  and the amplifier's load at L = 2 um. The load at L = 4 um left the
  inverter loop 65 degrees at ``fs_cold``, against 77.5 degrees at 2 um.
- ``casn_source`` is 77.5 um instead of 80 um, since at L = 4 um its current
  rose 2.5 % against the diode's and took 12 mV of stack headroom at ff,
  110 C and 1.62 V.
- The inverter carries 2.26 mA at tt instead of 2.32 mA, which pays for the
  replica's current.

Figures:

- The scratch deck on 200 samples: mean 14.65 mW, standard deviation
  0.34 mW, highest 15.62 mW (sample 28).
- A scratch configuration, not kept either, that simulates the per-finger
  extraction of the core (``build/layout/lna_core_extracted.spice``) in
  place of the merged one, ``function`` on 48 samples at tt: 13.96 to
  15.49 mW, standard deviation 0.37 mW.
- The sign-off runs of commit b8d286c (``make signoff``): ``power`` reads
  14.69 mW, and ``power_mismatch`` 13.65 to 15.62 mW over its 30 samples,
  with a standard deviation of 0.39 mW (sample 28 the highest).
- The other rows hold where they held. At their worst corners gm falls from
  33.89 to 33.12 mS (``sf_hot``), S11 from -10.68 to -10.46 dB, NF rises
  from 3.10 to 3.14 dB, the inverter loop keeps 77.5 degrees instead of
  103 and loop b 52.0 instead of 54.2 (``ss_cold``), ``iip2_diag`` falls
  from +11.73 to +10.98 dBm (``ff_hot_high_passives``), and the missed
  ``iip2`` and ``iip2_mismatch`` readings move from -3.21 to -3.38 dBm and
  from -3.29 to -3.52 dBm (sign-off runs of commits ee69755 and b8d286c).

The row is met.
