========================
Hazel-Sigma datasheet
========================

1. Design
=========

Hazel-Sigma is a fully differential switched-capacitor delta-sigma modulator on SKY130 for the
diagnostics monitor of a 1.8 V optical transceiver. A single low-distortion loop with noise
coupling converts a differential input into a three-level bitstream at 512 kHz. One OTA (OTA1)
realises the double integrator of H(z) = (0.4z^-1 - 0.3z^-2)/(1 - 2z^-1 + z^-2), and a second OTA
(OTA2) sums the feed-forward input, the loop-filter numerator and the delayed quantization error
ahead of two comparators. The noise transfer function is
NTF(z) = (1 - z^-1)^3/(1 - 1.6z^-1 + 0.7z^-2). A 7-bit charge-injection trim at OTA1's summing node
cancels the input offset, and the calibration logic sets it after reset with the inputs shorted.
The same logic delivers the sinc2 output and clears the loop after an overload.

The main figures are listed below. Each measured figure names the run that made it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Sampling rate, oversampling ratio, signal band
     - 512 kHz, 64, 4 kHz
     - design
   * - Full scale (FS)
     - 0.8 V differential (vrefp - vrefn)
     - design
   * - Quantizer and DAC
     - three levels (-FS, 0, +FS), thresholds at +-0.2 V on v/2
     - design
   * - Sampling capacitor Cs
     - 1 pF a side
     - design
   * - Offset trim
     - 7 bits, 0.3125 mV a step, +-20 mV input-referred (+18.02 mV and -18.30 mV reached at ff_hot)
     - design; reach from transistors, signoff sim of the trim_step bench at revision e0d260b
   * - Supply, temperature
     - 1.62 V to 1.98 V, -40 C to 85 C
     - design
   * - Power at 1.8 V, 27 C, typical
     - 156.6 uW
     - transistors, sign-off run of revision e069597
   * - Start-up calibration
     - 14,336 cycles, 28.0 ms at 512 kHz
     - RTL
   * - Maximum stable amplitude
     - 0.80 FS DC, -1.5 dBFS sine
     - model on the parameters of each corner, ``make model-sweep`` (design review, recorded runs)
   * - SNDR at -6 dBFS, 4 kHz band, worst corner
     - 74.49 dB (ff_hot, worst of 8 capacitor seeds)
     - model on the parameters measured at each corner, signoff sim of the model bench at revision e0d260b and sign-off run of revision e069597
   * - Dynamic range referred to a 0 dBFS sine, worst corner
     - 80.56 dB (ff_hot, worst of 8 capacitor seeds)
     - model, same run
   * - Dynamic range referred to the sine MSA, worst corner
     - 78.99 dB (ff_hot, worst of 8 capacitor seeds)
     - model, same run
   * - Input-referred offset after calibration
     - -0.29 mV to -0.06 mV over 24 mismatch samples
     - model with the offset of each transistor sample, sign-off run of revision e069597

2. Functions and pins
=====================

2.1 Modulator
-------------

The top level, hazel_modulator (circuits/hazel_modulator.spice), has the ports below. Digital
pins swing between vss and vdd.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - inp, inn
     - input
     - differential input around vcm, x = (inp - inn)/0.8 V, sampled while clk is high
   * - vrefp, vrefn
     - reference
     - 1.2 V and 0.4 V, the DAC levels and the trim divider
   * - vcm
     - reference
     - 0.8 V, common mode of the input, the outputs and the DAC
   * - vcmi
     - reference
     - 0.45 V, common mode of the OTA inputs
   * - ibias
     - bias
     - 2 uA into the IP
   * - clk
     - input
     - 512 kHz, 50 % duty, phase 1 while high
   * - trim0 to trim6
     - input
     - offset trim code, offset binary, trim6 is the MSB
   * - short
     - input
     - high ties both input branches to vcm and disconnects inp and inn
   * - clear
     - input
     - high resets CI and the holds
   * - yp, yn
     - output
     - decision y, yp high for +1, yn high for -1, both low for 0

Code 64 injects nothing. A higher code moves the output mean positive, by 0.3125 mV at the input a
step (nominal).

2.2 Calibration logic
---------------------

