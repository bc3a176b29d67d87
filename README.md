# Hazel-Sigma

Hazel-Sigma is a fully differential switched-capacitor delta-sigma modulator on SKY130 for the
diagnostics monitor of a 1.8 V optical transceiver. It samples at 512 kHz with an oversampling
ratio of 64 (4 kHz band), converts 0.8 V differential full scale (FS) into a three-level
bitstream, and carries a 7-bit charge-injection trim of its input offset for the start-up
calibration. The
loop is a single low-distortion loop with noise coupling. One OTA realises the double integrator
H(z) = (0.4z^-1 - 0.3z^-2)/(1 - 2z^-1 + z^-2), and a second OTA sums the feed-forward input, the
loop-filter numerator and the delayed quantization error ahead of the quantizer, which gives
NTF(z) = (1 - z^-1)^3/(1 - 1.6z^-1 + 0.7z^-2).

This is the first cut. Every block is built as transistors (schematic), the whole modulator
converts DC inputs at every corner in CI, and every locked row on the circuit has a bench. The
behavioural model, the calibration logic and the layout of the core come later and are listed in
`signoff/pending`.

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

The figures below come from one `signoff run signoff/hazel.toml` of this revision in a clean
clone, at the corners tt, ss_cold and ff_hot, with the benches named in `signoff/hazel.toml`.
All come from the schematic (transistor netlists with junction areas and estimated wire loads,
the standard cells as the kit ships them); none comes from the model or from an extracted
layout yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| conversion, error at xin = +0.25 (FS) | within 0.02 | 0.0000 | +0.0015 | -0.0002 | met |
| conversion, error at xin = -0.5 (FS) | within 0.02 | -0.0001 | -0.0008 | +0.0003 | met |
| conversion_typical (FS) | within 0.02 | 0.0000, -0.0001 | | | met |
| power at xin = +0.25 (uW) | at most 250 | 116.2 | | | met (stretch 150 met) |
| settling error after 800 ns (%) | at most 0.1 | 8.9e-6 | 2.44 | 3.9e-5 | pending |
| startup, time to a valid bitstream (us) | at most 50 | 16.0 | 19.9 | 16.0 | met |
| ota1_stability, differential phase margin (deg) | at least 60 | 83.9 | 7.6 | 73.3 | pending |
| ota1_cm_stability, common-mode phase margin (deg) | at least 45 | 75.6 | 71.3 | 75.6 | met |
| ota2_stability (deg) | at least 60 | 82.2 | 104.4 | 80.3 | met |
| ota2_cm_stability (deg) | at least 45 | 64.1 | 55.3 | 64.8 | met |
| ota1_dc_gain over +-0.45 V a side (dB) | at least 66 | 60.5 | 60.9 | 59.4 | pending |
| ota1 and ota2 tail headroom (V) | at least 0.1 | 0.752, 0.758 | 0.382, 0.387 | 1.104, 1.111 | met |
| summer_response, impulse deviation | at most 0.05 | 0.0026 | 0.0089 | 0.0083 | met |
| trim_lsb, input-referred step (uV) | 281.25 to 343.75 | 309.9 | 299.8 | 300.8 | met |
| trim_code64, second difference (mV) | within 1 | -0.002 | +0.006 | -0.007 | met |
| loop_w_recurrence, rms residual (FS) | at most 0.02 | 2.7e-4, 3.0e-4 | 0.131, 0.134 | 0.0157, 0.0233 | pending |
| loop_v_recurrence, rms residual (FS) | at most 0.02 | 4.3e-4, 5.6e-4 | 0.0060, 0.0061 | 0.0046, 0.0051 | met |
| trim_polarity, mean with short, xin = -0.5, code 127 (FS) | 0.0146 to 0.0346 | 0.0245 | | | met |
| sndr, dynamic_range, offset, model_agreement, logic, flow | as locked | | | | pending, not built |

Where a cell holds two figures, they are for xin = +0.25 and -0.5. At ss_cold OTA1's phase-1
loop (CI alone in feedback) crosses at 39 MHz with 7.6 deg of margin, which agrees with its
2.44 % settling miss there. The modulator runs at xin = +0.25
and -0.5 are the same runs for the conversion, power and recurrence rows.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it runs |
|---|---|
| `make` | the whole modulator at the typical corner (`signoff sim` of the modulator bench) |
| `make test` | what CI runs: the pytest suite, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`make bench BENCH=settling CORNER=ss_cold` runs one bench at one corner while designing, and
`make short-check` runs the recorded calibration-short check outside CI.

The project needs these tools on the machine, none of which it installs itself: `signoff` (the
sign-off command), ngspice 45, and the SKY130 kit under `$PDK_ROOT` (sky130A with
sky130_fd_sc_hd). `.ci/run` installs the Python packages of `requirements.txt` and fails if a tool
is missing. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## 4. Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the levels integrator1, summer, quantizer and hazel_modulator |
| `benches/` | plain ngspice decks, one per bench of `signoff/hazel.toml` |
| `hazel/` | measurement code of the benches (sinc2 mean, settling, start-up, loop residuals) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | design review and design notes |
