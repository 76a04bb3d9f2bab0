# Perwa

Perwa is an ultra-wideband low-noise amplifier for 3.5 to 9.5 GHz, delivered as a hard macro on
IHP SG13G2 for the impulse-radio ranging receiver of a microcontroller. It has two common-source
stages. The first stage carries a multiple-feedback input network, a shunt feedback path of rppd
and cap_cmim from drain to the tap of a transformer. The second stage's load, a small peaking
coil in series with a low resistance, loads the bottom of the band more than the top, which keeps
the gain flat, and it drives 50 ohm with the 100 fF of the mixer input. A constant-gm reference with a 4-bit
current DAC biases both stages, and the part is trimmed in production from one reading of supply
current. A power-down pin, pd, turns the macro off between ranging frames, and it wakes within
1 us.

```
                      coils (lumped, outside the drawn core)
              L1 ==K== L2        L3 (stage-1 feed)         LP (shunt peaking)
              |    |    |         |                         |
rfin -+-C1- [ xp   xt   g1 ]--M1--d1----Cc----g2--M2----d2--RL2--pk
      |            |    |         |              |      |
   XCin to vss,    |  rhigh-Mb1  RL1 to vdd  rhigh-Mb2  +--Co-- rfout (50 ohm + 100 fF)
   ESD diodes to   |    |         |              |
   vdd and vss     +----|--CF--RF-+              |
                        ib1                     ib2
                         \                      /
   vdd --- bias: beta multiplier (rppd), start-up leg, 4-bit DAC, test-mode sense legs,
                 power-down switches, fast-settle switch from ib1 to xt with its timer
                                trim3..trim0, test, pd
```

## Pins

The macro is 270.6 by 257.8 um, 0.0698 mm^2. Every pin lies on the outline as the LEF abstract,
`lef/perwa_lna.lef`, gives it, with the origin at the lower left corner. The LEF names rfin an
analog input, rfout an analog output, the coil pins analog inouts, vdd and vss power and ground,
and the logic pins signal inputs.

| Pin | Direction | Side | Layer | Description |
|---|---|---|---|---|
| rfin | in | left, y 206.0 to 217.2 um | TopMetal1 | RF input from the pad, 50 ohm, AC-coupled in the core, with ESD diodes to vdd and vss |
| rfout | out | right, y 214.1 to 218.1 um | TopMetal1 | RF output into the mixer, 50 ohm and 100 fF, AC-coupled in the core |
| xp, xt, g1 | coil | top, x 80.8, 132.0 and 155.8 um | TopMetal1, g1 TopMetal2 | input transformer: primary from xp to the tap xt, secondary from xt to M1's gate g1 |
| d1 | coil | top, x 185.2 um | TopMetal1 | stage-1 drain, fed from vdd through L3 |
| pk | coil | top, x 210.7 um | TopMetal1 | foot of the shunt-peaking coil LP, whose other end is vdd |
| vdd | supply | right, y 182.6 to 185.6 um, and top, x 165.0 to 169.4 um | TopMetal1 | 1.08 to 1.32 V. The two pins are joined inside, and either carries the whole current |
| vss | supply | right, y 188.5 to 191.1 um | TopMetal1 | ground, which is also the RF ground |
| trim3..trim0 | in | left, y 143.8 to 148.9 um | Metal4 | static trim code, CMOS levels, mid scale 1000 |
| test | in | left, y 149.4 um | Metal4 | static, low in operation, high for the trim reading |
| pd | in | left, y 151.0 um | Metal4 | power-down, CMOS level, high = down, overrides test |

## Results

The macro is drawn as one cell, perwa_lna, which places the drawn core (lna_core) and bias block
(bias) and draws their wiring, the decoupling and the pins. Every figure below comes from that
cell as extracted by Magic, one flat netlist, with lumped coils of Q = 10 at 6.5 GHz. The figures
were printed by `signoff run signoff/perwa.toml` in `bash .ci/run` on a clean clone, at the
mid-scale code unless a row says otherwise. The source column says whether a figure comes from
the extracted macro or from the Verilog-A model, fitted at the same corner. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives these and the power, power-down, start-up, trim,
coil and model details that an integrator and a test engineer need.

