# satnic noise-cancelling receive LNA

An inductorless low-noise transconductance amplifier for the 600 to 960 MHz
cellular receive bands on SKY130. A CMOS inverter with a res_high_po feedback
resistor matches the 50 ohm antenna. A push-pull gmA stage senses the
inverter's output and a cascoded push-pull gmB stage senses the input, and the
two drive opposite sides of a passive mixer through a held-on switch pair. The
inverter's channel noise appears in phase at both nodes and cancels in the
differential output, so the noise figure stays low without a coil. A
constant-gm beta-multiplier bias with start-up sets every current.

```
                 vdd                                           vdd
                  |                                             |
rfin --+----------+-------------------------+            +------+------+
  |    |   lna_inv (CMOS, Rf)  x            |  lna_gma   |             |
  |    +---|>o---+-----------+--------[push-pull]--- ip --[sw lop]-- outp --> TIA
  |    |         |           |
  |    +--/\/\---+  Rf       |
  |                          |
  +---------------------[cascoded push-pull]--- in --[sw lon]-- outn --> TIA
                             lna_gmb
lna_bias: beta multiplier, replica inverter and replica legs -> pb_inv, pb_a, pb_b, vcasn, vcasp
lna_decap: vdd to vss
```

## Results

All figures below come from one `signoff run signoff/lna.toml` on the
schematic netlists (no block is drawn yet, so nothing here is extracted), over
the five corners of the table further down and the mismatch samples that the
specification names. "tt" is typical process at 1.8 V and 27 C. "Worst" is the
worst value over every corner or sample that the row runs.

| Figure | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| S11, 600 to 960 MHz | at most -8 dB | -18.5 dB | -13.1 dB | ss_cold | met on the schematic |
| S11 over 10 mismatch samples | at most -8 dB | | -16.7 dB | tt | met on the schematic |
| Transconductance at 729 MHz | at least 30 mS | 35.6 mS | 29.3 mS | ss_cold | missed, open |
| Transconductance over 10 mismatch samples | at least 30 mS | | 32.7 mS | tt | met on the schematic |
| Transconductance spread over supply and temperature | at most 3 dB | 1.52 dB | 1.77 dB | sf_hot | met on the schematic |
| Spread over 5 mismatch samples | at most 3 dB | | 2.07 dB | tt | met on the schematic |
| NF, 600 to 960 MHz | at most 4.0 dB | 2.39 dB | 3.01 dB | sf_hot | met on the schematic |
| NF over 10 mismatch samples | at most 4.0 dB | | 2.50 dB | tt | met on the schematic |
| IIP2 at 729 MHz | at least +10 dBm | no figure | | | missed, open (fit out of range at 4 of 5 corners, +6.9 dBm at ss_cold) |
| IIP2 over mismatch at tt, sf_hot, fs_cold | at least +10 dBm | | | | missed, open |
| IIP3 (stretch) | at least -10 dBm | -0.87 dBm | | tt | met on the schematic |
| Supply power with bias | at most 16 mW | 12.4 mW | | tt | met on the schematic |
| Whole IP from power-up, gm of a 729 MHz tone | at least 30 mS | 35.6 mS | 29.3 mS | ss_cold | met at tt, missed at ss_cold, open |
| Start-up time | at most 10 us | 1.69 us | 2.52 us | ss_cold | met on the schematic |
| Start-up with vdd up and the bias held off | at most 10 us | 1.69 us | 2.52 us | ss_cold | met on the schematic |
| Smallest Re(Z_in), 10 MHz to 20 GHz | at least 0 ohm | 0.54 ohm | 0.52 ohm | ss_cold | met on the schematic |
| Phase margin of the Rf loop, input open | at least 45 deg | 62.7 deg | 62.6 deg | ss_cold | met on the schematic |
| Model against transistors | at most 0.5 dB | | | | not built, open |

The open rows and every part that is not built yet are listed in
`signoff/pending`, with their reasons. `doc/attempts/` records what was tried
for each missed row.

| Corner | Process | vdd | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -30 C | high |
| ff_hot | ff | 1.98 V | 110 C | low |
| sf_hot | sf | 1.62 V | 110 C | high |
| fs_cold | fs | 1.98 V | -30 C | low |

## Ports

| Port | Direction | Description |
|---|---|---|
| `rfin` | input | 50 ohm RF input, DC near 0.85 V set inside, driven through an off-chip DC block |
| `outp`, `outn` | output | differential current into the TIA's virtual ground at 0.6 V |
| `lop`, `lon` | input | switch gates, driven by the LO outside the IP |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

```
.subckt lna      rfin outp outn lop lon vdd vss
.subckt lna_core rfin outp outn lop lon pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss
.subckt lna_bias pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss
```

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (`lna_inv`, `lna_gma`, `lna_gmb`, `lna_sw`, `lna_bias`, `lna_decap`), schematic and symbol each |
| `netlist/` | hand-written SPICE levels above the leaves (`lna_core`, `lna`) |
| `benches/` | one ngspice deck per bench |
| `measure/` | the measurement code that the benches' post scripts run |
| `tests/` | pytest tests of the measurement code, with the inputs we wrote in `tests/cases/` |
| `signoff/` | sign-off configuration, the specification's limits and the list of open items |
| `doc/` | design review, design failures and attempts at missed limits |

## Use

The project needs these tools on PATH: `signoff`, ngspice, xschem and make,
with the SKY130 PDK under `$PDK_ROOT`. `signoff` is the sign-off command. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items in
`signoff/pending`.

    make sim     # every bench at tt, printing its figures
    make test    # what CI runs: netlists, pytest, then signoff run on signoff/lna.toml

`.ci/run` installs what it uses (Debian packages where a command is missing,
pytest and NumPy in a virtual environment under `build/`) and then runs
`make test`.
