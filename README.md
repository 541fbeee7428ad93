# gursk

gursk is a second-order Butterworth low-pass filter for the telemetry ADC of a power-management
chip on IHP SG13G2. It is an equal-component Sallen-Key section with a cutoff of 1 MHz at code 4,
selectable in eight linear steps by three static pins. Its two resistors are floating 1/gm
resistors, each a pair of PPN current branches (PMOS source, PMOS diode in weak inversion, NMOS
sink) joined at a shared mid node, so the resistance is set by a weak-inversion gm that a
constant-gm bias ties to an rppd resistor. A gain stage of two PPN cells sets k, and a PMOS
follower inside the loop drives the feedback capacitor and the load. Every block is hand-written
SPICE on the kit's sg13_hv MOS, cap_cmim and rppd devices.

```
             R1 (gursk_fres)        R2 (gursk_fres)
 vin ───────[a          b]── n1 ──[a          b]── n2 ──► gursk_gain ──► gursk_buf ──┬── vout
                             │                     │                                 │
                             └──────── C1 ─────────┼─────────────────────────────────┘
                                                   C2
                                                   │
                                                  vss
 gursk_bias ── vbp, start ──► gursk_ref ── vref (signal level), vbn (Mn3 line), vbpr (Mp1 line) ──► R1, R2
 gursk_bias ── vbp ──► gursk_buf (own source line)
 sel2..sel0 ──► gursk_sel ──► en0..en2 and their complements ──► R1, R2
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | input | Signal input, centred on vref. Drive it from a source of 1 kohm or less. |
| vout | output | Filter output, about 2.2 V DC at tt. Loads up to 2 pF are characterised. |
| vref | output | Signal level, about 1.09 V at tt. It is a diode node of high impedance (tens of kohm), so buffer it before it drives anything. |
| sel0, sel1, sel2 | input | Cutoff code, static 0/vdd CMOS levels, sel2 the most significant bit. |
| vdd, vss | supply | 3.0 V to 3.6 V, -40 C to 125 C. |

## Results

All figures below come from one `signoff run signoff/gursk.toml` on the schematic (no layout is
drawn yet), at the three corners tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, slow passives)
and ff_hot (ff, 3.6 V, 125 C, fast passives). The cutoff and noise rows are held on the extracted
netlist by the specification, so they stay open until the core is drawn (signoff/pending).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Cutoff at code 4 | 0.7 to 1.3 MHz | 0.987 | 0.825 | 1.130 | met on the schematic |
| Passband gain, code 4 | 3.5 to 4.5 dB | 3.99 | 3.62 | 4.38 | met |
| Gain under mismatch, 30 samples at tt | 3.5 to 4.5 dB | 3.95 to 4.02 | | | met |
| Peaking, code 4 | 1.0 dB at most | 0 | 0 | 0 | met |
| Output noise, 10 Hz to 10 MHz | 200 uV at most, tt | 131 | | | met on the schematic |
| THD, 200 mVpp at 100 kHz | -40 dBc at most | -47.2 | -49.5 | -49.4 | met |
| Codes monotonic | 1 | 1 | 1 | 1 | met |
| Code span, code 7 over code 0 | 2.0 at least | 3.33 | 3.14 | 3.79 | met |
| Supply current, largest code | 400 uA at most, tt | 323 | | | met |
| PSRR at 100 kHz (stretch) | 40 dB at least | 29.3 | 28.6 | 29.6 | missed, gates nothing |
| 4 MHz rejection from power-up | 15 dB at least | 24.0 | 28.7 | 19.9 | met |
| 4 MHz rejection from power-up, tt | 20 dB at least | 24.0 | | | met |
| Step overshoot, code 7 | 10% at most | 1.1 | 0.7 | 1.8 | met |
| Start-up settling | 50 us at most | 13.2 | 14.4 | 20.8 | met |
| Model cutoff against transistors | 3% at most | | | | not built, open |
| Stopband at 10 MHz (project row) | 34 dB at least | 41.9 | 37.4 | 46.0 | met |
| Stopband at 30 MHz (project row) | 53 dB at least | 28.7 | 27.3 | 29.7 | missed, open |
| Follower gain at the signal peak, 125 C, 3.0 V (project row) | 0.99 at least | 0.994 | 0.994 | 0.995 | met |

The noise bench splits the 131 uV at tt by block: gain stage 95 uV, R2 66 uV, reference 41 uV,
R1 31 uV, follower 30 uV, bias 17 uV and the 1 kohm source 7 uV.

## Use

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 and `signoff`,
the project's sign-off command, which is installed on the project's machines. `signoff run`
ends with a verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the open list, signoff/pending.

Set up a fresh machine and run the whole sign-off:

```
python3 -m pip install -r requirements.txt
make signoff
```

Run the tests of the measurement scripts:

```
make test
```

`make check` runs both, as CI does through `.ci/run`, and prints the open list. While you work
on a block, `make sim BENCH=ac CORNER=ss_cold` runs one bench at one corner, and
`make blocks CORNER=tt` runs the block benches, which print the margins of each block.
`make plots` redraws the datasheet's curves and needs matplotlib as well
(`python3 -m pip install matplotlib`).

## Files

| Path | Contents |
|---|---|
| spice/ | One subcircuit a block: gursk (top), gursk_bias, gursk_ref, gursk_fres, gursk_gain, gursk_buf, gursk_sel |
| tb/ | One ngspice deck a figure of the specification, a code-change deck, tb/blocks/ with the block benches and tb/plots/ for the datasheet's curves |
| scripts/ | Spectrum (THD, tone rejection) and noise split, run after the decks |
| signoff/ | The sign-off configuration, the locked limits and the open list |
| doc/ | Datasheet with its curves (made by `make plots`), design review and design notes |
| tests/ | Tests of the scripts, with their inputs in tests/cases/ |
