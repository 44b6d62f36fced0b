import os
import sys

from . import model, noise
from .bench import alive_bias
from .characterise import characterise, extracted_names
from .corners import expected
from .deck import SUPPLY, TOP, command_inputs, dut, project_file, run_command, run_deck, top_cell
from .errors import MeasurementError
from .guard import check_alive
from .report import print_figures
from .spicedata import read_table
from .transfer import transfer_figures

LINEARITY = """
.control
set wr_singlescale
set wr_vecnames
dc ifar -300n 300n 25n
let iout = i(vread)
let ibias = -i(vprobe)
wrdata linearity.dat iout ibias
.endc
"""

SIGMA_COVERAGE = 4


def mismatch_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moshv_mismatch.lib")


def transistors(path, header, netlist, top):
    """The whole circuit's linearity sweep, as the netlist of the run gives it."""
    includes = [netlist, project_file("benches/fixture.spice")]
    run_deck(path, "linearity", header, includes, SUPPLY + dut(top) + LINEARITY)
    table = read_table(os.path.join(path, "linearity.dat"), ["i-sweep", "iout", "ibias"], rows=25)
    alive_bias(table["ibias"])
    return table["i-sweep"], table["iout"]


def write_transfer(path, inputs, measured, modelled):
    with open(os.path.join(path, "model_transfer.dat"), "w") as handle:
        handle.write("iin iout_transistors iout_model\n")
        for row in zip(inputs, measured, modelled):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def figures(path, header, netlist, top=TOP):
    blocks, devices, units, point, dac = characterise(path, header, netlist, top)

    own = model.direction_figures(blocks)
    inputs, measured = transistors(path, header, netlist, top)
    circuit = transfer_figures(inputs, measured)
    check_alive("slope", min(circuit["slope_source"], circuit["slope_sink"]), expected("slope"))
    write_transfer(path, inputs, measured, blocks.transfer(inputs))

    quiescent = blocks.quiescent()
    slope = 10 ** (-(own["attenuation_source_db"] + own["attenuation_sink_db"]) / 40)
    terms = quiescent.offset_terms()
    coefficients = model.kit_coefficients(mismatch_library())
    sigmas = model.offset_sigmas(quiescent, devices, coefficients, gain=slope)

    levels = model.dac_levels(dac["units_source"], dac["units_sink"], dac["zero_source"], dac["zero_sink"])
    converter = model.dac_figures(levels)
    unit_sigma = max(model.strength_sigma(unit, coefficients) for unit in units.values())
    carry_sigma_na = model.carry_step_sigma(unit_sigma) * converter["dac_lsb_na"]
    offset_na = blocks.output(0.0) / slope * 1e9
    half_span_na = min(levels[-1], -levels[0]) * 1e9

    result = {"agreement_db": model.agreement_db(own, circuit)}
    for name in ("attenuation_source_db", "attenuation_sink_db", "nonlinearity_source_pct", "nonlinearity_sink_pct"):
        result[f"model_{name}"] = own[name]
        result[f"transistor_{name}"] = circuit[name]
    result.update({
        "model_a": quiescent.a,
        "model_k": quiescent.k,
        "model_m": quiescent.m,
        "model_f": quiescent.f,
        "model_tail_na": quiescent.tail * 1e9,
        "model_sink_na": quiescent.sink * 1e9,
        "model_class_a_na": quiescent.class_a * 1e9,
        "model_offset_na": offset_na,
    })
    result.update({f"model_offset_{name}_na": value / slope * 1e9 for name, value in terms.items()})
    result.update({f"model_sigma_{name}_na": value * 1e9 for name, value in sigmas.items()})
    result.update({f"model_{name}": value for name, value in converter.items()})
    result["model_dac_carry_sigma_na"] = carry_sigma_na
    result["model_dac_cover_sigmas"] = (half_span_na - abs(offset_na)) / (sigmas["all"] * 1e9)
    result["model_dac_covers"] = int(result["model_dac_cover_sigmas"] >= SIGMA_COVERAGE)

    noise.simulate(path, header, netlist, top)
    spectrum = noise.figures(path)
    noise.write_ranking(path, *noise.contributors(path), schematic=extracted_names(netlist))
    result.update({name: value for name, value in spectrum.items() if name.startswith("noise_")})
    return result


def main():
    top = top_cell(sys.argv[1:])
    path, header = command_inputs()
    print_figures(figures(path, header, os.environ["SIGNOFF_NETLIST"], top))


if __name__ == "__main__":
    run_command(main)