| Figure | Source | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Lowest S21, 3.5 to 9.5 GHz (dB) | extracted | at least 10 | 14.18 | 12.80 | 11.23 | 15.00 | 15.03 |
| The same with each coil's estimated self-capacitance (dB) | extracted | at least 10 | 13.90 | 12.53 | 10.95 | 14.73 | 14.77 |
| Gain ripple, highest minus lowest S21, 3.5 to 9.5 GHz (dB) | extracted | at most 2.2 | 2.05 | 2.09 | 2.03 | 1.94 | 1.85 |
| Group delay variation, highest minus lowest, 3.5 to 9.5 GHz (ps) | extracted | printed | 20.3 | 22.1 | 25.9 | 19.4 | 15.8 |
| Band delay, group delay weighted by \|S21\|^2, 3.5 to 9.5 GHz (ps) | extracted | printed | 71.6 | 70.6 | 70.6 | 72.7 | 72.8 |
| Highest NF, 3.5 to 9.5 GHz (dB) | extracted | at most 5.5 | 3.14 | 3.76 | 3.03 | 2.54 | 3.46 |
| Highest S11, 3.5 to 9.5 GHz (dB) | extracted | at most -6 | -11.05 | -10.60 | -10.43 | -10.54 | -10.42 |
| Lowest Rollett K, 0.1 to 20 GHz, codes 0, 8, 15 | extracted | above 1 | 2.38 | 2.56 | 2.50 | 2.25 | 2.50 |
| Highest \|delta\|, 0.1 to 20 GHz, codes 0, 8, 15 | extracted | below 1 | 0.949 | 0.935 | 0.936 | 0.962 | 0.961 |
| Supply current with pd high, 10 us to 1 ms after pd rises, -40 and 85 C (uA) | extracted | at most 2 | 0.002 / 0.321 | 0.000 / 0.071 | 0.000 / 0.071 | 0.009 / 1.248 | 0.006 / 1.115 |
| Wake-up after pd falls, -40 and 85 C (us) | extracted | at most 1 | 0.39 / 0.39 | 0.68 / 0.58 | 0.68 / 0.58 | 0.31 / 0.29 | 0.33 / 0.38 |
| \|S21 at 6.5 GHz, model minus transistors\| (dB) | model | at most 0.5 | 0.028 | 0.028 | 0.042 | 0.028 | 0.023 |
| IIP3 at 6 GHz, two tones (dBm) | model | stretch, at least -12 | -5.19 | -5.17 | -5.63 | -4.87 | -5.05 |
| IIP3 at 4 and 9 GHz, two tones (dBm) | model | printed | -6.43 / -3.02 | -6.74 / -2.84 | -6.56 / -4.22 | -5.71 / -3.00 | -6.19 / -2.61 |
| M1's gate beyond vdd or below vss, 2 kV HBM at rfin (V) | extracted | at most 1.65 | 1.19 | 1.12 | 1.27 | 1.27 | 1.12 |
| rfin above vdd, 2 kV HBM at rfin (V) | extracted | at most 8.6 | 6.10 | 6.07 | 6.13 | 6.13 | 6.07 |

