# Hazel-Sigma

Hazel-Sigma is a fully differential switched-capacitor delta-sigma modulator on SKY130 for the
diagnostics monitor of a 1.8 V optical transceiver. It samples at 512 kHz with an oversampling
ratio of 64 (4 kHz band), converts 0.8 V differential full scale (FS) into a three-level
bitstream, and carries a 7-bit charge-injection trim of its input offset for the start-up
calibration. The loop is a single low-distortion loop with noise coupling. One OTA realises the double integrator
H(z) = (0.4z^-1 - 0.3z^-2)/(1 - 2z^-1 + z^-2), and a second OTA sums the feed-forward input, the
loop-filter numerator and the delayed quantization error ahead of the quantizer, which gives
NTF(z) = (1 - z^-1)^3/(1 - 1.6z^-1 + 0.7z^-2).

Every block is built as transistors. OTA1, its CMFB, the two bootstrapped input switches and
the capacitor array caps_int1 are drawn (layout/), and every bench that holds them simulates them as extracted;
the other blocks are simulated from their schematics. The whole modulator converts DC inputs at
every corner in CI, and every transistor row of the specification is met at tt, ss_cold and
ff_hot (the whole-modulator run time of the design review is still over its 600 s). The behavioural model, the calibration logic with its flow, and the datasheet come next
and are listed in `signoff/pending`.

## 1. Block diagram

```
            short           trim[6:0]                        clear
              |                 |                              |
 inp ---+--[bootstrap]--+  [trim_dac]--+                       |
 inn ---+  switches     |      |       |                       |
        |          +----v------v-------v----+   w    +---------v--+  v/2  +-----------+
        |          | integrator1            |------->| summer     |------>| quantizer |--+--> yp
        |          | Cs, CI, Ch1, Ch2 pair   |        | ff, c, d   |       | 2 x comp. |  +--> yn
        |          | OTA1 + SC CMFB          |        | pair, error|       +-----------+  |
        |          +-----------^------------+        | pair, OTA2 |                      |
        |                      | DAC levels          +-----^------+                      |
        +--------------------------(feed-forward x)--------+                             |
                               +------------------[dac_decoder]<--------------------------+
 clk --[clkgen: phases, strobe, fs/2 enable]    ibias --[bias]    vrefp vrefn vcm vcmi
```

## 2. Results

The figures below come from one `signoff run signoff/hazel.toml -j 2` of revision 3f3f941 in a
clean clone (SIGNOFF OPEN, 4160 s of wall time on two workers), with the benches named in
`signoff/hazel.toml`. In every bench OTA1, its CMFB, the bootstrapped input switches and
caps_int1 are simulated as extracted from the drawn core (Magic, capacitance only), and the
other blocks from their transistor schematics with junction areas and estimated wire loads;
signoff's figure labels say "schematic" for the whole configuration, and its notes name the
blocks that stay schematic. The sampled rows use the kit's mismatch models at tt with 8 fixed
seeds. No figure comes from the model yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| conversion, error at xin = +0.25 (FS) | within 0.02 | +0.0000 | +0.0000 | +0.0002 | met |
| conversion, error at xin = -0.5 (FS) | within 0.02 | -0.0004 | -0.0001 | -0.0004 | met |
| conversion_typical (FS) | within 0.02 | +0.0000, -0.0004 | | | met |
| power at xin = +0.25 (uW) | at most 250 | 101.7 | | | met (stretch 150 met) |
| settling error after 800 ns (%) | at most 0.1 | 0.0060 | 0.0044 | 0.0063 | met |
| startup, time to a valid bitstream (us) | at most 50 | 10.1 | 17.9 | 10.1 | met |
| ota1_stability, differential phase margin (deg) | at least 60 | 83.4 | 86.5 | 82.6 | met |
| ota1_cm_stability, common-mode phase margin (deg) | at least 45 | 83.7 | 83.2 | 84.3 | met |
| ota2_stability (deg) | at least 60 | 82.8 | 83.7 | 82.1 | met |
| ota2_cm_stability (deg) | at least 45 | 65.2 | 63.6 | 66.0 | met |
| ota1_dc_gain over +-0.45 V a side (dB) | at least 66 | 72.7 | 73.0 | 70.8 | met |
| ota1_dc_gain_low_supply, ff_hot at 1.62 V (dB) | at least 66 | | | 67.2 | met |
| ota2_stability_low_supply, ff_hot at 1.62 V (deg) | at least 60 | | | 82.4 | met |
| ota1 and ota2 tail headroom, V_SD - V_DSAT (V) | at least 0.1 | 0.717, 0.758 | 0.347, 0.387 | 1.070, 1.111 | met |
| summer_response, impulse deviation | at most 0.05 | 0.0025 | 0.0048 | 0.0083 | met |
| trim_lsb, input-referred step (uV) | 281.25 to 343.75 | 299.5 | 309.6 | 288.2 | met |
| trim_code64, second difference (mV) | within 1 | -0.087 | -0.089 | -0.102 | met |
| loop_w_recurrence, rms residual (FS) | at most 0.02 | 6.9e-4, 7.0e-4 | 6.3e-4, 6.5e-4 | 1.0e-3, 7.9e-4 | met |
| loop_v_recurrence, rms residual (FS) | at most 0.02 | 5.3e-4, 6.2e-4 | 0.0045, 0.0052 | 0.0047, 0.0053 | met |
| trim_polarity, mean with short, xin = -0.5, code 127 (FS) | 0.0146 to 0.0346 | 0.0236 | | | met |
| tgate_ron, worst over 0.4 V to 1.2 V (kohm) | at most 6.7 | 0.963 | 3.41 | 0.529 | met |
| tgate_small_ron (kohm) | at most 40 | 4.33 | 16.8 | 2.26 | met |
| nswitch_ron (kohm) | at most 6.7 | 1.82 | 5.24 | 1.26 | met |
| bootstrap_ron, extracted switch (kohm) | at most 10 | 0.271 | 0.312 | 0.250 | met |
| comparator_decision, slack at 1 mV overdrive (ns) | at least 0 | 13.8 | 20.1 | 11.0 | met |
| offset_sampled, integrator1 offset at code 64 (mV) | within 12 | 8 samples: -5.94 to +9.27 | | | met |
| comparator_threshold, worse comparator (mV) | within 20 | 8 samples: -6.00 to +7.00 | | | met |
| trim_lsb_sampled (uV) | 281.25 to 343.75 | 8 samples: 298.5 to 300.0 | | | met |
| sndr, dynamic_range, offset_calibrated, model_agreement, logic, flow | as locked | | | | pending, not built |

