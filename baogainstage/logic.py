"""Icarus testbenches of the control logic."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pga_ctrl.sv"
BENCH_DIR = ROOT / "tests" / "rtl"
BENCHES = ("pga_ctrl_tb", "pga_ctrl_reset_tb")
CELL_MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
COMPILE_SECONDS = 120
RUN_SECONDS = 60

LOGIC_PORTS = {"g1", "g0", "pd", "sel", "selb", "pdo", "pdob"}
POWER_PORT = re.compile(r"(vpwr|vpb|vdd|vcc|vccd)\d*", re.IGNORECASE)
GROUND_PORT = re.compile(r"(vgnd|vnb|vss|gnd|vssd)\d*", re.IGNORECASE)
POWER_PIN = re.compile(r"\.\s*(VPWR|VGND|VPB|VNB)\s*\(")

FINAL_LINE = re.compile(r"failures = (\d+)")
FAIL_LINE = re.compile(r"FAIL (\w+) \S.*")


class LogicError(Exception):
    pass


# log parser

def parse_log(text, bench):
    """Failure count of one bench's log.

    Every line must be one of the bench's own forms, so that a runtime
    warning, a garbled line or a truncated log voids the run.
    """
    lines = text.splitlines()
    if not lines:
        raise LogicError(f"{bench}: empty log")
    final = FINAL_LINE.fullmatch(lines[-1])
    if final is None:
        raise LogicError(f"{bench}: the log ends without 'failures = N' "
                         f"(last line {lines[-1]!r})")

    start = re.compile(rf"{bench}: start (\w+), \S.*")
    done = re.compile(rf"{bench}: done (\w+), (\d+) checks, (\d+) failures")
    progress = re.compile(rf"{bench}: \S.*")

    group = None
    groups = {}
    listed = 0
    for number, line in enumerate(lines[:-1], start=1):
        where = f"{bench} line {number}"
        if match := start.fullmatch(line):
            if group is not None:
                raise LogicError(f"{where}: group {match[1]} starts inside {group}")
            if match[1] in groups:
                raise LogicError(f"{where}: group {match[1]} runs twice")
            group = match[1]
            groups[group] = None
        elif match := done.fullmatch(line):
            if match[1] != group:
                raise LogicError(f"{where}: group {match[1]} ends, but {group} is open")
            checks, failures = int(match[2]), int(match[3])
            if checks == 0:
                raise LogicError(f"{where}: group {group} made no checks")
            groups[group] = failures
            group = None
        elif match := FAIL_LINE.fullmatch(line):
            if match[1] != group:
                raise LogicError(f"{where}: failure of {match[1]} outside its group")
            listed += 1
        elif group is not None and progress.fullmatch(line):
            continue
        else:
            raise LogicError(f"{where}: cannot parse {line!r}")

    # the counts must agree with each other
    if group is not None:
        raise LogicError(f"{bench}: group {group} never ends")
    if not groups:
        raise LogicError(f"{bench}: no group of checks ran")
    total = int(final[1])
    if total != listed or total != sum(groups.values()):
        raise LogicError(
            f"{bench}: the log reports {total} failures, lists {listed} and "
            f"its groups add up to {sum(groups.values())}")
    return total


# netlist supplies

def netlist_ports(path):
    """Port names of the module pga_ctrl in a Verilog netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicError(f"cannot read the netlist: {error}") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    header = re.search(r"\bmodule\s+pga_ctrl\s*\((.*?)\)\s*;", text, flags=re.DOTALL)
    if header is None:
        raise LogicError(f"{path}: no module pga_ctrl")
    ports = []
    for item in header[1].split(","):
        item = re.sub(r"\[[^\]]*\]", " ", item)
        name = re.search(r"([A-Za-z_]\w*)\s*$", item)
        if name is None:
            raise LogicError(f"{path}: cannot read the port {item.strip()!r} of pga_ctrl")
        ports.append(name[1])
    return ports, bool(POWER_PIN.search(text))


def supply_defines(path):
    """Defines that tie a netlist's supply ports and enable the cells' power pins."""
    ports, power_pins = netlist_ports(path)
    connections = []
    for port in ports:
        if port in LOGIC_PORTS:
            continue
        if POWER_PORT.fullmatch(port):
            connections.append(f".{port}(vpwr)")
        elif GROUND_PORT.fullmatch(port):
            connections.append(f".{port}(vgnd)")
        else:
            raise LogicError(f"{path}: port {port} of pga_ctrl is neither logic nor a supply")
    defines = []
    if power_pins:
        defines.append("-DUSE_POWER_PINS")
    if connections:
        defines.append("-DDUT_POWER=, " + ", ".join(connections))
    return defines


# compile and run

def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    files = [Path(pdk_root) / CELL_MODELS / name for name in CELL_FILES]
    for path in files:
        if not path.is_file():
            raise LogicError(f"cell model {path} is missing")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def run_tool(command, seconds, log, cwd=None):
    """Output of one tool run, kept in log as well."""
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=seconds,
                                check=False)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} timed out after {seconds} s") from None
    except OSError as error:
        raise LogicError(f"cannot start {command[0]}: {error}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise LogicError(
            f"{Path(command[0]).name} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def run_bench(bench, design, defines, out, iverilog, vvp, models):
    source = BENCH_DIR / f"{bench}.sv"
    if not source.is_file():
        raise LogicError(f"bench {source} is missing")
    image = out / f"{bench}.vvp"

    # compile the bench with the kit's functional cell models
    # Set UNIT_DELAY empty, because the models' flip-flops expand it and
    # Icarus warns at every use while it is undefined.
    print(f"logic: compiling {bench} on {design}", file=sys.stderr)
    image.unlink(missing_ok=True)
    command = [iverilog, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", *defines,
               "-s", bench, "-o", str(image), str(source), str(design),
               *(str(path) for path in models)]
    warnings = run_tool(command, COMPILE_SECONDS, out / f"{bench}.compile.log")
    for line in warnings.splitlines():
        print(f"  {line}", file=sys.stderr)

    # run it and read its log
    print(f"logic: running {bench}", file=sys.stderr)
    text = run_tool([vvp, "-n", image.name], RUN_SECONDS, out / f"{bench}.log", cwd=out)
    for line in text.splitlines()[:-1]:
        print(f"  {line}", file=sys.stderr)
    failures = parse_log(text, bench)
    print(f"logic: {bench}, {failures} failures", file=sys.stderr)
    return failures


def run(out, netlist=None):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    models = cell_models()
    design = Path(netlist).resolve() if netlist else RTL
    if not design.is_file():
        raise LogicError(f"design {design} is missing")
    defines = supply_defines(design) if netlist else []
    out.mkdir(parents=True, exist_ok=True)
    return sum(run_bench(bench, design, defines, out, iverilog, vvp, models)
               for bench in BENCHES)


# command line

class QuietParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"logic: {message}\n")


def main(argv=None):
    parser = QuietParser(
        prog="python3 -m baogainstage.logic",
        description="Run the control logic's Icarus testbenches and print 'failures = N'.")
    parser.add_argument("--out", required=True, type=Path, help="folder for the builds and logs")
    parser.add_argument("--netlist", help="gate-level netlist of pga_ctrl, in place of the RTL")
    arguments = parser.parse_args(argv)

    try:
        failures = run(arguments.out.resolve(), arguments.netlist)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"logic: internal error, {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print(f"logic: {len(BENCHES)} benches, {failures} failures", file=sys.stderr)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
