# satnic LNA datasheet

`lna` is an inductorless low-noise transconductance amplifier for the 600 to
960 MHz cellular receive bands on SKY130. It takes the antenna signal from a
50 ohm source and drives a differential current into a passive mixer and its
TIA. A CMOS inverter with a feedback resistor Rf matches the input. A
push-pull gmA stage senses the inverter's output and a cascoded push-pull gmB
stage senses the input, so the inverter's channel noise reaches both outputs
in phase and cancels in the differential current. Each stage drives its
output through a 20 pF coupling capacitor and an on-chip switch. A
constant-gm bias with its own start-up sets every current, and there is one
gain setting.

The core (inverter, gmA, gmB, the coupling capacitors and the switch pair) is
drawn, 254.6 by 236.4 um, and is simulated from its extraction. The bias
(`lna_bias`) and the supply decoupling (`lna_decap`) are not drawn yet and
are simulated from their schematics.

Each figure in the text names its source:

| Source | Run | Netlist |
|---|---|---|
| sign-off | the sign-off runs named under Sign-off results, from which every table there is generated | core extracted, bias and decoupling from schematics |
| pad sweep | `make pad-allowance` on commit b8d286c | as sign-off |
| two-tone | `make two-tone`, recorded in `doc/linearity.rst` at commit 012637b | as sign-off |
| blocker records | `make model-records`, recorded in `doc/blockers.rst` | model, with transistor points as sign-off |
| design notes | `.ac` at tt in `doc/design.rst`, commit 58e2423 | schematic |

## Ports

| Pin | Position in `lna` | Direction | Function |
|---|---|---|---|
| `rfin` | 1 | input | RF input from a 50 ohm source, biased inside |
| `outp` | 2 | output | signal current of gmA through its switch, into the TIA |
| `outn` | 3 | output | signal current of gmB through its switch, into the TIA |
| `lop` | 4 | input | gate of the switch to `outp` |
| `lon` | 5 | input | gate of the switch to `outn` |
| `vdd` | 6 | supply | 1.62 to 1.98 V |
| `vss` | 7 | ground | |

    .subckt lna rfin outp outn lop lon vdd vss

The output signal i_d is half the difference of the currents that flow out
of `outp` and `outn` into their loads, and gm is i_d per volt of the
source's open-circuit voltage. On the drawn core `rfin` is on met3 at the
left edge, and `outp`, `outn`, `lop`, `lon` and `vss` are on met2 at the
bottom edge, mirror-symmetric about the centre line.

## DC interface

`rfin` sits at the inverter's own operating point, 0.871 V at tt and 0.81 to
0.93 V over the corners (pad sweep). It must be driven through a DC block,
because a DC path at the input would move the bias of every stage. The
benches use 100 pF.

The outputs are AC-coupled inside the IP, so no DC flows into the mixer
switches or the TIA whatever the mismatch. Each stage output is held at
vdd/2 by its own loop in `lna_bias`, within 9.2 mV at every corner and
29.3 mV over ten mismatch samples at tt (sign-off). The DC level of `outp`
and `outn` is set by the TIA alone.

Every bench holds the TIA virtual ground at 0.6 V, loads each output with a
kit resistor of about 25 ohm to it, and holds `lop` and `lon` at vdd. The
specified figures hold with each output loaded by at most 25 ohm to the
virtual ground. A higher TIA input resistance lowers gm, and with 50 ohm on
each side gm falls below the specification's 30 mS at sf_hot. The
800 um switches are sized for 4.1 ohm at ss_cold, where body effect leaves
them about 0.14 V of overdrive. A higher TIA common mode or a lower LO high
level raises their resistance and their distortion.

The IP is specified with the TIA's virtual ground at 0.6 V and the switch
gates at vdd. A common mode down to 0.3 V lowers the switches' on-resistance
(from 4.1 to 1.3 ohm at ss_cold) and changes transconductance and S11 by
less than 0.05 dB (`ac_tia` diagnostic, IIP2 attempt 6). Below 0.3 V the
switches' gate-source voltage at a 1.98 V supply would pass the device's
nominal 1.8 V.

The outputs are not balanced in signal, because gmB/gmA is set for noise
cancellation rather than equal currents. `outp` carries about a quarter less
signal current than `outn` at tt (design notes), and the TIA must take the
resulting common-mode current.

