# Perwa

Perwa is an ultra-wideband low-noise amplifier for 3.5 to 9.5 GHz, delivered as a hard macro on
IHP SG13G2 for the impulse-radio ranging receiver of a microcontroller. It has two common-source
stages. The first stage carries a multiple-feedback input network, a shunt feedback path of rppd
and cap_cmim from drain to the tap of a transformer. The second stage has a shunt-peaking coil
and drives 50 ohm with the 100 fF of the mixer input. A constant-gm reference with a 4-bit
current DAC biases both stages, and the part is trimmed in production from one reading of supply
current. A power-down pin, pd, turns the macro off between ranging frames, and it wakes within
1 us.

```
                      coils (lumped, outside the drawn core)
              L1 ==K== L2        L3 (stage-1 feed)         LP (shunt peaking)
              |    |    |         |                         |
rfin --C1-- [ xp   xt   g1 ]--M1--d1----Cc----g2--M2----d2--RL2--pk
                   |    |         |              |      |
                   |  rhigh-Mb1  RL1 to vdd  rhigh-Mb2  +--Co-- rfout (50 ohm + 100 fF)
                   |    |         |              |
                   +----|--CF--RF-+              |
                        ib1                     ib2
                         \                      /
   vdd --- bias: beta multiplier (rppd), start-up leg, 4-bit DAC, test-mode sense legs,
                 power-down switches, fast-settle switch from ib1 to xp with its timer
                                trim3..trim0, test, pd
```

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | in | RF input, 50 ohm, AC-coupled in the core |
| rfout | out | RF output into 50 ohm and 100 fF, AC-coupled in the core |
| vdd, vss | supply | 1.08 to 1.32 V |
| trim3..trim0 | in | static trim code, CMOS levels, mid scale 1000 |
| test | in | static, low in operation; high for the trim reading |
| pd | in | power-down, CMOS level, high = down; overrides test |

## Results

The core (lna_core) is drawn and every figure of the whole macro below comes from its extracted
netlist, with the bias block as a schematic and lumped coils of Q = 10 at 6.5 GHz. The figures
were printed by `signoff run signoff/perwa.toml` in `bash .ci/run` on a clean clone, at the
mid-scale code unless a row says otherwise. signoff marks each of these figures "on the
schematic", since the bias block has no layout; its note "lna_core, extracted by Magic" in each
run's netlist shows the core that was simulated. The source column says whether a figure comes
from the extracted core or from the Verilog-A model, fitted at the same corner. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives these and the power, start-up, trim, coil and model
details that an integrator and a test engineer need.

| Figure | Source | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Lowest S21, 3.5 to 9.5 GHz (dB) | extracted | at least 10 | 13.68 | 12.36 | 11.06 | 14.49 | 14.02 |
| The same with each coil's estimated self-capacitance (dB) | extracted | at least 10 | 13.52 | 12.19 | 10.88 | 14.34 | 13.87 |
| Highest NF, 3.5 to 9.5 GHz (dB) | extracted | at most 5.5 | 3.08 | 3.65 | 2.93 | 2.53 | 3.45 |
| Highest S11, 3.5 to 9.5 GHz (dB) | extracted | at most -6 | -11.91 | -11.31 | -11.19 | -10.51 | -9.97 |
| Lowest Rollett K, 0.1 to 20 GHz, codes 0, 8, 15 | extracted | above 1 | 2.16 | 2.33 | 2.16 | 2.03 | 2.35 |
| Highest \|delta\|, 0.1 to 20 GHz, codes 0, 8, 15 | extracted | below 1 | 0.968 | 0.958 | 0.956 | 0.976 | 0.977 |
| \|S21 at 6.5 GHz, model minus transistors\| (dB) | model | at most 0.5 | 0.020 | 0.013 | 0.026 | 0.026 | 0.037 |
| IIP3 at 6 GHz, two tones (dBm) | model | stretch, at least -12 | -5.94 | -5.92 | -6.19 | -5.71 | -7.49 |

| Figure | Source | Limit | Result |
|---|---|---|---|
| Power at tt, 1.2 V, 27 C, from a transient after a 1 ms ramp | extracted | at most 16 mW | 14.29 mW |
| Supply current after a 1 ms ramp, every corner at -40 and 85 C | extracted | at least 2 mA | 7.08 mA or more |
| S21 error at 6.5 GHz after trim, tt, ss, ff at 1.2 V and 27 C | extracted | at most 1.0 dB | 0.10 dB or less |
| The same over ten mismatch samples at tt | extracted | at most 1.0 dB | 0.25 dB |
| The committed table at all fifteen table points (project row) | extracted | at most 1.0 dB | 0.17 dB |
| S21 spread before trim, ss with wcs and ff with bcs passives, 27 C (printed) | extracted | | 0.88 and 0.93 dB |

