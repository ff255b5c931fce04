Input match attempts
====================

The limit is S11 of at most -8 dB from 600 to 960 MHz at every corner,
extracted. On the schematic the worst corner read -12.2 dB (``sf_hot``). The
first extraction of the drawn core missed it.

Attempt 1: coupling capacitors on the met3/met4 MIM over the row
-----------------------------------------------------------------

What changed: the core was drawn, with the coupling capacitors of the
inverter, gmA and gmB as met3/met4 MIM squares over the row.

Figures, ``signoff sim signoff/lna.toml ac --corner C --samples 0`` on the
extracted core: -7.28 dB at ``sf_hot``, -7.61 dB at ``ff_hot_high_passives``,
-8.46 dB at ``ss_cold`` and -9.58 dB at tt. The input capacitance at 960 MHz
was 1.80 pF at tt against 0.86 pF on the schematic, most of it the
capacitance of the PMOS gate nodes to the met2 below the bottom plates.

Attempt 2: coupling capacitors on the met4/met5 MIM
---------------------------------------------------

What changed: the same capacitors as met4/met5 MIM, their bottom plates
1.7 um above met2, top plates joined on met5.

Figures, same command: -8.43 dB at ``sf_hot``, -8.87 dB at
``ff_hot_high_passives``, -9.95 dB at ``ss_cold`` and -11.37 dB at tt. The
row is met.

With gmA's coupling widened for IIP2 (attempt 5 of the IIP2 attempts) the
worst is -8.29 dB at ``sf_hot`` (``make extraction-compare``), the smallest
margin of any row.

Over mismatch at sf_hot
-----------------------

The specification's ``s11_mismatch`` row runs its ten samples at tt, where
the worst is -10.79 dB. At ``sf_hot`` the same ten samples
(``signoff sim signoff/lna.toml ac --corner sf_hot`` on commit a016dd3)
read -8.56 to -7.95 dB, and two of them miss the limit. The same run at
``ff_hot_high_passives`` read -9.04 to -8.33 dB and at ``ss_cold`` -10.21 to
-9.34 dB. We keep the case as the row ``s11_mismatch_sf_hot``, which stayed
open in ``signoff/pending``.

The sign-off runs of commit f4a412b read -8.39 to -8.06 dB over the ten
samples of the row, so the row is met and off the pending list. The match
itself did not change: without mismatch ``sf_hot`` reads -8.28 dB before and
after. The output loops had lost their slew boosts in that change, 30
devices fewer in ``lna_bias``, so we read the difference as other mismatch
values that the fixed seeds now give the core's devices. No run separated
the two causes. The row keeps about 0.06 dB, so the margin is still to be
won in the circuit.

The input at 960 MHz, from the sign-off run's ``ac`` files, is a parallel
resistance and capacitance of 68.1 ohm and 1.36 pF at tt, and 87.5 ohm and
1.54 pF at ``sf_hot``. A parallel resistance near 45 ohm with the same
capacitance would give about -13 dB, so the miss comes from the real part,
which the high resistor corner and the slow NMOS lift, more than from the
capacitance. Lowering Rf, or giving the inverter more gm within the power
limit, are the first things to try.

Attempt 3: more inverter gm, ten gmB units, coupling beside the row
--------------------------------------------------------------------

The aim was S11 of at most -9.5 dB (1.5 dB of margin) at every corner and
over the ten mismatch samples at ``sf_hot``, on the extracted core, at the
same power.

What changed:

* The inverter has four NMOS units and a 400 um PMOS (three and 300 um
  before), so it carries a third more current at the same V_GS.
* gmB has ten units instead of eleven, which pays for that current and takes
  one unit's gate capacitance off ``rfin``. Rf stays at 475 ohm.
* gmA is two half units about the row's centre, with its PMOS halves at
  55 um to keep its second-order null (design notes).
* Every stage couples through ``cap_mim_m3_1`` in a bank above the row, over
  field only, so no bottom plate lies over the row's wiring. The gate node of
  gmB lost 128 fF of wiring capacitance and the inverter's 55 fF (layout
  notes).

Figures, ``signoff sim signoff/lna.toml ac --samples 0`` at the six corners
and ``signoff sim signoff/lna.toml ac --corner sf_hot --samples 10`` on the
drawn core of commit 012637b: -10.68 dB at worst without mismatch
(``sf_hot``), -11.44 dB at ``ff_hot_high_passives``, -12.87 dB at
``ss_cold`` and -15.16 dB at tt, and -10.79 to -10.38 dB over the ten samples
at ``sf_hot``. gm is at least 33.89 mS and NF at most 3.10 dB. The row is met
with 0.88 dB to spare over the -9.5 dB aim. The own rows ``s11_margin`` and
``s11_mismatch_sf_hot`` now hold S11 at -9.5 dB, and the sign-off figures
are in the datasheet.

On an estimate made before the new drawing (the previous extraction edited
to these sizes) the same sizes read -9.84 dB. Most of the gain came from
the coupling bank, not from the sizes alone.

