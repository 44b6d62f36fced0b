import math
import os
import re

import numpy as np

from .bench import alive_bias
from .corners import expected
from .deck import SUPPLY, TOP, dut, project_file, run_deck
from .errors import MeasurementError
from .guard import check_alive
from .spicedata import frequency_sweep, read_table

BAND = (0.1, 25.0)
DENSITY_TABLE = "noise_density.dat"
BIAS_TABLE = "noise_bias.dat"
CONTRIBUTIONS = "noise_contributions.txt"
RANKING = "noise_ranking.txt"

# the output is the current that vread takes from the readout node, as a voltage of 1 V per A,
# so onoise is in A/rtHz and inoise, referred to ifar, is in A/rtHz as well
SENSE = "hsense sense 0 vread 1\n"

# rread only holds the testbench's readout level, so it is made noiseless, and ifar gets the
# ac value that the fixture leaves out
QUIET = """alter rread noisy = 0
alter ifar acmag = 1
unset sqrnoise
"""

DENSITY_DECK = """
.control
set wr_singlescale
set wr_vecnames
op
let ibias = -i(vprobe)
wrdata {bias} ibias
{quiet}noise v(sense) ifar dec 20 0.01 1k
* noise leaves its integrated plot current
setplot noise1
wrdata {table} onoise_spectrum inoise_spectrum
.endc
"""

# a linear sweep ends exactly on both band edges, which a decade sweep from 0.1 Hz does not
BAND_DECK = """
.control
{quiet}noise v(sense) ifar lin 250 {low} {high} 1
print noise2.all > {contributions}
.endc
"""

ENTRY = re.compile(r"^(onoise|inoise)_total(?:_(.+?))? = (\S+)$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
MOS = re.compile(r"\.nsg13_hv_[np]mos$")
# the bias holds rppd only, so every kit resistor instance inside xbias is an rppd
RPPD = re.compile(r"^n\.xdut\.xbias\..+\.nr1$")
READOUT = "rread"
TOTAL_TOLERANCE = 0.01
AGREEMENT_TOLERANCE = 0.02


def check_solver(log):
    # klu does not serve .noise, so the log must show the sparse solver
    with open(log, errors="replace") as handle:
        solvers = re.findall(r"Using (.+?) as Direct Linear Solver", handle.read())
    if not solvers or any(not solver.startswith("SPARSE") for solver in solvers):
        raise MeasurementError(f"{log}: the sparse solver is not reported, found {solvers or 'none'}")


def simulate(path, header, netlist, top=TOP):
    includes = [netlist, project_file("benches/fixture.spice")]
    decks = {
        "noise_density": DENSITY_DECK.format(bias=BIAS_TABLE, table=DENSITY_TABLE, quiet=QUIET),
        "noise_band": BAND_DECK.format(quiet=QUIET, low=BAND[0], high=BAND[1], contributions=CONTRIBUTIONS),
    }
    for name, analysis in decks.items():
        check_solver(run_deck(path, name, header, includes, SUPPLY + dut(top) + SENSE + analysis))


def integrated_rms(frequency, density, low, high):
    """Root of the power density integrated from low to high."""
    frequency, density = frequency_sweep(frequency, density, 2)
    if np.any(density < 0):
        raise MeasurementError("density is negative")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(
            f"band {low:g} to {high:g} Hz is not inside the data, {frequency[0]:g} to {frequency[-1]:g} Hz")

    # trapezoid on the squared density, linear in frequency, with the edges interpolated the same way
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(points, frequency, density ** 2)
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(points)) / 2))