## Supply, temperature and start-up

The IP runs from 1.62 to 1.98 V at -30 to 110 C. The benches feed vdd
through 1 ohm, and `lna_decap` decouples it inside the IP. There is no
enable input, so the IP draws its current whenever vdd is up.

- Start-up, from vdd at 90 % of a 10 us ramp until the supply current and
  both stage outputs have settled, or from vdd already up with every bias
  node off, whichever is slower, takes at most 5.75 us at the corners
  (ff_hot_high_passives, the held start), at most 6.49 us at every process
  corner with 1.62 and 1.98 V and -30 and 110 C (ff_hot_high_passives at
  1.62 V and -30 C), and at most 4.24 us over ten mismatch samples at tt
  (sign-off).
- After a supply step from 1.62 to 1.98 V or back (100 ns edges) the supply
  current and both stage outputs settle within 4.64 us, and after a 1 us,
  0 dBm burst at 699 MHz both outputs are back within 50 mV of their level
  within 2.85 us, at every corner (sign-off). The output loops hold no slew
  boost or threshold and settle without a limit cycle (`doc/stability.rst`).
- gm moves by at most 1.58 dB over supply and temperature within one process
  corner (ff_hot_high_passives, sign-off).

## Power

The IP draws 14.69 mW at tt, 1.8 V and 27 C, bias included, and 13.65 to
15.62 mW over 30 mismatch samples at tt, with a standard deviation of
0.39 mW (sign-off, from a transient of the whole IP). The specification's
limit is 16 mW at tt, mismatch included.

## Sign-off results

The tables and curves below are generated from the sign-off runs named
here, and the sign-off figures in the text come from the same runs.

<!-- generated: run -->

Every row at every corner, with its margin and the netlist it ran on:

<!-- generated: rows -->

<!-- generated: plots -->

The `iip2` and `iip2_mismatch` rows are open for the reason given under
Linearity. "From" says what the figures were simulated on: "extracted" is
the drawn core's extraction with the bias and decoupling from their
schematics, and "model" is the real-number model fitted at that corner.
The status text is the sign-off's own, which says "on the schematic" for a
cell simulated from the netlist that its `extracted` key names.

## Input capacitance and the pad allowance

The inverter and Rf set the real part of the input near 50 ohm. The IP's own
capacitance lies in parallel, mostly the gmB gates and the parasitic
capacitance of the PMOS gate nodes, which the coupling capacitors pass to the
input. At 960 MHz (pad sweep):

| Corner | Input capacitance, pF | `rfin` DC, V |
|---|---|---|
| tt | 0.956 | 0.871 |
| ss_cold | 1.080 | 0.880 |
| ff_hot | 0.910 | 0.877 |
| sf_hot | 1.162 | 0.815 |
| fs_cold | 0.782 | 0.930 |
| ff_hot_high_passives | 1.114 | 0.838 |

The chip's pad and ESD structure add their capacitance in parallel. The pad
sweep places a capacitor `c_pad` from `rfin` to vss beside the IP and reads
the chip input. Worst over the six corners (S11, gm and NF at sf_hot, for
every value):

| c_pad | S11, dB | gm, mS | NF, dB |
|---|---|---|---|
| 0 | -10.46 | 33.12 | 3.140 |
| 50 fF | -10.30 | 33.09 | 3.160 |
| 100 fF | -10.14 | 33.05 | 3.181 |
| 125 fF | -10.05 | 33.04 | 3.192 |
| 200 fF | -9.81 | 32.98 | 3.224 |
| 0.5 pF | -8.87 | 32.75 | 3.365 |
| 1 pF | -7.49 | 32.26 | 3.631 |
| 2 pF | -5.39 | 30.98 | 4.257 |

**The pad and ESD structure may add at most 0.5 pF at `rfin`.** S11 at
sf_hot sets this alone, at about 3 dB per pF. Up to about 0.3 pF the IP
keeps its own 1.5 dB of S11 margin. gm stays above 30 mS up to 2 pF, and NF
passes 4 dB between 1 and 2 pF. The sweep models the pad as a lossless
linear capacitor, so the resistance and junction nonlinearity of the real
ESD structure must be checked on the chip.

