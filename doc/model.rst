Real-number model
=================

``model/lna_model.sv`` is the view that chip simulations use in place of
the transistors. It is a real-number SystemVerilog model, not for
synthesis, that Verilator runs:

    i_d = g1 H(f) v + g2 v^2 + g3 v^3,   v = v_s + v_n,   H = 1 / (1 + j f / f_p)

v_s is the open-circuit voltage of the 50 ohm source, as in the
specification's definition of transconductance, so the model assumes the
input match that the transistors show. v_n is the input-referred noise
voltage, white, from a seeded xorshift generator with a Box-Muller step.
i_d is (i(outp) - i(outn))/2 into the TIA's virtual ground. The pole is a
bilinear one-pole section at the sample rate of ``clk``.

.. list-table::
   :header-rows: 1

   * - Port or parameter
     - Meaning
   * - ``clk``
     - one sample per rising edge
   * - ``noise_en``
     - adds v_n when high
   * - ``vs``
     - source open-circuit voltage, V (real)
   * - ``id``
     - differential output current, A (real)
   * - ``PARAMETERS``
     - the parameter file, or ``+lna_model_parameters=FILE``
   * - ``STEP_S``
     - time between rising edges of ``clk``, s
   * - ``+lna_model_seed=N``
     - seed of the noise generator (1 by default)

The parameter file holds ``g1_s``, ``pole_hz``, ``g2_a_per_v2``,
``g3_a_per_v3`` and ``noise_v_per_rthz``, one ``name = value`` line each
after a comment sentence. The model stops with ``$fatal`` on a missing file,
a missing, repeated or unknown name, a value that is not a plain number, or
a gain or pole that is not positive, because a half-read file would give
plausible wrong figures.

Fit at each corner
------------------

The ``model`` bench (``measure/model_bench.py``, a command bench of
``signoff/lna.toml``) fits the parameters from the transistors at the corner
it runs at, through signoff's header and netlists, so the drawn core's
extraction is in every fit:

- g1 and f_p through ``|gm|`` at 600 and 960 MHz from ``.ac``
  (``benches/model_ac.sp``). Nothing at 729 MHz goes into the fit.
- v_n from ``.noise`` at 729 MHz (``benches/model_noise.sp``), referred to
  v_s with the source resistor silent.
- g2 and g3 from the single tones of the ``iip2_diag`` deck at -52, -46 and
  -40 dBm, which must pass that bench's own square-law window. g2 comes from
  the lower two tones, g3 from the compression of the fundamental between
  the lowest and the highest. We fit on the deck that holds each switch off
  V_DS = 0, because through switches with no DC the step in the switch
  model's terminal capacitance at V_DS = 0 sets the second harmonic
  (``doc/linearity.rst``), and the model must carry the circuit's g2, not
  the step's.
- The real model takes ``|g2|`` and ``|g3|`` with the sign of their real part
  against g1, so g3 < 0 means compression.

The bench then writes ``lna_model.txt``, builds the testbench with Verilator
through ``make model-testbench`` in its own run folder, and runs it with a
729 MHz tone at -30 dBm. The same tone runs through the transistors
(``benches/model_tone.sp``, the product as it is, 16 periods analysed).
``gm_error_db`` is the size of 20 log10 of the ratio of the two
fundamentals. The bench also prints the model's own NF (from 2^20 noise
samples, averaged over the 600 to 960 MHz bins against the model's own
gain), IIP2 (tones at -52 and -46 dBm) and IIP3 (Tx at 699 MHz, -26 dBm,
and a blocker at 714 MHz, -30 dBm), and exits non-zero if any simulation,
the build or a fit fails. A corner takes about 60 s of one core.

Two rows judge it at every corner: the specification's ``model`` row
(``gm_error_db`` at most 0.5 dB) and our ``model_gm`` row (the model's own
gm at least 30 mS), since chip simulations see the model's gain and not the
transistors'. The planted fault ``tests/faults/bias_resistor_length.patch``
draws the beta multiplier's degeneration resistor 62.5 um long instead of
32.5 um. Every current follows it, the transistors lose about 3 dB of gm,
and the refitted model carries the loss into ``model_gm``. In the CI run of
commit ee69755 the model reads 21.87 to 26.78 mS with the patch over the six
corners (33.49 to 38.25 mS without it), under 30 mS at every corner. The first
version drew 42.5 um, which left the model's tones at ``ss_cold`` outside
the square-law window on the ten-unit core, so the row had no value there
and the fault did not count as caught (design failures).

Checks a second way
-------------------

Each check below used ``signoff sim signoff/lna.toml BENCH --corner C`` on
commit 16a785f or later, which has the same circuit as the named sign-off
run.

- gm: the transistor tone at -30 dBm gave 36.94 mS at tt against 37.23 mS
  from ``.ac`` at 729 MHz. The 0.07 dB between them is the compression of
  the tone, which g3 predicts as 0.06 dB.
- g3: from that compression g3/g1 comes to -25.7 V^-2 against -23.3 V^-2
  from the fit at -52 to -40 dBm, at tt.
- NF: the model's own NF at tt read 2.36 dB against 2.34 dB from the
  ``noise`` bench's ``.noise`` at 729 MHz. A first version that averaged only
  the bins from 690 to 768 MHz read 2.45 dB, within its own scatter of
  about 0.08 dB per sigma, so the average now covers the band.
- IIP2: the model's fit of its own tones gives the ``iip2_diag`` figure of
  the same corner within 0.1 dB (+28.69 against +28.61 dBm at tt, +11.98
  against +11.90 dBm at ff_hot_high_passives), as it should, since its g2
  comes from those runs.
- Mismatch: three samples at tt gave ``gm_error_db`` from 0.021 to 0.022 dB
  and model IIP2 from +23.4 to +35.3 dBm, inside the ``iip2_diag_mismatch``
  range.

Limits of the model
-------------------

- It holds from 600 to 960 MHz. The pole is fitted to the band edges only.
- Its nonlinearity is a cubic fitted below -40 dBm. Under a 699 MHz blocker
  it follows compression, desensitisation and IIP3 of the drawn core up to
  -30 dBm, but not the fall of IIP2 (4.7 dB high at -30 dBm and 16.9 dB high
  at -15 dBm at ``ss_cold``), and its cubic turns back above about -15 dBm
  (``doc/blockers.rst``).
- Its output has no high-pass. The circuit's 20 pF output capacitors block
  DC and the low-frequency products of g2, which the model passes to
  ``id``.
- It has no input impedance and no output impedance. A chip simulation that
  needs S11 or the mixer's loading must take them from the datasheet.
- Its noise is white at the density of 729 MHz, where the transistors' NF
  rises by a few tenths of a dB towards 960 MHz.
