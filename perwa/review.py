"""Recorded design-review runs: per-stage gain and noise, and headroom."""

import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

from perwa.rf import BOLTZMANN, T0, Z0
from perwa.spice import SimulationError, kit_header, simulate, top_includes
from perwa.trim import bits

WORKERS = int(os.environ.get("PERWA_WORKERS", "4"))

# Devices whose saturation margin the plan's headroom rules name
STAGES = {"M1": ("xcore.xm1", "nsg13_lv_nmos"), "M2": ("xcore.xm2", "nsg13_lv_nmos")}
BIAS_LEGS = {
    "reference, diode branch": ("xbias.xref_pmos_mirror", "nsg13_lv_pmos"),
    "reference, resistor branch": ("xbias.xref_nmos_wide", "nsg13_lv_nmos"),
    "ib1 fixed leg": ("xbias.xib1_fixed", "nsg13_lv_pmos"),
    "ib2 fixed leg": ("xbias.xib2_fixed", "nsg13_lv_pmos"),
}


def bench(header, vdd, code, body):
    lines = ["Perwa review run", header, f".param vdd={vdd}", top_includes(),
             "Vdd vdd 0 {vdd}",
             "Xdut in out vdd 0 trim3 trim2 trim1 trim0 test lna"]
    for bit, level in enumerate(bits(code).values()):
        lines.append(f"Rtrim{bit} trim{bit} {'vdd' if level else '0'} 10k")
    lines += ["Rtest test 0 10k",
              "Vport1 p1 0 dc 0 ac 1",
              "Rport1 p1 in 50 noisy=0",
              "Rport2 out 0 50 noisy=0",
              "Cmixer out 0 100f",
              ".nodeset v(xdut.xbias.pbias)=0.65 v(xdut.xbias.nbias)=0.55",
              ".control", "set num_threads=1"] + body + [".endc", ".end", ""]
    return "\n".join(lines)


def noise_factor(inoise_rms, bandwidth):
    return 1 + inoise_rms ** 2 / (4 * BOLTZMANN * T0 * Z0 * bandwidth)


def stages(folder):
    """Stage gains and noise split at ss_hot, mid code, 3.5 and 9.5 GHz."""
    header = kit_header("ss", "wcs", 85)
    rows = []
    for frequency in (3.5e9, 9.5e9):
        bandwidth = frequency * 1e-3
        body = [
            "op",
            "let current1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]*1000",
            "let current2 = @n.xdut.xcore.xm2.nsg13_lv_nmos[ids]*1000",
            'echo "current1 = $&current1"', 'echo "current2 = $&current2"',
            f"ac lin 1 {frequency} {frequency}",
            "let stage1 = abs(v(xdut.d1)/v(in))",
            "let stage2 = abs(v(out)/v(xdut.d1))",
            "let s21 = abs(2*v(out))",
            'echo "stage1 = $&stage1"', 'echo "stage2 = $&stage2"', 'echo "s21 = $&s21"',
            f"noise v(xdut.d1) vport1 lin 2 {frequency} {frequency + bandwidth}",
            'echo "inoise_stage1 = $&inoise_total"',
            "destroy all",
            f"noise v(out) vport1 lin 2 {frequency} {frequency + bandwidth}",
            'echo "inoise_total = $&inoise_total"',
        ]
        figures = simulate(bench(header, 1.08, 8, body), os.path.join(folder, f"stages_{frequency / 1e9:g}"))
        first = noise_factor(figures["inoise_stage1"], bandwidth)
        total = noise_factor(figures["inoise_total"], bandwidth)
        rows.append((frequency, figures, first, total))

    currents = rows[0][1]
    print(f"Drain currents: M1 {currents['current1']:.2f} mA, M2 {currents['current2']:.2f} mA")
    print()
    print("| Frequency | Stage 1 gain | Stage 2 gain | S21 | NF at d1 | NF at rfout | Stage 2 share of added noise |")
    print("|---|---|---|---|---|---|---|")
    for frequency, figures, first, total in rows:
        print(f"| {frequency / 1e9:g} GHz | {20 * math.log10(figures['stage1']):.2f} dB "
              f"| {20 * math.log10(figures['stage2']):.2f} dB | {20 * math.log10(figures['s21']):.2f} dB "
              f"| {10 * math.log10(first):.2f} dB | {10 * math.log10(total):.2f} dB "
              f"| {100 * (total - first) / (total - 1):.0f} % |")


def figure_name(name):
    return name.replace(",", "").replace(" ", "_")


def margin_lines(devices):
    lines = []
    for name, (path, model) in devices.items():
        key = figure_name(name)
        lines += [f"let m = abs(@n.xdut.{path}.{model}[vds]) - abs(@n.xdut.{path}.{model}[vdss])",
                  f'echo "{key} = $&m"']
    return lines


def headroom(folder):
    """VDS - VDSAT of the stages and the bias legs at 1.08 V, code 15 hot and code 0 cold."""
    cases = [(process, passives, temperature, code)
             for process in ("ss", "ff") for passives in ("wcs", "bcs")
             for temperature, code in ((85, 15), (-40, 0))]
    devices = dict(STAGES, **BIAS_LEGS)

    def run(case):
        process, passives, temperature, code = case
        body = ["op"] + margin_lines(devices)
        where = os.path.join(folder, f"headroom_{process}_{passives}_{temperature}_{code}")
        return simulate(bench(kit_header(process, passives, temperature), 1.08, code, body), where)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, cases))

    print("| Process | Passives | Temperature | Code | " + " | ".join(devices) + " |")
    print("|---|---|---|---|" + "---|" * len(devices))
    worst = {}
    for (process, passives, temperature, code), figures in zip(cases, results):
        values = [figures[figure_name(name)] for name in devices]
        for name, value in zip(devices, values):
            worst[name] = min(worst.get(name, value), value)
        print(f"| {process} | {passives} | {temperature} C | {code} | " + " | ".join(f"{value:.3f} V" for value in values) + " |")
    print()
    for name, value in worst.items():
        rule = 0.15 if name in STAGES else 0.0
        verdict = "meets" if value >= rule else "misses"
        print(f"{name}: worst VDS - VDSAT {value:.3f} V, {verdict} the rule of {rule:.2f} V")


def main(argv):
    commands = {"stages": stages, "headroom": headroom}
    if len(argv) != 2 or argv[1] not in commands:
        print("usage: python3 -m perwa.review stages|headroom", file=sys.stderr)
        return 2
    try:
        commands[argv[1]](tempfile.mkdtemp(prefix=f"perwa-{argv[1]}-"))
    except (SimulationError, KeyError) as error:
        print(f"perwa.review: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