The calibration logic, hazel_cal (rtl/hazel_cal.sv), runs on the modulator's clock and has the
ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - modulator clock, every register on its rising edge
   * - rst_n
     - input
     - reset, asserted low at once, released after two rising edges of clk
   * - yp, yn
     - input
     - modulator decisions, both high is read as 0
   * - short
     - output
     - to the modulator's short, high during calibration
   * - trim[6:0]
     - output
     - to trim6 to trim0
   * - clear
     - output
     - to the modulator's clear, a register output
   * - cal_done
     - output
     - high from the end of calibration until the next reset
   * - data[15:0]
     - output
     - signed sinc2 output decimated by 128, +16384 for +FS
   * - data_valid
     - output
     - high for one cycle with each new data word

3. Operation
============

3.1 Normal operation
--------------------

In phase 1 (clk high) Cs samples the input through the bootstrapped switches, OTA2 sums v[n]/2,
and the comparators decide at the strobe near the end of the phase. In phase 2 the DAC level of
y[n] is applied to Cs, and OTA1 integrates the charge of Cs, the holds and the trim. The decision
stays on yp and yn until the next strobe, so it is valid at the rising edge of clk that follows.

Once calibration is done, the logic filters y with a sinc2 of two 128-cycle stages and writes a
data word every 128 cycles (4 kHz), which equals the input in FS times 16384. The first word after
cal_done holds only half a window, so data_valid starts with the second word, 256 cycles after
cal_done.

3.2 Start-up calibration
------------------------

After reset the logic asserts short, sets trim to 64 and holds clear high. clear falls on the
fourth rising edge of clk after the first one. The trim code is then found by a successive
approximation from the MSB, in seven steps of 2048 cycles each. Each step runs with the bit under
test set, clears both sinc2 integrators on its first edge, and sums the 2047 codes that follow with
weights of 1 to 1024 and back to 1, so no code of the previous trim enters the window. A positive
result means that the trim is too high, and the bit is cleared. At the end of the seventh step the
final code is loaded, short is released and cal_done rises, all on the same edge.

The sequence is summarised below.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - short
     - trim
     - cal_done
   * - Reset released
     - 2
     - high
     - 64
     - low
   * - Steps 1 to 7
     - 7 x 2048 = 14,336
     - high
     - bit under test set
     - low
   * - Conversion
     - until reset
     - low
     - final code
     - high

Calibration takes 28.0 ms at 512 kHz. Without noise the search leaves an input-referred offset
between -1 step and 0 (-0.3125 mV to 0 mV). In the model at ideal parameters with input-referred
offsets of +9.3 mV and -5.9 mV (the extremes of the offset_sampled row in the sign-off run of
revision 4f7ba34), the search ends at codes 34 and 82 with -0.075 mV and -0.275 mV left
(doc/plots/calibration.png, made by ``make plots``).

.. figure:: plots/calibration.png

   Trim code in each step and the offset left at that code, model at ideal parameters.

The short input disconnects inp and inn from both input branches. With short asserted and the pins
at +0.5 FS the sinc2 mean was 0.0000 FS, as at xin = 0 without short (``make short-check``, typical
corner, design review, section 3). The calibration bench simulates each mismatch sample's offset with the pins at +0.5 FS and at
-0.9 FS and runs the search on the model for both; the pins move the offset by at most 3.4 uV
(section 5, row offset_calibrated).

3.3 Overload and maximum stable amplitude
-----------------------------------------

