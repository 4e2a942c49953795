Design review cases
===================

These cases came from a second reading of the plan and the specification. Each one is
entered as a rule in the description of its part (docs/dac8.md), and the cases whose part
is not built yet stay open rows in signoff/pending until that part lands.

Latch that never holds
----------------------

The dc testbench keeps clk high, and the settle and glitch testbenches change the code
while clk is low. A latch that stays transparent with clk low therefore moves outp before
the clk edge, and both dynamic measures read a small, passing value. The latch must get an
own row at every corner: a code is latched, clk goes low, every d bit is inverted, and
outp and outn must both stay within 0.5 LSB of the held level. The settling measure must
also give no value when outp leaves the old level before the clk edge.

Open as ``todo:case:latch_hold``, to be built with dac8_latch and the settle testbench.

outn is never measured
----------------------

Every row of the specification is taken at outp. A segment whose outn switch never
conducts keeps outp correct while outn misses that segment's current at every code where
its bit is 0, so the 8-unit case gives an outn error of 8 LSB with every row passing. The
dc sweep must record outn as well, and own rows must hold its INL, DNL and full scale
((255 - code) x 1 uA) to the same limits as outp, at every corner. This costs no extra run.

Built with the dc testbench. The deck writes ioutn beside ioutp, and the own rows
inl_outn, dnl_outn and full_scale_outn of signoff/dac8.toml hold outn to the limits of
outp at every corner. They run in ``signoff run signoff/dac8.toml`` on the schematic core
until dac8_core has a layout. In tests/test_measure.py,
test_dead_outn_switch_fails_only_the_outn_rows is the 8-unit case above, and
test_complementary_outn_has_the_same_worst and test_rising_outn_fails cover the rest of
the outn measure.

Glitch area holds the 1 LSB step
--------------------------------

The deviation from the final level over the 127 to 128 step contains the step itself.
With 1 mV per LSB and an output time constant near 1.9 ns, a glitch-free step already
integrates to about -1.9 pV*s (1.9 ns x 1 mV), plus 1 mV times the switching delay. A
real glitch of the same time constant and opposite sign cancels against it, so a glitch
near 3.75 pV*s reads below the 2.0 pV*s limit while a clean DAC with 0.2 ns of delay
fails. The measure must subtract a glitch-free 1 LSB step with the same delay and time
constant from the waveform and integrate the absolute value of the remainder. A test
with a hand-made waveform must check the subtraction against the 1.9 pV*s figure.

Open as ``todo:case:glitch_step_subtraction``, to be built with the glitch testbench.