| Figure | Source | Limit | Result |
|---|---|---|---|
| Power at tt, 1.2 V, 27 C, from a transient after a 1 ms ramp | extracted | at most 16 mW | 14.86 mW |
| Supply current after a 1 ms ramp, every corner at -40 and 85 C | extracted | at least 2 mA | 7.27 mA or more |
| The same on the extracted bias block in its own configuration (bias_startup) | extracted | at least 2 mA | 7.27 mA or more |
| Lowest S21 in the macro's own configuration, every corner (macro_s21_band) | extracted | at least 10 dB | 11.23 dB |
| Supply current after a 1 ms ramp with pd high, every corner at -40 and 85 C (project row) | extracted | at most 2 uA | 1.25 uA or less |
| S21 error at 6.5 GHz after trim, tt, ss, ff at 1.2 V and 27 C | extracted | at most 1.0 dB | 0.10 dB or less |
| The same over ten mismatch samples at tt | extracted | at most 1.0 dB | 0.27 dB |
| The committed table at all fifteen table points (project row) | extracted | at most 1.0 dB | 0.10 dB |
| S21 spread before trim, ss with wcs and ff with bcs passives, 27 C (printed) | extracted | | 1.15 and 1.22 dB |

The gain ripple row is a project row. An impulse-radio receiver takes the whole band at once,
so the gain is held within 2.2 dB from 3.5 to 9.5 GHz at every corner, and the model's IIP3 follows
the transistors' within 0.3 dB at 4, 6 and 9 GHz (`make twotone`, `doc/runs/twotone.txt`). The band
delay is the delay that the ranging receiver calibrates out. It changes by at most 0.14 ps from -40
to 85 C and by 0.45 ps over ten mismatch samples at tt (`make ranging-delay`,
`doc/runs/ranging_delay.txt`, and the datasheet's Ranging delay section).

![S21 and group delay across the band at the five corners](doc/plots/gain_delay.png)

Every figure includes the integrator's 32 fF bond pad at rfin. The stretch row for S11, at most
-10 dB, is met at every corner behind rfin's die-side capacitance of about 0.24 pF, which the
datasheet states (Input port). Behind a bond wire from the package pin, the S21 and S11 rows hold
at every corner up to 1 nH, and 1 nH with 100 fF at the package pin gives at most -11.68 dB of S11
and at least 11.27 dB of S21 (`make input-port`, `doc/runs/input_port.txt`). The HBM rows are the
macro's own excess beyond the rails in a 2 kV zap at rfin (design notes, Limits of the HBM rows). The macro's own
configuration, `signoff run signoff/perwa_lna.toml`, passes DRC, LVS, extraction and the LEF check
on the drawn top. The core's configuration, `signoff run signoff/lna_core.toml`, passes DRC, LVS
and extraction on the core, and its lowest S21 with the bias block as a schematic is 11.31 dB at
ss_cold (core_s21_band). The bias block's, `signoff run signoff/bias.toml`, passes the same on the
bias block, and its start-up rows hold on the extracted block with the core as a schematic. Five
planted circuit faults, the feedback resistor ten times its value, the input transformer's
secondary connected the other way round, the start-up leg's clamp driven from pdb, the
decoupling bank removed and the ESD diode from rfin to vdd left out, are caught by the S11, S21,
wake-up, package S11 change and HBM rfin rows, and a missing via in the core's layout by LVS.

![S21, S11 and NF at the five corners](doc/plots/s21_s11_nf.png)

The plot is made by `make plots` (needs matplotlib) from `signoff sim` runs of the sp and noise
benches on the extracted macro.

## Supply and package

vss is the RF ground. Both RF ports, the mixer's 100 fF and the integrator's ground return are
referred to it. Every figure takes rfin's source returned to vss with no inductance between them.
Inductance in that return, such as down-bonds, lowers K and can take it below 1, so it is not
covered. The vdd pin may be connected by a flip-chip bump of about 0.3 nH or by a bond wire of up
to 2 nH and 0.2 ohm. L3 and LP return the stage currents to vdd, so that connection sits in the RF
path, and the top therefore carries 27.7 pF of MIM decoupling between vdd and vss, all of it
behind 1.5 ohm of rppd, which damps the bank's resonance with the bump near 1.75 GHz and with the
wire near 0.68 GHz. The kit's MIM model has no leakage path, and the bank adds no current in
power-down in simulation. The package bench (`benches/sp_package.sp`) runs the sp bench with the
bump and then the wire in series with vdd, each with 0.1 ohm a nanohenry, and compares each figure
with the same run on an ideal supply. Each package row judges the worse of the two connections.
The table gives CI's signoff run on the extracted macro. Without the bank (fault D in the same
run), the highest S11 changes by 5.30 to 6.71 dB and the lowest S21 by 3.47 to 3.72 dB over the
five corners, and K falls to -0.05.