The allowance holds for nominal devices. Over ten mismatch samples at
sf_hot the IP alone reads -10.53 to -10.29 dB (row `s11_mismatch_sf_hot`,
sign-off), so mismatch takes about 0.2 dB of the margin.

With `rfin` open the Rf loop keeps at least 59.1 degrees of phase margin, and
the real part of the input impedance stays positive from 10 MHz to 20 GHz
(at least 0.36 ohm, sign-off). The IP is therefore stable with any passive
source.

## Linearity

### IIP2

IIP2 is fitted to single 729 MHz tones at -52 and -46 dBm, and the fit
measures the circuit only where the second harmonic rises 12 +/- 1 dB per
6 dB up to a third tone at -40 dBm. The held-on switches carry no DC, and
the kit's nfet_01v8 model steps the terminal capacitance of each switch by
274 to 310 fF at V_DS = 0, as source and drain swap roles (`switch_step`
at commit 360d76a, 0.6 V common mode, five corners). The step adds a
second harmonic that grows with the tone amplitude rather than its square,
and the charge partition plays no part in it. On the drawn core the `iip2`
bench reads -3.38 dBm (ss_cold) to +10.60 dBm (fs_cold), with the harmonic
rising 1.9 to 12.0 dB per 6 dB over its two steps, outside the window at
every corner (sign-off). On the schematic no
set of levels gave a square law at every corner. The `iip2` and
`iip2_mismatch` rows are therefore missed and stay open
(`doc/linearity.rst`).

The `iip2_diag` rows stand in for them. They run the same tones through the
drawn core with each switch held off V_DS = 0 by about 1.7 mA of DC from the
bench, and every run passes the square-law check. They read +16.22 dBm at tt
and +10.98 dBm at worst (ff_hot_high_passives), and +15.63 dBm at worst over
six mismatch samples at each of tt, sf_hot and fs_cold (sign-off), against
the +10 dBm limit.

The fit is checked against the specification's two-tone case in the product
as it is: Rx at 729 MHz (-60 dBm), Tx at 1428 MHz (-26 dBm) and a blocker at
699 MHz (-30 dBm). IM2 at 729 MHz is referred to the input through the gm of
the same run (two-tone).

| Corner | IM2 at the input, dBm | IIP2, two tones, dBm | IIP2, `iip2_diag` fit, dBm |
|---|---|---|---|
| tt | -79.0 | +23.0 | +15.3 |
| ss_cold, for information | -71.2 | +15.2 | +19.0 |

At tt the two-tone figure lies 7.7 dB above the fit, and at ss_cold 3.7 dB
below it. These figures hold with vdd fed through 1 ohm, as in every bench.
The IP's own even-order supply current at the Tx - blocker beat (729 MHz)
reaches the outputs through the impedance that feeds vdd and sets much of
the IM2, so a chip whose supply is softer at 729 MHz reads a lower IIP2.

### IIP3

IIP3 from a two-tone transient at tt, with Tx at 699 MHz (-26 dBm) and the
blocker at 714 MHz (-30 dBm), is -8.72 dBm against the specification's
stretch goal of -10 dBm (sign-off). The iip3 deck analyses a window that
starts 27 ns after the tones, and a blocker deck that waits 1 us for the
bias moved IIP3 by up to 0.35 dB at similar levels (blocker records), so
take this figure as good to a few tenths of a dB.

### Under a blocker

With a 699 MHz blocker and a small 729 MHz tone through the drawn core
(blocker records of the previous core with eleven gmB units, transistor
figures, tt and ss_cold; `make model-records` was not rerun on this core):

| Blocker, dBm | Compression, dB | Desense, dB | IIP3, dBm | IIP2, dBm |
|---|---|---|---|---|
| -40 | 0.01, 0.01 | 0.01, 0.02 | -8.94, -11.13 | +28.9, +17.0 |
| -30 | 0.06, 0.10 | 0.13, 0.22 | -8.62, -11.14 | +35.9, +12.7 |
| -25 | 0.18, 0.29 | 0.35, 0.63 | -8.01, -10.70 | +27.2, +6.7 |
| -20 | 0.45, 0.71 | 0.87, 1.35 | -6.92, -8.22 | +16.0, +5.4 |
| -15 | 0.95, 1.93 | 1.66, 3.61 | -3.57, -6.51 | +15.7, +0.5 |

