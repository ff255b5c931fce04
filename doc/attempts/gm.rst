Transconductance attempts
=========================

The limit is 30 mS at 729 MHz at every corner, extracted. The ``ac`` and
``function`` benches both read 29.3 mS at ss_cold (ss, 1.62 V, -30 C, high
resistance), against 35.6 mS at tt.

Attempt 1: first bias on the shrunk core
----------------------------------------

What changed: the bias replicas follow the 20 um NMOS unit. The loop that
held the inverter current was replaced by a plain PMOS diode, because a loop
of 20 um replicas would have taken the bias past its 0.8 mA budget.

Figures, ``signoff run signoff/lna.toml``: 29.28 mS (``ac``) and 29.29 mS
(``function``) at ss_cold. The inverter current falls from 1.73 mA at tt to
1.08 mA at ss_cold. About 12 percent of the drop is the high-resistance
corner, which a constant-gm bias passes on, and the rest is the diode, whose
V_SD differs from that of the inverter PMOS at the skewed supplies.

Attempt 2: wider gmB PMOS
-------------------------

What changed: gmB PMOS unit from 70 um to 120 um, for more PMOS
transconductance at the same current.

Figures, ``signoff sim signoff/lna.toml ac`` in a copy of the project with
``--samples 0``: 36.4 mS at tt and 29.8 mS at ss_cold, with the worst S11
2.8 dB higher at tt and 1.7 dB higher at ss_cold. Not adopted.

Attempt 3: revised core
-----------------------

What changed: outputs AC-coupled through 20 pF with their own loops, gmA one
unit of the cascoded gmB row, inverter of three NMOS units instead of four,
PMOS unit 100 um, switches 800 um. The current saved in the inverter went
into the gmB row.

Figures, scratch bench of ``build/netlist/lna_core.spice`` with ideal
stand-ins for the bias loops that hold the inverter current fixed: 36.5 mS
at tt with the inverter at 1.64 mA and 7.85 mA from vdd including 0.5 mA for
the bias (14.1 mW). At the same current the core gives 44.1 mS at ss_cold,
36.8 mS at fs_cold, 34.6 mS at sf_hot and 29.4 mS at ff_hot. At fixed
current the hot corners are now the weak ones, since mobility falls, so the
bias must raise the current with temperature as a constant-gm bias does.

=========  ===============  ==========================================
Corner     I_inv for 33 mS  gm at two inverter currents
=========  ===============  ==========================================
tt         1.36 mA          32.8 mS at 1.34 mA, 36.5 mS at 1.64 mA
ss_cold    0.97 mA          34.6 mS at 1.06 mA, 38.0 mS at 1.23 mA
ff_hot     2.12 mA          31.9 mS at 1.97 mA, 34.0 mS at 2.27 mA
sf_hot     1.50 mA          34.6 mS at 1.65 mA, 36.7 mS at 1.86 mA
fs_cold    1.33 mA          33.1 mS at 1.34 mA, 36.8 mS at 1.63 mA
=========  ===============  ==========================================

Result
------

With the bias's inverter current loop (a replica of two inverter PMOS
fingers at the inverter's V_SD, fed a PTAT and a V_GS/R share) the ``ac``
bench reads 38.1 mS at tt, 37.1 mS at ss_cold, 36.5 mS at ff_hot, 35.5 mS at
sf_hot, 40.0 mS at fs_cold and 35.5 mS at ff_hot_high_passives, and 36.7 to
39.3 mS over ten mismatch samples at tt (``signoff sim signoff/lna.toml ac``
at each corner, and with ``--samples 10`` at tt). The row is met on the
schematic with at least 5.5 mS to spare, and the power at tt is 14.4 mW.
