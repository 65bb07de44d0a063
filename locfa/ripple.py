"""Ripple shift: the same ramp, clean and under supply ripple at two alignments, in parallel runs.

The three ramps of one sample run as three ngspice processes from one header, so they
draw the same mismatch. The ladder taps at t = 0 depend only on that draw, and the
shift is refused unless they agree.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from .records import RecordError
from .thresholds import record_thresholds, ripple_shift

ALIGNMENTS = {"clean": 0, "falling": 1, "rising": 2}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FINGERPRINT_TOLERANCE_UV = 0.5


def deck(template, header, netlist, alignment):
    """A runnable deck: the bench's title, the corner's header and cells, then the bench."""
    lines = Path(template).read_text().splitlines()
    body = "\n".join(lines[1:])
    if ".param alignment=0" not in body:
        raise RecordError(f"{template}: no '.param alignment=0' line")
    body = body.replace(".param alignment=0", f".param alignment={alignment}")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise RecordError(f"{osdi / name}: no such model library")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def fingerprint(log):
    for line in Path(log).read_text().splitlines():
        if line.startswith("fingerprint:"):
            try:
                values = [float(value) for value in line.split()[1:]]
            except ValueError:
                break
            if values:
                return values
            break
    raise RecordError(f"{log}: no readable fingerprint line")


def run_all(template, folder, header, netlist, root, pdk_root):
    """Start the three runs side by side, one thread each, and wait for all of them."""
    environment = dict(os.environ, ROOT=str(root))
    processes = {}
    for name, alignment in ALIGNMENTS.items():
        run = Path(folder) / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.sp").write_text(deck(template, header, netlist, alignment))
        (run / ".spiceinit").write_text(spiceinit(pdk_root))
        log = open(run / "run.log", "w")
        processes[name] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                            stderr=subprocess.STDOUT, env=environment), log)
    failed = []
    for name, (process, log) in processes.items():
        if process.wait() != 0:
            failed.append(name)
        log.close()
    for name in ALIGNMENTS:
        text = (Path(folder) / name / "run.log").read_text()
        if any(line.startswith("Error") for line in text.splitlines()):
            failed.append(name)
    if failed:
        raise RecordError(f"ngspice failed on the {', '.join(sorted(set(failed)))} ramp")


def shifts(folder):
    runs = {name: Path(folder) / name for name in ALIGNMENTS}
    prints = {name: fingerprint(run / "run.log") for name, run in runs.items()}
    reference = prints["clean"]
    for name, values in prints.items():
        if len(values) != len(reference) or max(abs(a - b) for a, b in zip(values, reference)) > FINGERPRINT_TOLERANCE_UV:
            raise RecordError(f"the {name} ramp drew another mismatch than the clean one")
    clean = record_thresholds(runs["clean"] / "ramp.txt")
    result = {name: ripple_shift(clean, record_thresholds(runs[name] / "ramp.txt")) for name in ("falling", "rising")}
    result["clean_parity"] = float(abs(clean[0] - clean[1]).max())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold shift under supply ripple, from three ramps.")
    parser.add_argument("deck", help="the ripple deck, with a '.param alignment=0' line")
    parser.add_argument("--analyse-only", action="store_true", help="read the runs already in SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        if not arguments.analyse_only:
            run_all(arguments.deck, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    Path.cwd(), os.environ.get("PDK_ROOT", "/opt/pdk"))
        result = shifts(folder)
    except (RecordError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"shift_falling_mv = {1e3 * result['falling']:.4f}")
    print(f"shift_rising_mv = {1e3 * result['rising']:.4f}")
    print(f"clean_parity_mv = {1e3 * result['clean_parity']:.4f}")
    print(f"shift_mv = {1e3 * max(result['falling'], result['rising']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
