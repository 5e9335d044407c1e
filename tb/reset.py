#!/usr/bin/env python3
"""Icarus reset test of the DEVIS logic"""

import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "reset"
RESULT = re.compile(r"^unknown output bits in all: (\d+)$", re.MULTILINE)


def reset_unknown_bits(rtl=ROOT / "rtl", build=BUILD) -> int:
    """Output bits of devis_logic that are X or Z during and after reset; raises if the test can't run."""
    rtl = pathlib.Path(rtl)
    build = pathlib.Path(build)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    sources = sorted(str(path) for path in rtl.glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no RTL sources in {rtl}")
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset_test.vvp"

    # compile the test with the RTL
    print(f"compiling {len(sources)} RTL files with tb/reset_test.sv")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "reset_test.sv"), *sources],
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # run it and read the count
    print("running the reset test")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=build)
    print(ran.stdout, end="")
    if ran.returncode != 0:
        raise RuntimeError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    found = RESULT.findall(ran.stdout)
    if len(found) != 1:
        raise RuntimeError("the reset test printed no single count of unknown bits")
    return int(found[0])


if __name__ == "__main__":
    count = reset_unknown_bits()
    print(f"reset_unknown_bits = {count}")
    sys.exit(0)
