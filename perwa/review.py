"""Recorded design-review runs: per-stage gain and noise, headroom, power and start-up."""

import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from perwa.crossings import configuration, corner_point, guarded, print_table
from perwa.rf import BOLTZMANN, T0, Z0
from perwa.spice import MACRO, PAD, SimulationError, holds_flat_macro, inner, kit_header, simulate, top_includes
from perwa.trim import MID_CODE, pins
from perwa.waveform import average, first_reach, read_waveform, settle_time

WORKERS = int(os.environ.get("PERWA_WORKERS", "2"))

# Devices whose saturation margin the plan's headroom rules name
STAGES = {"M1": ("xcore.xm1", "nsg13_lv_nmos"), "M2": ("xcore.xm2", "nsg13_lv_nmos")}
BIAS_LEGS = {
    "reference, diode branch": ("xbias.xref_pmos_mirror", "nsg13_lv_pmos"),
    "reference, resistor branch": ("xbias.xref_nmos_wide", "nsg13_lv_nmos"),
    "ib1 fixed leg": ("xbias.xib1_fixed", "nsg13_lv_pmos"),
    "ib2 fixed leg": ("xbias.xib2_fixed", "nsg13_lv_pmos"),
}

# Nets that the startup bench reads: the reference resistor and its copy in the start-up leg's return
REFERENCE = "xbias.nres"
START_RETURN = "xbias.start_return"

# The startup bench's 1 ms ramp and the slow 10 ms ramp, each held for 0.2 ms
HOLD = 0.2e-3
WAVEFORM = "ramp.txt"
WAVEFORM_VECTORS = ("supply", "current", "leg", "reference")

# Typical and highest-current power cases
POWER_POINTS = (("tt", "typ", 27, 1.2), ("ff", "bcs", 85, 1.32))
POWER_CODES = (0, 8, 15)
POWER_RAMP = 1e-3
POWER_WINDOW = 0.05e-3

SLOW_RAMP = 10e-3
SLOW_WINDOW = 0.1e-3
STARTUP_TEMPERATURES = (-40, 85)
REACHED = (0.5, 0.99)
SETTLED = 0.01


def bench(header, vdd, code, body):
    lines = ["Perwa review run", header, f".param vdd={vdd}", top_includes(),
             "Vdd vdd 0 {vdd}",
             *MACRO] + pins(code)
    lines += [*PAD,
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
            "let stage1 = abs(v(d1)/v(in))",
            "let stage2 = abs(v(out)/v(d1))",
            "let s21 = abs(2*v(out))",
            'echo "stage1 = $&stage1"', 'echo "stage2 = $&stage2"', 'echo "s21 = $&s21"',
            f"noise v(d1) vport1 lin 2 {frequency} {frequency + bandwidth}",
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


# Supply ramps

def ramp_bench(header, options, vdd, code, ramp, flat):
    """Linear supply ramp from 0 V and a hold, as the startup bench takes it, with the waveform written out.

    flat says whether the header holds the flat extracted macro or the schematic hierarchy.
    """
    stop = ramp + HOLD
    reference, start_return = (f"v(xdut.{inner(net, flat)})" for net in (REFERENCE, START_RETURN))

    # A thousand steps per ramp give the startup bench's 1 us on its 1 ms ramp.
    lines = ["Perwa review run, supply ramp", header, f".options {options}", f".param vdd={vdd}", top_includes(),
             f"Vdd vdd 0 pwl(0 0 {ramp:g} {{vdd}} {stop:g} {{vdd}})",
             *MACRO, *pins(code),
             "Rport1 in 0 50", "Rport2 out 0 50", "Cmixer out 0 100f",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save vdd#branch v(vdd) {reference} {start_return}",
             f"tran {ramp / 1000:g} {stop:g}",
             "let supply = v(vdd)",
             "let current = -i(vdd)",
             f"let leg = abs({start_return})",
             f"let reference = {reference}",
             f"wrdata {WAVEFORM} " + " ".join(WAVEFORM_VECTORS),
             ".endc", ".end", ""]
    return "\n".join(lines)


def ramp_run(process, passives, temperature, vdd, code, ramp, options, netlist, folder):
    where = os.path.join(folder, f"{process}_{passives}_{temperature:g}C_{vdd:g}V_code{code}")
    flat = holds_flat_macro(netlist)
    simulate(ramp_bench(kit_header(process, passives, temperature, netlist), options, vdd, code, ramp, flat), where)
    return read_waveform(os.path.join(where, WAVEFORM), ramp + HOLD, WAVEFORM_VECTORS)


def final_window(waveform, window):
    stop = waveform["time"][-1]
    return {name: average(waveform["time"], waveform[name], stop - window, stop) for name in WAVEFORM_VECTORS}


def power(folder, netlist=None):
    """Supply current and power after the 1 ms ramp, typical and at the highest-current corner."""
    _, options, rows = configuration()
    limit = rows["power"]["max"]
    cases = [point + (code,) for point in POWER_POINTS for code in POWER_CODES]

    def run(case):
        final = final_window(ramp_run(*case, POWER_RAMP, options, netlist, folder), POWER_WINDOW)
        return final["current"] * 1e3, final["current"] * final["supply"] * 1e3

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda case: guarded(run, case), cases))

    points = " and ".join(f"{process} with {'typical' if passives == 'typ' else passives} passives "
                          f"at {vdd:g} V and {temperature} C" for process, passives, temperature, vdd in POWER_POINTS)
    print(f"The cases are {points}, each at codes {', '.join(map(str, POWER_CODES[:-1]))} and {POWER_CODES[-1]}. "
          f"The supply ramps from 0 V in {POWER_RAMP * 1e3:g} ms and holds for {HOLD * 1e3:g} ms, as in the startup bench, "
          f"and current and supply are averaged over the last {POWER_WINDOW * 1e3:g} ms. "
          f"The runs use the spice options {options}.")
    print()
    lines = []
    failures = 0
    typical = None
    for (process, passives, temperature, vdd, code), (result, error) in zip(cases, results):
        conditions = [process, passives, f"{temperature} C", f"{vdd:g} V", str(code)]
        if error:
            failures += 1
            lines.append(conditions + ["", "", f"failed to run: {error}"])
            continue
        current, watts = result
        if (process, passives, temperature, vdd, code) == POWER_POINTS[0] + (MID_CODE,):
            typical = watts
        lines.append(conditions + [f"{current:.2f}", f"{watts:.2f}", ""])
    print_table(["Process", "Passives", "Temperature", "Supply", "Code", "Supply current (mA)", "Power (mW)", "Note"], lines)
    print()
    if typical is None:
        print(f"The power row ({limit:g} mW at tt, 1.2 V, 27 C and code {MID_CODE}) has no figure, since its run failed.")
    else:
        verdict = "meets" if typical <= limit else "misses"
        print(f"Power at tt, 1.2 V, 27 C and code {MID_CODE} is {typical:.2f} mW, which {verdict} the limit of {limit:g} mW.")
    return 1 if failures else 0


