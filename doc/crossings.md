# Crossings

The specification's ranges (1.08 V to 1.32 V, -40 C to 125 C) hold two points that the sign-off
corners do not reach: slow devices when cold, and fast devices when hot at the low supply. Each
is taken with the passives at the opposite extreme. They are the two corners of
`crossings/isasram16x16.toml`, a configuration outside `signoff/`, so CI does not run them.

| Corner | Process | VDD | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | bcs |
| ff_hot | ff | 1.08 V | 125 C | wcs |

## Results

Each block's shortest bench was run once at both corners by `make crossings` on 2026-12-25, on
the schematic. `readpath` was run again on the extracted column of commit c6ce4ff, with the SAE
driver sized for its wire, on 2026-12-26:

    signoff sim crossings/isasram16x16.toml readpath --corner ss_cold,ff_hot --samples 0

Its rows below are from that run. That design came before the column tile and the four sense
lines, and these `readpath` rows were not rerun on the landed design. The design notes explain
the larger bitline dip, which the precharge restores before the wordline rises. The cell benches
ran with 30 mismatch samples and `readpath` with nominal devices (`--samples 0`). Worst of 30
samples is given for the cell benches.

| Bench | Figure | Specification's row | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| `snm` | read_snm, worst (mV) | read_snm, at least 120 mV | 257.0 | 134.5 | yes |
| `wm` | write_margin, worst (mV) | write_margin, at least 250 mV | 286.6 | 468.7 | yes |
| `hold` | hold_snm at 0.7 V, worst (mV) | retention (stretch), at least 1 mV | 299.5 | 228.0 | yes |
| `readpath` | dv_sae (mV) | bitline_swing, at least 80 mV | 1070.5 | 1033.6 | yes |
| `readpath` | sense_errors | sense, 0 | 0 | 0 | yes |
| `rowdec` | decode_errors | none | 0 | 0 | works |
| `dff` | capture_errors | none | 0 | 0 | works |

The read margin is least at ff_hot, with a mean of 159.5 mV and a sigma of 8.1 mV, so the mean
less 4.5 sigma is 123.0 mV. This point is kept as the own row `read_snm_ff_hot` of
`signoff/isasram16x16.toml`, which holds the specification's 120 mV at ff, 1.08 V and 125 C. The
write margin is least at ss_cold, with a mean of 311.6 mV and a sigma of 11.3 mV (260.6 mV at the
mean less 4.5 sigma).

The timing figures of the same runs, against the design budgets and the pin timing:

| Bench | Figure | ss_cold | ff_hot | Bound |
|---|---|---|---|---|
| `readpath` | SAE at 90% to PCH_B falling (ps) | 723.5 | 432.5 | at least 50 |
| `readpath` | SAE cleared to PCH_B rising (ps) | 542.5 | 402.7 | at least 200 |
| `readpath` | write window, wordline high with its bitline low (ps) | 1037.7 | 638.8 | at least 300 |
| `readpath` | bitline dip before the wordline rises (mV) | 107.0 | 109.5 | none |
| `rowdec` | WLEN to far-end wordline (ps) | 392.4 | 250.7 | 450 at ss |
| `rowdec` | WLEN to far-end RWL (ps) | 397.1 | 254.3 | none |
| `dff` | clock to Q (ps) | 218.0 | 141.2 | none |
| `dff` | setup (ps) | 204.7 | 118.1 | below the pin setup of 400 |
| `dff` | hold (ps) | -41.6 | -31.6 | below the pin hold of 50 |

No block stopped working at either crossing, and every row of the specification that these
benches measure was met. The first sizing of the cell met the read_snm row at ff_hot only
narrowly (123.9 mV), which led to the row above and a larger cell. The design notes give that
case.