The stretch row for S11 (at most -10 dB) is met at every corner but ff_hot (-9.97 dB). The
core's own configuration, `signoff run signoff/lna_core.toml`, passes DRC, LVS and extraction
and gives the same lowest S21 at every corner (core_s21_band, 11.06 dB at ss_cold). Two planted
circuit faults, the feedback resistor ten times its value and the input transformer's secondary
connected the other way round, are caught by the S11 and S21 rows, and a missing via in the
layout by LVS.

![S21, S11 and NF at the five corners](doc/plots/s21_s11_nf.png)

The plot is made by `make plots` (needs matplotlib) from `signoff sim` runs of the sp and noise
benches on the extracted core.

## Layout

The core is 195.4 by 52.2 um. `layout/lna_core.tcl` places the kit's generated devices in Magic
and wires them, and `make layout` writes `build/layout/lna_core.gds`. Each stage is one row of
29 fingers: a dummy, the 24 amplifier fingers, a dummy, the two mirror-diode fingers and a
dummy. The four MIM capacitors take most of the area, and the coils are supplied by the
integrator. `layout/rules.py` measures LU.b and the wide-metal spacing rules on the GDS as a
second look beside the kit's deck (`make rules`).

![Core layout, whole and both stage rows](doc/plots/lna_core_layout.png)

The picture is made by `make layout-plot` (layout/plot.py).

## Trim

The tester sets code 1000, raises `test` and reads the supply current at 1.2 V and 27 C. In test
mode both stage currents are off and three sense legs conduct. Their currents follow the NMOS
corner, the PMOS corner (which moves the reference current) and rppd, weighted as the gain error
follows them. `trim/table.csv` maps the reading to a code. It is generated by `python3 -m
perwa.trim table` from fifteen runs of the extracted core (tt, ss, ff, sf and fs, each with
typical, bcs and wcs passives) as a least-squares line of best code against reading, and CI
rebuilds it and compares. A reading beyond the table takes its nearest end and says so. The DAC
sets each stage current to Inom (24 + code)/32, so one code step is about 3 % of the current.

## Corners beyond CI

`make crossings` runs the sp and startup benches on the extracted core once at the crossings of
the specification's ranges (41 cases: ss cold and ff hot at 1.08 V with both passive corners,
sf and fs at both temperature ends, both supplies and both passive corners, ss cold at 1.32 V,
and every CI corner at codes 0, 15 and its own table code). Its record is
`doc/runs/crossings.txt`. One case misses: code 0 at ss_cold gives 9.26 dB of S21. No slow part
is trimmed to code 0, since the table gives the slow table points codes 6 to 13, and the case
stands in `signoff/pending`. `make trim-mismatch-crossings` runs the trim bench with ten
mismatch samples each at sf and fs, and its worst error after trim is 0.27 dB
(`doc/runs/trim_mismatch_crossings.txt`).

## Use

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit in `$PDK_ROOT`,
Magic, Netgen, KLayout and OpenVAF, Python 3 with numpy, pytest, scikit-rf and the klayout
module, GNU make, and `signoff`, the sign-off command installed on the project's machines.

| Command | What it does |
|---|---|
| `make test` | builds the layout, the extracted core, the trim table and the model, runs pytest and `make rules`, then `signoff run` on every configuration in `signoff/` |
| `make model` | compiles the Verilog-A model to `build/model/perwa_lna.osdi` with OpenVAF |
| `make layout` | writes the core's GDS to `build/layout/` |
| `make extract` | writes the extracted core to `build/extracted/` with `signoff extract` |
| `make rules` | measures LU.b and the wide-metal spacing on the core's GDS |
| `make sim` | the sp and noise benches at tt, with their figures |
| `make views` | Touchstone files (.s2p) of the macro at the five corners and code 8, written to `build/views/` |
| `make review` | the recorded design-review runs, written to `doc/runs/` |
| `make crossings`, `make trim-mismatch-crossings` | the recorded runs beyond the CI corners |
| `make model-cards`, `make fault-b-model`, `make twotone` | the model's cards at the five corners, the same with fault B planted in a copy, and the transistors' two-tone IIP3 at the five corners beside the model's |
| `make plots`, `make layout-plot` | the pictures in `doc/plots/` |
| `bash .ci/run` | what CI runs: installs the Python packages, then `make test` |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. While items stand in
`signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/design_review.rst`: the findings of the plan's reviews, with the run that covers each.
- `doc/design_notes.rst`: the failures met in design, with their causes and fixes.
- `doc/runs/`: the recorded runs.