def slow_start(waveform):
    final = final_window(waveform, SLOW_WINDOW)
    time, current, supply = waveform["time"], waveform["current"], waveform["supply"]
    reached = [first_reach(time, current, share * final["current"]) for share in REACHED]
    return {
        "current": final["current"],
        "supply_at": [None if when is None else float(np.interp(when, time, supply)) for when in reached],
        "settled": settle_time(time, current, final["current"], SETTLED),
        "leg_pct": 100 * final["leg"] / final["reference"] if final["reference"] > 0 else math.inf,
    }


def startup(folder, netlist=None):
    """Start-up from a 10 ms supply ramp at the process, passive and supply points of the CI corners."""
    corners, options, rows = configuration()
    leg_limit = rows["startup_leg"]["max"]
    current_min = rows["startup"]["min"] * 1e-3
    points = []
    for corner in corners:
        point = corner_point(corner) + (corner["vdd"],)
        if point not in points:
            points.append(point)
    cases = [(process, passives, temperature, vdd) for process, passives, vdd in points
             for temperature in STARTUP_TEMPERATURES]

    def run(case):
        return slow_start(ramp_run(*case, MID_CODE, SLOW_RAMP, options, netlist, folder))

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda case: guarded(run, case), cases))

    print(f"The supply ramps linearly from 0 V to the corner supply in {SLOW_RAMP * 1e3:g} ms and holds for "
          f"{HOLD * 1e3:g} ms, at code {MID_CODE}, with a {SLOW_RAMP / 1000 * 1e6:g} us step. "
          f"The final current is the average over the last {SLOW_WINDOW * 1e3:g} ms. "
          f"The supply columns give the supply at which the current first reaches "
          f"{REACHED[0] * 100:g} % and {REACHED[1] * 100:g} % of the final current. "
          f"The time to full bias current runs from the start of the ramp until the current stays within "
          f"{SETTLED * 100:g} % of its final value. The start-up leg counts as released when its return carries at most "
          f"{leg_limit:g} % of the reference current, the start-up goal "
          f"of the sign-off configuration. The runs use the spice options {options}.")
    print()
    lines = []
    failures = 0
    findings = 0
    for (process, passives, temperature, vdd), (result, error) in zip(cases, results):
        conditions = [process, passives, f"{vdd:g} V", f"{temperature} C"]
        if error:
            failures += 1
            lines.append(conditions + [""] * 6 + [f"failed to run: {error}"])
            continue
        notes = []
        if result["current"] < current_min:
            notes.append(f"final current below the start-up row's {current_min * 1e3:g} mA")
        reached = [f"{value:.3f} V" if value is not None else "never" for value in result["supply_at"]]
        if None in result["supply_at"]:
            notes.append("the current never reaches its final value")
        settled = result["settled"]
        if settled is None:
            notes.append(f"the current is not within {SETTLED * 100:g} % of its final value at the end of the run")
        released = result["leg_pct"] <= leg_limit
        if not released:
            notes.append("the start-up leg has not released")
        findings += bool(notes)
        lines.append(conditions + [f"{result['current'] * 1e3:.2f}", *reached,
                                   "never" if settled is None else f"{settled * 1e3:.3f} ms",
                                   f"{result['leg_pct']:.3g}", "yes" if released else "no",
                                   "; ".join(notes) or "starts"])
    print_table(["Process", "Passives", "Supply", "Temperature", "Final current (mA)",
                 *(f"Supply at {share * 100:g} %" for share in REACHED), "Time to full bias current", "Start-up leg (%)", "Leg released", "Result"], lines)
    print()
    print(f"Cases: {len(cases)}. Cases with a finding: {findings}. Failed to run: {failures}.")
    return 1 if failures else 0


def main(argv):
    commands = {"stages": stages, "headroom": headroom}
    ramped = {"power": power, "startup": startup}
    if len(argv) == 2 and argv[1] in commands:
        work, arguments = commands[argv[1]], []
    elif 2 <= len(argv) <= 3 and argv[1] in ramped:
        work, arguments = ramped[argv[1]], argv[2:]
    else:
        print("usage: python3 -m perwa.review stages|headroom | power|startup [NETLIST]", file=sys.stderr)
        return 2
    try:
        return work(tempfile.mkdtemp(prefix=f"perwa-{argv[1]}-"), *arguments) or 0
    except (SimulationError, OSError, KeyError) as error:
        print(f"perwa.review: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
