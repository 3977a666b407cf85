"""Controller in ngspice through Verilator and d_cosim"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "controller"
WRAPPER = "controller_cosim"


class CosimError(RuntimeError):
    pass


def ports(path, module=TOP):
    """(direction, width, name) of each port of a SystemVerilog module, in order."""
    text = Path(path).read_text()
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(rf"\bmodule\s+{module}\b\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.S)
    if not match:
        raise CosimError(f"no module {module} in {path}")
    found = []
    for declaration in match.group(1).split(","):
        fields = re.match(r"\s*(input|output)\s+(?:logic|wire|reg)?\s*(\[(\d+):(\d+)\])?\s*(\w+)\s*$",
                          declaration)
        if not fields:
            raise CosimError(f"cannot read the port declaration {declaration.strip()!r} of {module}")
        direction, _, high, low, name = fields.groups()
        width = abs(int(high) - int(low)) + 1 if high is not None else 1
        found.append((direction, width, name))
    return found


def wrapper(module_ports, unused=("bus_read_data",), top=TOP, parameters=None):
    """A wrapper with one input vector and one output vector, since vlnggen reorders ports.

    Outputs named in unused stay unconnected, because d_cosim misplaces the bits of a vector wider than 32.
    Returns the text and the bit names of each vector, bit 0 first.
    """
    bits = {"input": [], "output": []}
    connections = []
    for direction, width, name in module_ports:
        if direction == "output" and name in unused:
            connections.append(f"    .{name}()")
            continue
        start = len(bits[direction])
        vector = "inputs" if direction == "input" else "outputs"
        if width == 1:
            bits[direction].append(name)
            connections.append(f"    .{name}({vector}[{start}])")
        else:
            bits[direction] += [f"{name}{k}" for k in range(width)]
            connections.append(f"    .{name}({vector}[{start + width - 1}:{start}])")
    for direction, names in bits.items():
        if len(names) > 32:
            raise CosimError(f"the controller has {len(names)} {direction} bits; d_cosim takes at most 32 a vector")
    overrides = ""
    if parameters:
        overrides = "#(" + ", ".join(f".{name}({value})" for name, value in parameters.items()) + ") "
    text = "\n".join([
        "// Controller wrapper for d_cosim",
        "",
        "`timescale 1ps/1ps",
        "",
        f"module {WRAPPER} (",
        f"  input  logic [{len(bits['input']) - 1}:0] inputs,",
        f"  output logic [{len(bits['output']) - 1}:0] outputs",
        ");",
        "",
        f"  {top} {overrides}u_{top} (",
        ",\n".join(connections),
        "  );",
        "",
        "endmodule",
        "",
    ])
    return text, bits["input"], bits["output"]


def build(rtl, folder, top=None, parameters=None):
    """Compile the controller with vlnggen in folder; the shared library and the vector bit names.

    top, a SystemVerilog file whose module of the same name holds the controller, takes the controller's place
    at the top, with its parameters set."""
    rtl, folder = Path(rtl), Path(folder)
    sources = sorted(rtl.glob("*.sv"))
    top = Path(top) if top is not None else rtl / f"{TOP}.sv"
    if not top.is_file():
        raise CosimError(f"no controller at {top}")
    if top not in sources:
        sources.append(top)
    folder.mkdir(parents=True, exist_ok=True)
    text, inputs, outputs = wrapper(ports(top, top.stem), top=top.stem, parameters=parameters)
    (folder / f"{WRAPPER}.v").write_text(text)
    for stale in (folder / f"{WRAPPER}_obj_dir", folder / f"{WRAPPER}.so"):
        if stale.is_dir():
            shutil.rmtree(stale)
        elif stale.exists():
            stale.unlink()
    command = ["ngspice", "vlnggen", "--", "-sv", "--top-module", WRAPPER, "-Wno-fatal", "-Wno-lint",
               f"{WRAPPER}.v"] + [str(source) for source in sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    library = folder / f"{WRAPPER}.so"
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not library.is_file():
        raise CosimError(f"vlnggen failed in {folder}:\n{(result.stdout + result.stderr)[-1500:]}")
    return library, inputs, outputs
