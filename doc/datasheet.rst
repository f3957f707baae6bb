oromixedloop datasheet
======================

oromixedloop is a second-order, single-bit sigma-delta modulator for the
acoustic channel of a wearable stethoscope, in SKY130. It converts a 20 Hz to
10 kHz band at a 2.56 MHz clock (OSR 128) with a 1 V peak differential full
scale, from 1.7 to 1.9 V and -20 to 85 C. The first integrator is
continuous-time, so the input is never sampled and the loop filters its own
aliases; the second is switched-capacitor, so its coefficient is a capacitor
ratio.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - analog in
     - Differential input, 1 V peak differential full scale. The pins must be
       DC-coupled at a common mode of 0.6 V within 30 mV; each leg sees 16 kOhm
       to a virtual ground at 0.6 V.
   * - clk
     - digital in
     - 2.56 MHz, 50 % duty within 1 %, 10 ps rms jitter or less.
   * - vref
     - analog in
     - 0.5 V reference from the chip; it sets full scale across the on-chip
       Rref, so full scale tracks the input resistors.
   * - test_mode
     - digital in
     - Ties the inputs to vcm and adds a current of Idac/8, a quarter of full
       scale. Driven by the self-test logic.
   * - rst_n
     - digital in
     - Power-on reset, active low. While it is low the DAC's bias-line filters
       are bypassed and follow the reference; they open over a few
       microseconds after it rises. It must stay low for at least 6 us after
       vdda and vref have reached their levels, as the loop testbenches hold it
       (released at 8 us after a 2 us supply ramp).
   * - dout
     - digital out
     - Bit stream, 1 for a positive decision, valid a few nanoseconds after
       the rising clock edge until the next one.
   * - vdda, vddd, vss
     - supply
     - Analog and digital supplies, 1.7 to 1.9 V, and ground.

The self-test logic (``rtl/selftest.sv``) adds the tester pins TEST_EN,
TEST_SDO and TEST_DONE and takes the chip's clock and power-on reset.

Operation
---------

The loop is, with u and v in units of full scale and the states in volts,

.. code-block:: text

   y1[n+1] = y1[n] + a1 (u[n] - v[n])
   y2[n+1] = y2[n] + a2 y1[n]
   v[n]    = sign(b1 y1[n] + b2 y2[n])

with a1 = 0.24 at typical, a2 = 0.25 and b1/b2 = 0.6. Because a1 = T/(Rs Ci)
follows the spread of resistors and capacitors, it reaches 1.37 times its
typical value at the fast corner. Every state scales with a1 while the bit
stream does not, so the coefficients were picked at the largest a1 and at
1.7 V, up to overload, with y1 taken at both ends of the DAC window as well as
at the samples (``python -m oromixedloop.loop``, 2^17 clocks a run). The ideal
loop peaks at 88 dB SQNR, overloads near 0.92 of full scale, and keeps every
integrator output between 24 and 76 % of a 1.7 V supply.

Timing within a clock period, from CLK rising at the clock block's input, in
ns between 50 % crossings, worst of four clocks with 2 mV at the comparator
(timing bench at ss_cold and ff_cold, ``signoff sim signoff/oromixedloop.toml
timing``, run folders ``build/benches/timing_ss_cold`` and
``build/benches/timing_ff_cold`` of commit 3834362's benches). The cells are
the kit's netlists, which carry no junction areas, with estimated wire loads on
the clock and phase lines. A copy with junction areas was about 10 % slower
and had longer margins.

.. list-table::
   :header-rows: 1

   * - Event
     - ss_cold
     - ff_cold
   * - ph1e falls (bottom plates open)
     - 0.19
     - 0.12
   * - clkc rises (comparator fires)
     - 0.48
     - 0.27
   * - ph1 and ph1b off
     - 1.33
     - 0.78
   * - decision settled
     - 1.80
     - 0.65
   * - ph2e rises
     - 3.03
     - 1.66
   * - retiming flop clocked (delay line tap 6)
     - 3.25
     - 1.77
   * - DOUT and its complement settled
     - 3.61
     - 1.95
   * - ph2 and ph2b on
     - 3.78
     - 2.06
   * - DAC window opens (dz falls)
     - 4.40
     - 2.40
   * - ph2e falls
     - T/2 + 0.30
     - T/2 + 0.17
   * - ph2 and ph2b off
     - T/2 + 1.29
     - T/2 + 0.76
   * - ph1e rises
     - T/2 + 2.99
     - T/2 + 1.65
   * - DAC window closes (dz rises)
     - T/2 + 3.73
     - T/2 + 2.08
   * - ph1 and ph1b on
     - T/2 + 3.91
     - T/2 + 2.10
   * - window width
     - 194.75
     - 195.11

The rows of the timing bench hold four margins above 0.3 ns at both corners:
the decision before the retiming clock (1.44 and 1.12 ns), DOUT before the
window opens (0.77 and 0.44 ns), the non-overlap of the phases (1.46 and
0.74 ns) and the bottom plate first (0.77 and 0.45 ns).

Self-test
---------

With TEST_EN high the logic synchronises it in two flops and raises
test_mode, skips 32 clocks, counts the ones of 256 clocks and shifts out the
9-bit count and a pass bit (count 152 to 168), MSB first, one bit a clock on
TEST_SDO, with TEST_DONE high from the first bit. The tester samples TEST_SDO
on falling clock edges. In the first whole sign-off run the count was 158 to
160 at the four corners and at both ends of the input common-mode range, and
154 to 162 over four mismatch samples, with -0.25 of full scale held on the
pins; with test mode dead that input would count about 96.

Results
-------

Figures of the transistor benches are in the README, with the run that made
them. The input-referred noise is 6.06 uV rms at ss_hot with integrator1 and
its DAC extracted, against 8 uV. The model-based rows are open;
``signoff/pending`` lists them with their reasons.