The loop is stable for DC inputs up to 0.80 FS and for sines up to -1.5 dBFS in the model on the
parameters that the model bench measured at each corner (``make model-sweep``; 0.82 FS at tt and
ss_cold, 0.80 FS at ff_hot; stable meaning that OTA1's output never reaches its limit). Inputs must stay within this maximum stable amplitude (MSA). Above it the loop
can run away and repeat one code.

The logic watches the codes in every cycle. After a run of 64 equal nonzero codes it raises clear
for 4 cycles, which resets CI and the holds, and starts counting again after the pulse. A run of
64 lasts 125 us. In the model at ideal parameters the longest run of equal nonzero codes is 10 at
0.82 FS DC (4096 cycles) and 13 over the eight 4096-cycle records of a sine at -1.4 dBFS, from a
run of model.loop at revision 273b6d4.

4. Area
=======

The drawn blocks have the areas below, from ``signoff run signoff/hazel_core.toml`` of revision
e069597.

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Area each (um2)
   * - caps_int1
     - 1
     - 21,827
   * - bootstrap_switch
     - 2
     - 472.4
   * - ota1 (OTA1)
     - 1
     - 28,025
   * - cmfb (OTA1's CMFB)
     - 1
     - 1,464.5

Together they take 52,261 um2. OTA2, the comparators, the trim DAC, the summer's capacitors, the
clock generator, the DAC decoder, the bias and the switches outside the drawn blocks are not drawn,
so the area of the whole modulator is not known yet.

The calibration logic was routed by the flow bench at revision d3bfad8, with the figures below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Cells
     - Cell area (um2)
   * - After synthesis
     - 924
     - 9,752
   * - Routed
     - 1,137
     - 12,262

The routed die is 25,008 um2, at 53 % utilisation.

.. figure:: core.png

   Drawn core: caps_int1, a bootstrapped switch, OTA1 and its CMFB (``make picture``).

5. Results
==========

Every row of the sign-off is listed below with its value at each corner, its source and its
status. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). A row with several conditions
has a line for each. Sampled rows run with fixed seeds at tt unless the row names its corners, and
their cell gives the worst sample. The transistor benches sample the kit's mismatch models.

In every transistor bench of signoff/hazel.toml, OTA1, its CMFB, the two input switches and
caps_int1 are simulated as extracted from the drawn core (capacitance only), and the other blocks
from their schematics with junction areas and estimated wire loads. signoff labels every figure of
that configuration "schematic", because the configuration is of kind models. The Source column
gives what was simulated. The model rows run the behavioural model, the logic rows the RTL, and
the flow rows the routed logic.

.. include:: datasheet_results.rst
   :start-after: .. section: results
   :end-before: .. section: open items

The transient below shows the whole modulator on transistors at tt and xin = +0.25, from cycle 20
to cycle 60 of the modulator run of the sign-off run of revision 4f7ba34, before OTA1 was made
quieter (``make plots``). The
decisions follow v/2 at the strobe against the thresholds of +-0.2 V.

.. figure:: plots/transient.png

   OTA1 output w, OTA2 output v/2 and the decisions y, differential.

The model's spectrum at -6 dBFS and its SNDR against the input amplitude at ff_hot, the worst
corner, are below (``make model-plots`` on the ff_hot parameters that the model bench measured in
the sign-off run of revision 3bc9f03; its sine MSA there is -1.4 dBFS over 8 records).

.. figure:: plots/spectrum.png

   Model output spectrum at -6 dBFS, ff_hot.

.. figure:: plots/sndr_amplitude.png

   Model SNDR against input amplitude, ff_hot, with the MSA marked.

6. Not met and not built
========================

Every row of the specification is met in the sign-off run of revision e069597. The stretch rows
are not: SNDR reaches 74.49 dB at ff_hot against 78 dB, and power is 156.6 uW against 150 uW,
because OTA1 was doubled to lower its noise (design notes, section 1.21). The margins of the
sndr and dynamic_range rows at ff_hot are 0.49 dB and 0.56 dB at the worst of 8 capacitor seeds
(signoff sim of the model bench at revision e0d260b). The trim reaches +18.02 mV to +19.54 mV
and -18.30 mV to -19.84 mV over the corners, short of the +-20 mV that the specification states,
and the trim range rows of the project stand in the pending list until the trim units are
resized (design notes, section 8.4). At ff transistors, 85 C and 1.98 V with resistors and
capacitors high, a crossing of the ranges outside the sign-off corners, the whole-modulator and
start-up benches meet every row only with the kit's default step control (design notes, section
1.23). A CMFB that senses one output
twice is caught only at ss_cold. Only OTA1, its CMFB, the input switches and caps_int1 are drawn,
and the routed logic is not placed with them. The on-chip input mux and the sinc3 decimator are
later work.

.. include:: datasheet_results.rst
   :start-after: .. section: open items