Each cell gives tt first, then ss_cold. IM2 rises faster than a square law
under a strong blocker, so at ss_cold the IIP2 falls below +10 dBm for
blockers above about -30 dBm. The single-tone `iip2` row is missed as well
(see IIP2 above). The transistor IIP2 figures are still settling at the end of
the run and read about 0.8 dB high. The real-number model follows
compression, desense and IIP3 up to a -30 dBm blocker and overstates the
first two above it, which is the safe side, but its IIP2 does not fall with
the blocker and reads 4.7 dB high at -30 dBm and 16.9 dB high at -15 dBm at
ss_cold. Chip simulations of strong blockers must not take the model's IM2
as the IP's. Above about -15 dBm the model's cubic turns back and is of no
use.

## Real-number model

`model/lna_model.sv` stands in for the IP in chip simulations. It is a
real-number SystemVerilog model, not for synthesis, that Verilator runs:

    i_d = g1 H(f) v + g2 v^2 + g3 v^3,   v = v_s + v_n,   H = 1 / (1 + j f / f_p)

| Port | Type | Function |
|---|---|---|
| `clk` | logic | one sample per rising edge, `STEP_S` apart |
| `noise_en` | logic | adds the input-referred noise v_n when high |
| `vs` | real | open-circuit voltage of the 50 ohm source, V |
| `id` | real | differential output current (i(outp) - i(outn))/2, A |

The parameters of each corner come from a file that the sign-off's `model`
bench writes after fitting the transistors at that corner (g1 and f_p from
`.ac` at 600 and 960 MHz, v_n from `.noise` at 729 MHz, g2 and g3 from single
tones with the switches held off V_DS = 0). Give it with
`+lna_model_parameters=FILE`, and seed the noise with `+lna_model_seed=N`.
The model stops on a missing or malformed file. The bench then runs the
model and the transistors with the same 729 MHz tone at -30 dBm, and the
specification asks for their transconductance to agree within 0.5 dB.
Parameters and the model's own figures at each corner (sign-off):

<!-- generated: model -->

The model holds from 600 to 960 MHz. It has no input or output impedance,
so S11 and the mixer's loading come from this datasheet. Its output has no
high-pass, so DC and low-frequency products of g2, which the IP's output
capacitors block, reach `id`. Its nonlinearity is a cubic fitted below
-40 dBm; how far that holds under a blocker is given under Linearity.
`doc/model.rst` describes the fit and its checks.

## Changes from the 1 V original

The original is the thesis "Inductorless LNA and Harmonic-rejection Mixer
for Wideband Direct-conversion Receiver" (A. Chu, Master's thesis, Lund
University, 2015). Its LNA was simulated at 1 V in 28 nm CMOS as a
schematic with an ideal TIA and three output ports for carrier aggregation
(Section 2.1), and its summary in Table 6.3 is at nominal conditions. This
IP keeps its topology (Section 4.1.1) and its push-pull stages with their
gm2 null (Section 4.1.4).

| Figure | Thesis, Table 6.3 (Section 6.2.1) | This IP, tt | This IP, worst corner |
|---|---|---|---|
| Supply | 1 V | 1.8 V | 1.62 to 1.98 V |
| Supply current or power | 9.3 mA at 1 V | 14.69 mW | |
| S11 | -13.3 dB at 1 GHz | -14.99 dB | -10.46 dB |
| NF | 1.62 dB at 1 GHz | 2.46 dB | 3.14 dB |
| IIP2, two tones | +16.2 dBm | +23.0 dBm | +15.2 dBm (ss_cold, the only other corner run) |
| IIP3 | -4.3 dBm | -8.72 dBm | |
| Gain control | 0, -6 and -12 dB | none | |

This IP's figures come from the sign-off and the two-tone run. The thesis
gives 55 mS of LNA transconductance (Section 6.2) and 17 mS after its mixer,
by definitions that differ from our gm, so we do not compare gm.

### Cascodes and headroom at 1.62 V

The thesis cascodes only gmB, to raise its output resistance (Section
5.2.1), and uses the cascodes as gain-step switches (Section 5.2.2). Here
gmA is two half units of gmB's cascoded stack (NMOS, NMOS cascode, PMOS
cascode and PMOS), so both stages run at the same V_DS and their ratio is the unit
count. In the first cut a plain gmA beside a cascoded gmB kept the ratio
near 8.5 to 9 on the schematic (`doc/design_review.rst`, R4-3).