| Figure, the worse of the bump and the wire on vdd | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Lowest S21, 3.5 to 9.5 GHz (dB) | at least 10 | 14.00 | 12.64 | 11.08 | 14.83 | 14.85 |
| Highest S11, 3.5 to 9.5 GHz (dB) | at most -6 | -11.41 | -10.20 | -10.18 | -10.94 | -10.77 |
| Lowest Rollett K, 0.1 to 20 GHz, codes 0, 8, 15 | above 1 | 2.22 | 2.39 | 2.36 | 2.10 | 2.31 |
| Highest \|delta\|, 0.1 to 20 GHz, codes 0, 8, 15 | below 1 | 0.949 | 0.935 | 0.936 | 0.962 | 0.961 |
| Change of the lowest S21 from an ideal supply (dB) | at most 0.5 | 0.17 | 0.17 | 0.15 | 0.17 | 0.18 |
| Change of the highest S11 from an ideal supply (dB) | at most 0.5 | 0.39 | 0.40 | 0.25 | 0.41 | 0.43 |
| Output 7 to 8 ns after a 40 ps pulse, share of the first peak | below 0.01 | 9.2e-06 | 8.0e-06 | 1.1e-05 | 1.2e-05 | 9.0e-06 |

## Layout

The macro, the core and the bias block are each drawn in Magic by one script, and `make layout`
writes their GDS to `build/layout/` and the macro's LEF to `build/lef/`. The scripts share their
drawing helpers (`layout/helpers.tcl`). `layout/rules.py` measures LU.b and the wide-metal
spacing rules on the three GDS files as a second look beside the kit's deck (`make rules`).

The top (`layout/perwa_lna.tcl`) places the core along its upper edge, with the coil pins above
it, rfin to the left and rfout to the right. The bias block is turned a quarter clockwise below
the core, so that its supply, ib1, ib2 and fast-settle risers run along its upper edge next to
the core and its logic ports end on the left edge. The fast-settle line to xt is 0.6 um of
Metal5, 26 um long and left of every supply strap. Six of the decoupling's MIM capacitors lie in
a row along the lower edge and three in a column right of the bias block. Four damping resistors
stand along the column's left edge and the row's upper edge, and a TopMetal1 bar joins their vss
ends and reaches the vss strap on TopMetal2. The straps are
sized for 23 mA, the whole supply current at ff, bcs passives, 85 C, 1.32 V and code 15. vss
reaches the core's 2.6 um TopMetal1 ground bus from the right edge, and a 3 um TopMetal1 strap
and a 4.4 um TopMetal2 jumper join the two vdd pins.

The input protection fills a site 39 um wide left of the core. The kit's diodevdd_4kv
lies above rfin's strap and diodevss_2kv below it, each turned a quarter so that its PAD comb
faces the strap, and rfin's TopMetal1 covers both PAD combs from a pin as tall as the two. The
zap's current returns on wiring of its own, off the core's nets: from diodevss_2kv down a
TopMetal1 plate and along the bias block's upper edge on 4.5 um of TopMetal2 to the vss pin, and
from diodevdd_4kv down a TopMetal2 riser right of the site to the vdd strap, which runs on along
the bias block's upper edge. The layout script gives the basis of the widths.

Magic draws the kit's ESD diodes but does not extract them, so `make extract` writes the macro's
own netlist (`layout/extract.py`). Magic's flat extraction, made by `signoff extract` on a
configuration whose schematic is the top's without the diodes (`layout/magic.toml`), gets the
diodes on the nets that the kit's KLayout LVS deck finds for them. Both sign-off configurations
name that netlist as the macro's `extracted`. A planted layout fault is built by
`make redraw-lna_core`, `make redraw-bias` or `make redraw-perwa_lna`, which draw the patched
block and the top again and write the own netlist, in 9 to 14 s.