Where a cell holds two figures, they are for xin = +0.25 and -0.5 (or OTA1 and OTA2). The
modulator runs at xin = +0.25 and -0.5 are the same runs for the conversion, power and
recurrence rows. The planted fault (the summer's d pair on its own side) was caught in the same
run (impulse error 1.75 to 1.83 against 0.05). The loop residuals include the numerical noise of
the bench's device bypass (design notes, run time).

The drawn core (doc/core.png, made by `make picture`) is judged by `signoff run
signoff/hazel_core.toml` of kind analog: DRC zero and an LVS match for every drawn block, and its
rows on each block alone, extracted. Figures from one run of revision d154c8c in a clean clone
(SIGNOFF PASS, 92 s), which the later revisions do not touch:

| Drawn block | Area (um2) | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| caps_int1 | 21827 | hold_match, Ch1, Ch2a, Ch2b minus CI (fF) | within 1.5 | -0.15 | -0.16 | -0.15 |
| bootstrap_switch (each of two) | 472.4 | input_switch_ron, 0.4 V to 1.2 V (ohm) | at most 500 | 266 | 315 | 255 |
| ota1 | 10420 | ota1_dc_gain, closed through CI (dB) | at least 66 | 72.7 | 73.0 | 70.8 |
| cmfb | 1464.5 | cmfb_common_mode (V) | 0.78 to 0.85 | 0.808 | 0.806 | 0.810 |

The layout fault (one Ch1 unit of the n side drawn on the p side, a patch to the layout script) is
caught by LVS in the same run.

![Drawn core: caps_int1, a bootstrapped switch, OTA1 and its CMFB](doc/core.png)

## 3. Set-up and use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it runs |
|---|---|
| `make` | draws the core, then the whole modulator at the typical corner (`signoff sim` of the modulator bench) |
| `make test` | what CI runs: the pytest suite, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

Other targets, none of them run by CI:

| Target | What it runs |
|---|---|
| `make layout` | the Magic script layout/draw.tcl, which draws the core into build/layout (GDS is never committed) |
| `make picture` | layout, then doc/core.png of the drawn core through KLayout (layout/render.py) |
| `make bench BENCH=settling CORNER=ss_cold` | one bench at one corner while designing |
| `make short-check` | the recorded calibration-short check (design review, recorded runs) |
| `make crossings` | each block's shortest bench at four crossings of the specification's ranges (design notes, range crossings) |

The project needs these tools on the machine, none of which it installs itself: `signoff` (the
sign-off command), ngspice 45, Magic (the drawing and, inside signoff, the extraction), KLayout
for the picture, and the SKY130 kit under `$PDK_ROOT` (sky130A with sky130_fd_sc_hd).
`.ci/run` installs the Python packages of `requirements.txt`, and make and patch from Debian if
they are missing, and fails if a tool is missing. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## 4. Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the levels integrator1, summer, quantizer and hazel_modulator |
| `layout/` | the Magic Tcl script of the drawn core (caps_int1, bootstrap_switch, ota1, cmfb) and the picture script |
| `benches/` | plain ngspice decks, one per bench of the configurations, and benches/crossings.toml for `make crossings` |
| `hazel/` | measurement code of the benches (sinc2 mean, settling, start-up, loop residuals, gain, offset) |
| `signoff/` | the sign-off configurations (hazel.toml of kind models, hazel_core.toml of kind analog), the locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | design review, design notes and the picture of the drawn core |
