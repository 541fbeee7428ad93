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

RESULTS_TABLE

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

## Files

| Path | Contents |
|---|---|
| spice/ | One subcircuit a block: gursk (top), gursk_bias, gursk_ref, gursk_fres, gursk_gain, gursk_buf, gursk_sel |
| tb/ | One ngspice deck a figure of the specification, and tb/blocks/ with the block benches |
| scripts/ | Spectrum (THD, tone rejection) and noise split, run after the decks |
| signoff/ | The sign-off configuration, the locked limits and the open list |
| doc/ | Design review and design notes |
| tests/ | Tests of the scripts, with their inputs in tests/cases/ |