![Macro layout](doc/plots/perwa_lna_layout.png)

The core is 230.6 by 70.8 um (`layout/lna_core.tcl`). Each stage is one row of 29 fingers: a
dummy, the 24 amplifier fingers, a dummy, the two mirror-diode fingers and a dummy. The five
MIM capacitors take most of the area, C1 the largest, with the input shunt XCin at the core's
left edge. The coils are supplied by the integrator.

![Core layout, whole and both stage rows](doc/plots/lna_core_layout.png)

The bias block is 105.6 by 191.0 um (`layout/bias.tcl`). Its matched devices are drawn as
follows.

| Devices | Arrangement |
|---|---|
| DAC units of ib1 and ib2, the reference master and its leg-a mirror | One array of four rows of 24 units, each unit two 6.9 by 1 um fingers sharing a drain. Rows 2 and 3 are rows 1 and 0 turned about the array's centre, so every device but bit 0 is common-centroid. Dummy units at the row ends are tied to vdd. |
| 1:4 NMOS pair of the reference | Wide device, diode, wide device, each group of 4 by 2 um fingers with a dummy finger at both ends |
| Reference resistor | Beside its copy in the start-up leg's return, with a dummy segment on either side tied to vss |
| Logic, switches, sense legs, timer | Two NMOS and two PMOS rows below the array, the resistors and the timer's MIM at the bottom |

Each row's gates drop to a channel of Metal3 tracks below it and its sources and drains rise to
one above it, one track a net, and Metal4 risers at the left join the channels and carry the
ports to the lower edge. Every NMOS row has a substrate tie strip and every PMOS row an N-well
tie strip along its length, which puts every N+ area within 5.72 um of a tie. The supply risers
are 4 um wide and the tracks where the 4 mA test-mode sense leg meets them 2 um, for the current
at ff, bcs, 85 C, 1.32 V and code 15. The fast-settle switch stands first in its rows, next to
the risers, with its track between vss and vdd, since it reaches the input through xt.

![Bias block layout](doc/plots/bias_layout.png)

The pictures are made by `make layout-plot` (layout/plot.py).

## Power-down

pd high turns the macro off: the reference is held in its zero state, the start-up leg is cut
and its start node clamped, the DAC and the sense legs are off, and ib1 and ib2 are pulled to
vss. When pd falls, the reference restarts and a transmission gate holds M1's gate node at ib1
until a timer, charged from the reference, opens it, since the gate's 23 kohm feed alone would
take 1.2 to 1.5 us. The highest current with pd high is 1.25 uA and the longest
wake-up 0.66 us over the CI corners at -40 and 85 C. The datasheet gives both at
every corner, with the fast-settle interval and how the receiver's sequencer should drive pd.

