# Hazel-Sigma

Hazel-Sigma is a fully differential switched-capacitor delta-sigma modulator on SKY130 for the
diagnostics monitor of a 1.8 V optical transceiver. It samples at 512 kHz with an oversampling
ratio of 64 (4 kHz band), converts 0.8 V differential full scale (FS) into a three-level
bitstream, and trims its own input offset at start-up through a 7-bit charge-injection DAC. The
loop is a single low-distortion loop with noise coupling. One OTA realises the double integrator
H(z) = (0.4z^-1 - 0.3z^-2)/(1 - 2z^-1 + z^-2), and a second OTA sums the feed-forward input, the
loop-filter numerator and the delayed quantization error ahead of the quantizer, which gives
NTF(z) = (1 - z^-1)^3/(1 - 1.6z^-1 + 0.7z^-2).

This is the first cut: every block is drawn as transistors (schematic), the whole modulator
converts at the typical corner in CI, and every locked row has a bench. The behavioural model,
the calibration logic and the layout of the core come later and are listed in `signoff/pending`.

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

The table below gives each figure with the run that made it. All figures come from the schematic
(transistor netlists with junction areas and estimated wire loads); none comes from the model
or from an extracted layout yet.

RESULTS_TABLE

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