Four devices must fit in 1.62 V at -30 C. With each stage output held at
vdd/2, each half of the stack has about 0.81 V. The smallest V_DS - V_DSAT
of any stack device is 126.6 mV at sf_hot and 99.9 mV at ff, 110 C and
1.62 V, against our own limit of 50 mV (sign-off).

The cascode gates `vcasn` and `vcasp` come from replicas at the stack's own
current density, so they track its V_GS, V_DSAT and body effect. A cascode
gate that followed the reference current had put the gmB NMOS cascode in
triode at ff_hot on the first cut's schematic (`doc/design_review.rst`,
R3-5).

### Lower fT

The thesis puts the fT of its devices in the range of 100 GHz (Section 2.2)
and uses 80 nm gain devices (Section 5.2.2). SKY130's shortest channel is
0.15 um and its fT is far lower, so the same gm comes with far more gate
capacitance. The input capacitance, 0.78 to 1.16 pF here, therefore sets S11
and NF at 960 MHz and leaves the chip 0.5 pF for its pad. The thesis
already found the gmB gates limiting the match (Sections 4.1.2 and 4.1.5)
and the cancellation weakening as the input capacitance shunts the source
(Section 4.1.3).

Short devices also lose output resistance to DIBL, which raised the input
resistance at L = 0.15 um, so the NMOS unit and the inverter PMOS use
L = 0.18 um (`doc/failures.rst`).

### gm ratio and Rf

gmB/gmA is 10 by unit count, ten units for gmB and two half units for gmA
on one centroid of one matched row. Rf is four res_high_po strips of five
squares, 475 ohm in a DC run, so the cancelling condition 1 + Rf/Rs
(Section 4.1.3) comes to 10.5. The capacitance at `rfin` weakens the
cancellation. A current injected at `x` moves `x` 12 times as far as `rfin`
at tt, while the two paths stand at 8.95 to 1, so about half of the
inverter's noise current still reaches the output. The inverter makes only
about 9 % of the added noise, against 56 % from gmB, so Rf is chosen for
the match, gm and noise together (design notes).

The previous core had eleven gmB units and three inverter NMOS units, and
its match kept only 0.06 dB of margin over mismatch at sf_hot, where the
inverter's gm falls and Rf rises. A fourth inverter unit and a 400 um PMOS
give the inverter a third more current, and the gmB unit given up keeps the
power near 14.8 mW. Eleven units with Rf at 500 ohm would give about 2 mS
more gm, but cost 0.9 mW and 0.85 dB of S11 at sf_hot.

The thesis sets Rf at 700 ohm (|Av| = 9.6, Section 6.2) and sizes gmB/gmA to
Rf/Rs - 1 for balanced outputs, accepting less cancellation (Section 4.1.3).
We keep the cancelling ratio and accept unbalanced outputs. A ratio below
1 + Rf/Rs would trade noise for gm, because gmA's current is worth about
|Av| times as much as gmB's while the inverter's noise and second-order
distortion no longer cancel. The worst corner gives 33.12 mS against 30 mS
(sign-off), so we did not need the trade.

### Output coupling and DC loops

The thesis self-biases each PMOS through a 20 kohm resistor from its drain
(Section 4.1.4) and biases from an ideal current source (Section 6.2.4).
Here each stage output reaches its switch through 20 pF of MIM, and an
output loop per stage senses the output through 50 kohm and sets the
stage's PMOS mirror to hold it at vdd/2. Replica bias legs, tried first, let
179 to 518 uA of DC reach the TIA over five mismatch samples at tt on the
first cut's schematic (`doc/design_review.rst`, R3-1). The output loops keep at least 52.0 degrees
of phase margin at both supply ends (loop b at ss_cold and 1.62 V,
sign-off). Their amplifiers are linear over about 1.3 V of error and need no
slew help, because the switched slew boosts of an earlier version held limit
cycles of up to 1.1 V at 1.98 V.

### Gain steps

The thesis splits gmA and gmB into four switched sub-stages for 0, -6 and
-12 dB (Sections 4.1.6 and 5.2.4). This IP has one gain setting, and gain
steps come in a later revision.