![Supply current and M1's gate through a wake-up at ss_cold, -40 C](doc/plots/wakeup.png)

## Trim

The tester sets code 1000, raises `test` and reads the supply current at 1.2 V and 27 C. In test
mode both stage currents are off and three sense legs conduct. Their currents follow the NMOS
corner, the PMOS corner (which moves the reference current) and rppd, weighted as the gain error
follows them. `trim/table.csv` maps the reading to a code. It is generated by `python3 -m
perwa.trim table` from fifteen runs of the extracted macro (tt, ss, ff, sf and fs,
each with typical, bcs and wcs passives) as a least-squares line of best code against reading,
and CI rebuilds it and compares. A reading beyond the table takes its nearest end and says so.
The DAC sets each stage current to Inom (24 + code)/32, so one code step is about 3 % of the
current.

## Corners beyond CI

`make crossings` runs the sp, startup and wakeup benches on the extracted macro once at the
crossings of the specification's ranges (63 cases: ss cold and ff hot at 1.08 V with
both passive corners, sf and fs at both temperature ends, both supplies and both passive
corners, ss cold at 1.32 V, every CI corner at codes 0, 15 and its own table code, the wake-up
at ff, bcs, 85 C and 1.32 V and at ss, wcs, -40 C and 1.08 V, and the wake-up at codes 0 and 15
at every CI corner, cold and hot). Its record is `doc/runs/crossings.txt`. One case misses:
code 0 at ss_cold gives 9.31 dB of S21. No slow part is trimmed to code 0, since the
table gives the slow table points codes 6 to 14, and the case stands in `signoff/pending`.
Against the same run on the separate extracted blocks, the macro's S21 is 0.01 to 0.04 dB lower
in every sp case and its highest S11 moves by -0.21 to +0.10 dB, while the start-up currents,
power-down currents and wake-up times agree within the table's last digit.
`make trim-mismatch-crossings` runs the trim bench with ten mismatch samples each at sf and fs,
and its worst error after trim is 0.38 dB (`doc/runs/trim_mismatch_crossings.txt`). The flat
netlist lists its devices in a new order, so each seed now draws different samples than on the
separate blocks.

## Use

```
make sim
bash .ci/run
```

On a machine with the tools below, `make sim` builds the layouts and the extracted macro and runs
the sp and noise benches at tt, and `bash .ci/run` runs what CI runs and prints its wall time.

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit in `$PDK_ROOT`,
Magic, Netgen, KLayout and OpenVAF, Python 3 with numpy, pytest, scikit-rf and the klayout
module, GNU make, and `signoff`, the sign-off command installed on the project's machines.

| Command | What it does |
|---|---|
| `make test` | builds the layouts, the extracted macro, the trim table and the model, then runs `signoff run` on every configuration in `signoff/`, pytest and `make rules` side by side |
| `make layout` | writes the GDS of the core, the bias block and the macro to `build/layout/`, and the macro's LEF to `build/lef/` |
| `make extract` | writes the extracted core, bias block and macro to `build/extracted/` with `signoff extract`, the macro as one flat netlist |
| `make model` | compiles the Verilog-A model to `build/model/perwa_lna.osdi` with OpenVAF |
| `make rules` | measures LU.b and the wide-metal spacing on the three GDS files |
| `make sim` | the sp and noise benches at tt on the extracted macro, with their figures |
| `make views` | Touchstone files (.s2p) of the macro at the five corners and code 8, and one-port files (.s1p) of rfin's reflection with the pad, written to `build/views/` |
| `make input-port` | the input port behind a bond wire of 0 to 1.5 nH, and 1 nH with 100 fF at the package pin, at the five corners |
| `make ranging-delay` | the group delay at 6.5 GHz and the band delay at the five corners, over ten mismatch samples at tt and from -40 to 85 C |
| `make review` | the recorded design-review runs, written to `doc/runs/` |
| `make crossings`, `make trim-mismatch-crossings` | the recorded runs beyond the CI corners |
| `make model-cards`, `make fault-b-model`, `make twotone` | the model's cards at the five corners, the same with fault B planted in a copy, and the transistors' two-tone IIP3 about 4, 6 and 9 GHz at the five corners beside the model's |
| `make esd-clamp`, `make esd-unprotected` | the HBM bench at the five corners with a second stand-in for the chip's rail clamp, and on the macro of commit b39221a, before its input protection; on the extracted macro, or the schematic with `ESD_VIEW=schematic` |
| `make plots`, `make layout-plot` | the pictures in `doc/plots/` |
| `bash .ci/run` | what CI runs: installs the Python packages, then `make test` |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. While items stand in
`signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/design_review.rst`: the findings of the plan's reviews, with the run that covers each.
- `doc/design_notes.rst`: the failures met in design, with their causes and fixes.
- `doc/runs/`: the recorded runs.