def density_at(frequency, density, point):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasurementError(f"{point:g} Hz is outside the data, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(point), np.log(frequency), np.asarray(density, dtype=float)))


def read_density(name):
    table = read_table(name, ["frequency", "onoise_spectrum", "inoise_spectrum"])
    if table["frequency"].size < 20:
        raise MeasurementError(f"{name}: {table['frequency'].size} frequencies, too few for the band")
    return table["frequency"], table["onoise_spectrum"], table["inoise_spectrum"]


def read_contributions(name):
    """Output noise over the band from ngspice's noise2 print, as the total and a list of (generator, rms)."""
    if not os.path.isfile(name):
        raise MeasurementError(f"{name}: no such file")
    with open(name, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise MeasurementError(f"{name}: empty file")
    if not text.endswith("\n"):
        raise MeasurementError(f"{name}: last line has no newline, file is truncated")

    total, generators = None, []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = ENTRY.match(line.strip())
        if not match or not NUMBER.fullmatch(match.group(3)):
            raise MeasurementError(f"{name}:{number}: unparsed line {line!r}")
        value = float(match.group(3))
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"{name}:{number}: noise {match.group(3)} is negative or not finite")
        if match.group(1) == "inoise":
            continue
        if match.group(2) is None:
            if total is not None:
                raise MeasurementError(f"{name}:{number}: second onoise_total")
            total = value
        else:
            generators.append((match.group(2), value))

    if total is None:
        raise MeasurementError(f"{name}: no onoise_total")
    if not generators:
        raise MeasurementError(f"{name}: no contributions")
    return total, generators


def device_kind(device):
    if MOS.search(device):
        return "mos"
    if RPPD.match(device):
        return "rppd"
    return "other"


def rank_devices(total, generators):
    """Devices by falling share of the output noise power, as a list of (device, rms, share).

    ngspice prints each device and then each of its generators under the device's name and a suffix.
    A device's rms is summed here from its generators, because the device lines of the OSDI models
    (PSP and R3) do not agree with their own generators.
    """
    names = {generator for generator, _ in generators}
    prefixes = {generator: [generator[:index] for index, letter in enumerate(generator)
                            if letter == "_" and generator[:index] in names] for generator in names}
    devices = {prefix for found in prefixes.values() for prefix in found}

    power = {}
    for generator, value in generators:
        if generator in devices:
            continue
        if not prefixes[generator]:
            raise MeasurementError(f"noise generator {generator} belongs to no device")
        owner = prefixes[generator][-1]
        power[owner] = power.get(owner, 0.0) + value ** 2

    if not total > 0:
        raise MeasurementError(f"total output noise {total:g} is not positive")
    listed = sum(power.values())
    if abs(listed - total ** 2) > TOTAL_TOLERANCE * total ** 2:
        raise MeasurementError(
            f"contributions add up to {math.sqrt(listed):g} A rms, the total is {total:g} A rms")
    ranking = [(device, math.sqrt(value), value / total ** 2) for device, value in power.items()]
    return sorted(ranking, key=lambda entry: (-entry[2], entry[0]))


def check_readout_quiet(ranking):
    for device, rms, _ in ranking:
        if device == READOUT and rms > 0:
            raise MeasurementError(f"readout resistor {READOUT} contributes {rms:g} A rms, it must be noiseless")


def check_kinds(ranking):
    found = {device_kind(device) for device, rms, _ in ranking if rms > 0}
    missing = [kind for kind in ("rppd", "mos") if kind not in found]
    if missing:
        raise MeasurementError(f"no {' or '.join(missing)} device among the noise contributors")


def write_ranking(path, ranking, total, schematic=None):
    """The ranking as a table; schematic maps a simulated device name to its schematic names."""
    schematic = schematic or {}
    with open(os.path.join(path, RANKING), "w") as handle:
        handle.write(f"output noise {BAND[0]:g} to {BAND[1]:g} Hz, {total * 1e12:.6g} pA rms\n")
        handle.write(f"{'rank':>4}  {'device':<56}  {'kind':<5}  {'fA rms':>12}  {'share %':>10}  schematic\n")
        for rank, (device, rms, share) in enumerate(ranking, start=1):
            kind = device_kind(device)
            handle.write(f"{rank:>4}  {device:<56}  {kind:<5}  {rms * 1e15:>12.6g}  {share * 100:>10.4g}"
                         f"  {schematic.get(device, '-')}\n")


def contributors(path):
    total, generators = read_contributions(os.path.join(path, CONTRIBUTIONS))
    ranking = rank_devices(total, generators)
    check_readout_quiet(ranking)
    check_kinds(ranking)
    if len(ranking) < 3:
        raise MeasurementError(f"{len(ranking)} noise contributors, expected three or more")
    return ranking, total


def figures(path):
    frequency, output, referred = read_density(os.path.join(path, DENSITY_TABLE))
    ibias_na = alive_bias(read_table(os.path.join(path, BIAS_TABLE), ["ibias"], rows=1)["ibias"])
    output_1hz = density_at(frequency, output, 1.0)
    if not output_1hz > 0:
        raise MeasurementError(f"output density at 1 Hz is {output_1hz:g}")
    check_alive("slope", output_1hz / density_at(frequency, referred, 1.0), expected("slope"))

    ranking, total = contributors(path)
    output_rms = integrated_rms(frequency, output, *BAND)
    if abs(output_rms - total) > AGREEMENT_TOLERANCE * total:
        raise MeasurementError(
            f"density table gives {output_rms:g} A rms over the band, ngspice's own total is {total:g}")

    result = {
        "noise_output_pa_rms": output_rms * 1e12,
        "noise_input_pa_rms": integrated_rms(frequency, referred, *BAND) * 1e12,
        "noise_density_1hz_fa": output_1hz * 1e15,
    }
    for rank, (_, _, share) in enumerate(ranking[:3], start=1):
        result[f"noise_share_{rank}_pct"] = share * 100
    result["ibias_na"] = ibias_na
    return result

