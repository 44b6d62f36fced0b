import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from .deck import dut
from .errors import MeasurementError
from .spicedata import read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("bias", "input_stage", "unbalanced_pair", "output_stage", "trim_dac")
DEVICE = re.compile(r"^(x\S+)\s.*\b(sg13_hv_nmos|sg13_hv_pmos|rppd)\b", re.IGNORECASE)

# device groups, each a block and the instance names in it (empty: the whole block)
GROUPS = {
    "bias": ("bias", ()),
    "trim_dac": ("trim_dac", ()),
    "input_stage": ("input_stage", ()),
    "pair": ("unbalanced_pair", ("xm7a", "xm7b", "xm8a", "xm8b", "xm9")),
    "tail": ("unbalanced_pair", ("xm10",)),
    "sink_reference": ("unbalanced_pair", ("xmc", "xpr", "xpc", "xnr")),
    "firstout_mirror": ("output_stage", ("xdpa", "xdpb", "xdpc", "xdpd", "xmt")),
    "secout_sink": ("output_stage", ("xmka", "xmkb")),
    "split": ("output_stage", ("xmsa", "xmsb", "xmba", "xmbb", "xmbc", "xmbd")),
    "class_a": ("output_stage", ("xmn", "xdaa", "xdab", "xmaa", "xmab")),
}

CORNER = """* mismatch breakdown, tt, 3.3 V, 27 C, seed {seed}
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.option seed={seed} gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear
.temp 27
.param vdd=3.3
"""

ANALYSIS = """vsupply vdd_set 0 {vdd}
rsupply vdd_set vdd 1
.control
set wr_singlescale
set wr_vecnames
dc ifar -25n 25n 25n
let iout = i(vread)
wrdata sweep.dat iout
.endc
.end
"""


def switch_off(text, keep):
    """Netlist text with mismatch off (mm_ok=0) on every kit device whose instance is not in keep.

    keep is None to leave every device on, or a set of lower-case instance names.
    """
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and keep is not None and match.group(1).lower() not in keep:
            body, _, comment = line.partition(";")
            line = body.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def instances(text):
    return {match.group(1).lower() for match in map(DEVICE.match, text.splitlines()) if match}


def group_netlist(group):
    """Every block, with mismatch only on the devices of group ('all' keeps every device on)."""
    parts = []
    for block in BLOCKS:
        with open(os.path.join(ROOT, "circuits", f"{block}.spice")) as handle:
            text = handle.read()
        if group == "all":
            keep = None
        else:
            if group not in GROUPS:
                raise MeasurementError(f"unknown device group {group!r}")
            owner, names = GROUPS[group]
            if block != owner:
                keep = set()
            elif names:
                missing = set(names) - instances(text)
                if missing:
                    raise MeasurementError(f"{block} has no instance {', '.join(sorted(missing))}")
                keep = set(names)
            else:
                keep = instances(text)
        parts.append(switch_off(text, keep))
    return "".join(parts)


def run_sample(folder, netlist, seed):
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write("\nset num_threads=1\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(CORNER.format(seed=seed))
        handle.write(netlist)
        with open(os.path.join(ROOT, "benches", "fixture.spice")) as fixture:
            handle.write(switch_off(fixture.read(), set()))
        with open(os.path.join(ROOT, "circuits", "core.spice")) as core:
            handle.write(core.read())
        with open(os.path.join(ROOT, "circuits", "divimo.spice")) as top:
            handle.write(top.read())
        handle.write(dut())
        handle.write(ANALYSIS)
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    if done.returncode != 0:
        raise MeasurementError(f"ngspice failed in {folder}")
    table = read_table(os.path.join(folder, "sweep.dat"), ["i-sweep", "iout"], rows=3)
    minus, zero, plus = table["iout"][np.argsort(table["i-sweep"])]
    slope = (plus - minus) / 50e-9
    if not slope > 0:
        raise MeasurementError(f"slope {slope:g} is not positive in {folder}")
    return zero / slope


def input_offsets(group, seeds, workers, base):
    netlist = group_netlist(group)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(run_sample, os.path.join(base, group, f"seed_{seed}"), netlist, seed) for seed in seeds]
        return np.array([job.result() for job in jobs])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divimo.breakdown")
    parser.add_argument("--samples", type=int, default=60)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--groups", default="all," + ",".join(GROUPS))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "breakdown"))
    args = parser.parse_args(argv)

    seeds = range(1, args.samples + 1)
    print(f"untrimmed input offset, schematic, typical, seeds 1 to {args.samples}, mismatch on one group at a time")
    print(f"{'group':<16} {'sigma_na':>9} {'mean_na':>9} {'min_na':>9} {'max_na':>9}")
    for group in args.groups.split(","):
        offsets = input_offsets(group, seeds, args.workers, args.folder) * 1e9
        print(f"{group:<16} {np.std(offsets, ddof=1):9.2f} {np.mean(offsets):9.2f} "
              f"{np.min(offsets):9.2f} {np.max(offsets):9.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
