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
