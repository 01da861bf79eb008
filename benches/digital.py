"""tadc digital simulation in Icarus"""
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["benches/tadc_digital_bench.sv", "rtl/tadc_digital.sv", "rtl/tadc_logic.sv",
           "rtl/tadc_counter.sv", "rtl/tadc_step.sv", "rtl/tadc_calibration.sv"]
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
SIGNALS = ["d", "t", "code", "valid", "pilot", "corr", "cal_done"]
WIDTHS = {"d": 8, "t": 1, "code": 10, "valid": 1, "pilot": 3, "corr": 13, "cal_done": 1}


class SimulationError(Exception):
    pass


def output_folder(name):
    """$SIGNOFF_DIR under signoff, else build/NAME."""
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", name)
    os.makedirs(folder, exist_ok=True)
    return folder


def compile_bench(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    models = [os.path.join(cells, name) for name in CELL_MODELS]
    for path in models:
        if not os.path.isfile(path):
            raise SimulationError(f"missing cell model {path}")
    program = os.path.join(folder, "tadc_digital_bench.vvp")
    command = ["iverilog", "-g2012", "-s", "tadc_digital_bench", "-o", program,
               *[os.path.join(ROOT, path) for path in SOURCES], *models]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "iverilog.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(program):
        raise SimulationError(f"iverilog failed, see {folder}/iverilog.log")
    return program


def stimulus_line(cmp, pd, glitch, cal, select):
    return f"{cmp} {pd} {int(glitch)} {int(cal)} {select:03b}"


def run(program, folder, name, lines):
    """Run one stimulus, a line a cycle; return the trace, a dict a cycle."""
    stimulus = os.path.join(folder, f"{name}.stimulus")
    trace = os.path.join(folder, f"{name}.trace")
    with open(stimulus, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if os.path.exists(trace):
        os.remove(trace)
    result = subprocess.run(["vvp", "-n", program, f"+stimulus={stimulus}", f"+trace={trace}"],
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp failed on {name}, see {folder}/{name}.log")
    with open(trace) as handle:
        return read_trace(handle.read(), len(lines))


def read_trace(text, cycles):
    """Parse a trace; a short, garbled or unfinished one raises SimulationError."""
    rows = []
    lines = text.splitlines()
    if not lines or lines[-1].split() != ["end", str(cycles)]:
        raise SimulationError("trace does not end after every cycle")
    for number, line in enumerate(lines[:-1]):
        fields = line.split()
        if len(fields) != 1 + len(SIGNALS) or fields[0] != str(number):
            raise SimulationError(f"garbled trace line {number}: {line!r}")
        row = {}
        for signal, value in zip(SIGNALS, fields[1:]):
            if len(value) != WIDTHS[signal] or set(value) - set("01xz"):
                raise SimulationError(f"garbled {signal} in trace line {number}: {value!r}")
            row[signal] = value
        rows.append(row)
    if len(rows) != cycles:
        raise SimulationError(f"trace holds {len(rows)} cycles, not {cycles}")
    return rows


def unknown(value):
    return any(bit in "xz" for bit in value)


def bits(signal, value):
    """Expected value of a signal as the trace prints it."""
    width = WIDTHS[signal]
    return format(int(value) & ((1 << width) - 1), f"0{width}b")
