"""Self-resonance, inductance and Q of the lumped coils with their estimated self-capacitance."""

import math
import os
import sys
import tempfile
from dataclasses import dataclass

from perwa.spice import ROOT, SimulationError, simulate

NETLIST = os.path.join(ROOT, "circuits", "coils.spice")
PINS = ("xp", "xt", "g1", "d1", "pk", "vdd")
FREQUENCY = 6.5e9
SWEEP_START = 1e9
SWEEP_STOP = 200e9
POINTS_PER_DECADE = 2000


class CoilError(SimulationError):
    pass


@dataclass(frozen=True)
class Winding:
    name: str
    driven: str
    grounded: str
    inductors: tuple
    capacitor: str
    open_pins: tuple = ()
    mutual: str = ""


WINDINGS = (
    Winding("Input transformer, L1 and L2 in series", "xp", "g1", ("l1", "l2"), "c1_start",
            open_pins=("xt",), mutual="k12"),
    Winding("L3, stage-1 feed", "d1", "vdd", ("l3",), "c3_drain"),
    Winding("LP, shunt peaking", "pk", "vdd", ("lp",), "cp_foot"),
)


def deck(winding):
    """A 1 A AC current into one end of the winding, with every pin grounded that is neither driven nor open."""
    lines = [
        "Perwa coil run",
        f".include {NETLIST}",
        # The later .param overrides the file's default of 0; the run reads a capacitance back to be sure.
        ".param coil_capacitance=1",
        "Xcoils " + " ".join(PINS) + " coils",
        f"Idrive 0 {winding.driven} dc 0 ac 1",
    ]
    for pin in PINS:
        if pin != winding.driven and pin not in winding.open_pins:
            lines.append(f"Vground_{pin} {pin} 0 0")
    lines += [".control", "set num_threads=1"]

    # Impedance at 6.5 GHz
    lines += [
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        f"let resistance = real(v({winding.driven}))",
        f"let reactance = imag(v({winding.driven}))",
        'echo "resistance = $&resistance"',
        'echo "reactance = $&reactance"',
    ]

    # Elements as modelled, read after the first analysis has set them up
    for inductor in winding.inductors:
        lines += [f"let inductance_{inductor} = @l.xcoils.{inductor}[inductance]",
                  f'echo "inductance_{inductor} = $&inductance_{inductor}"']
    if winding.mutual:
        # After setup ngspice gives the mutual inductance for [k], not the coupling factor, and 0 before.
        lines += [f"let mutual = @k.xcoils.{winding.mutual}[k]", 'echo "mutual = $&mutual"']
    lines += [f"let self_capacitance = @c.xcoils.{winding.capacitor}[capacitance]",
              'echo "self_capacitance = $&self_capacitance"']

    # Peak of |Z| over the sweep
    lines += [
        f"ac dec {POINTS_PER_DECADE} {SWEEP_START} {SWEEP_STOP}",
        f"let magnitude = mag(v({winding.driven}))",
        "let peak = vecmax(magnitude)",
        "let resonance = vecmax(real(frequency)*(magnitude ge peak))",
        "let last = length(magnitude) - 1",
        "let sweep_start = real(frequency[0])",
        "let sweep_stop = real(frequency[last])",
        'echo "resonance = $&resonance"',
        'echo "sweep_start = $&sweep_start"',
        'echo "sweep_stop = $&sweep_stop"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def judge(winding, figures):
    """Figures of one winding. A missing or unusable figure, or a peak at an end of the sweep, fails."""
    needed = [f"inductance_{inductor}" for inductor in winding.inductors]
    needed += ["mutual"] if winding.mutual else []
    needed += ["self_capacitance", "resistance", "reactance", "resonance", "sweep_start", "sweep_stop"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise CoilError(f"{winding.name}: no figure {', '.join(missing)}")
    unusable = [name for name in needed if not math.isfinite(figures[name])]
    if unusable:
        raise CoilError(f"{winding.name}: figure not finite: {', '.join(unusable)}")
    if figures["self_capacitance"] <= 0:
        raise CoilError(f"{winding.name}: self-capacitance is off, so coil_capacitance=1 did not take")
    if not figures["sweep_start"] < figures["resonance"] < figures["sweep_stop"]:
        raise CoilError(f"{winding.name}: the peak of |Z| lies at an end of the sweep, "
                        f"{figures['sweep_start'] / 1e9:g} to {figures['sweep_stop'] / 1e9:g} GHz")
    if figures["reactance"] <= 0 or figures["resistance"] <= 0:
        raise CoilError(f"{winding.name}: Z at {FREQUENCY / 1e9:g} GHz is "
                        f"{figures['resistance']:g} {figures['reactance']:+g}j ohm, not a lossy inductance")

    inductances = [figures[f"inductance_{inductor}"] for inductor in winding.inductors]
    result = {
        "modelled": sum(inductances) + (2 * figures["mutual"] if winding.mutual else 0),
        "inductance": figures["reactance"] / (2 * math.pi * FREQUENCY),
        "quality": figures["reactance"] / figures["resistance"],
        "resonance": figures["resonance"],
    }
    if winding.mutual:
        coupling = figures["mutual"] / math.sqrt(inductances[0] * inductances[1])
        if not 0 < coupling < 1:
            raise CoilError(f"{winding.name}: coupling {coupling:g} read back, outside 0 to 1")
        result.update(primary=inductances[0], secondary=inductances[1], mutual=figures["mutual"], coupling=coupling)
    return result


def report(folder):
    results = []
    for winding in WINDINGS:
        results.append(judge(winding, simulate(deck(winding), os.path.join(folder, winding.driven))))

    print(f"| Winding | Driven | Grounded | Left open | Modelled L | L at {FREQUENCY / 1e9:g} GHz "
          f"| Q at {FREQUENCY / 1e9:g} GHz | Self-resonance |")
    print("|---|---|---|---|---|---|---|---|")
    for winding, result in zip(WINDINGS, results):
        print(f"| {winding.name} | {winding.driven} | {winding.grounded} | {', '.join(winding.open_pins) or 'none'} "
              f"| {result['modelled'] * 1e9:.3f} nH | {result['inductance'] * 1e9:.3f} nH "
              f"| {result['quality']:.2f} | {result['resonance'] / 1e9:.1f} GHz |")
    print()
    transformer = next(result for result in results if "coupling" in result)
    print(f"The input transformer is modelled as L1 {transformer['primary'] * 1e9:.3f} nH and "
          f"L2 {transformer['secondary'] * 1e9:.3f} nH with coupling {transformer['coupling']:.3f} "
          f"(mutual inductance {transformer['mutual'] * 1e9:.3f} nH). Its Q in series is above that of "
          "either winding, since the mutual inductance adds reactance and no loss.")
    print("Each winding is driven by an AC current at one end with the other end grounded, and every "
          "other pin of the subcircuit coils is grounded except those left open.")
    print(f"L and Q are Im(Z)/omega and Im(Z)/Re(Z) at {FREQUENCY / 1e9:g} GHz. The self-resonance is the "
          f"peak of |Z| in a sweep from {SWEEP_START / 1e9:g} to {SWEEP_STOP / 1e9:g} GHz at "
          f"{POINTS_PER_DECADE} points a decade.")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m perwa.coils", file=sys.stderr)
        return 2
    try:
        report(tempfile.mkdtemp(prefix="perwa-coils-"))
    except (SimulationError, OSError, KeyError) as error:
        print(f"perwa.coils: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
