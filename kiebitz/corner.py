# ----------------------------------------------------------------------
# corner.py   Corner settings and simulation run folders
# ----------------------------------------------------------------------
"""Corner of a run, taken from signoff's environment or from the limits.

Under signoff a command bench gets SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR. Outside it the same three are made here from the locked
corner table and the netlists that `make netlists` writes, so the lane
runs the same way from a shell.
"""

import atexit
import dataclasses
import os
import pathlib
import re
import resource
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kiebitz_rx.limits.toml"
PARAMS = ROOT / "spice" / "params.spice"
CASES = ROOT / "tests" / "cases"
CASES_VARIABLE = "KIEBITZ_CASES"
CPU_LOG = "cpu_seconds.txt"
KIT = "asap7"
MODELS = "models/ngspice/7nm_{}.pm"
OSDI = "models/osdi/bsimcmg.osdi"
CELLS = ("rx_term", "cal_short", "ctle_stage", "rx_bias", "strongarm", "thr_dac", "err_dac",
         "sr_latch", "mux_latch", "clk_buf", "dff", "div2")

# The lane's blocks: leaf cells and the SPICE levels above them
BLOCKS = {
    "frontend": (("rx_term", "cal_short", "ctle_stage", "rx_bias"), ("frontend",)),
    "clk_buf":  (("clk_buf",), ()),
    "dfe":      (("strongarm", "thr_dac", "err_dac", "sr_latch", "mux_latch"),
                 ("slicer", "err_slicer", "dfe_phase", "dfe")),
    "deser":    (("mux_latch", "dff", "div2"), ("deser",)),
}
BEHAVIOURAL = ROOT / "benches" / "behavioural"


class CornerError(Exception):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    under_signoff: bool


def corner_table(path=LIMITS):
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corner table {path}: {error}") from error
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CornerError(f"{path}: corner must be an array of tables")
    corners = {}
    for number, entry in enumerate(entries, start=1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{path}: corner {number} has no {', '.join(missing)}")
        if entry["name"] in corners:
            raise CornerError(f"{path}: corner {entry['name']} is given twice")
        corners[entry["name"]] = entry
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------
def kit_folder():
    """The kit's folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError(f"PDK_ROOT is not set, so the {KIT} kit cannot be found")
    folder = pathlib.Path(root) / KIT
    if not folder.is_dir():
        raise CornerError(f"there is no kit {KIT} under PDK_ROOT ({folder} is missing)")
    return folder


def kit_file(relative):
    path = kit_folder() / relative
    if not path.is_file():
        raise CornerError(f"the {KIT} kit has no {relative} ({path} is missing)")
    return path


def models_path(process):
    return kit_file(MODELS.format(process.upper()))


def osdi_path():
    return kit_file(OSDI)


def header_text(entry):
    lines = [f"* {entry['name']}",
             f".include {models_path(entry['process'])}",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def from_environment(stage, corner_name=None, need_cells=CELLS):
    """The run's corner: signoff's when it set one, else the named corner."""
    if "SIGNOFF_HEADER" in os.environ:
        for key in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            if not os.environ.get(key):
                raise CornerError(f"signoff set SIGNOFF_HEADER but not {key}")
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise CornerError(f"{path} is missing")
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        log_total_at_exit(folder)
        return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), header, netlist, folder, True)

    corners = corner_table()
    name = corner_name or "tt"
    if name not in corners:
        raise CornerError(f"unknown corner {name}; the corners are {', '.join(corners)}")
    entry = corners[name]
    text = header_text(entry)
    folder = ROOT / "build" / "lane" / name / stage
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner_header.spice"
    header.write_text(text)
    netlist = folder / "corner_cells.spice"
    missing = [cell for cell in CELLS if not (ROOT / "build" / "xschem" / f"{cell}.spice").is_file()]
    if needed := [cell for cell in missing if cell in need_cells]:
        raise CornerError(f"no netlist for {', '.join(needed)}: run make netlists")
    netlist.write_text("".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
                               for cell in CELLS if cell not in missing))
    return Corner(name, float(entry["vdd"]), float(entry["temp"]), header, netlist, folder, False)


class SimulationError(Exception):
    pass


def prepare_folder(folder, corner, levels_text):
    """Writes the three includes that every bench deck names."""
    osdi = osdi_path()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    # Under signoff the header and cells may already lie in the run folder
    # under these very names; an include of itself would recurse.
    for name, target in (("header.spice", corner.header), ("cells.spice", corner.netlist)):
        path = folder / name
        if path.resolve() != pathlib.Path(target).resolve():
            path.write_text(f".include {target}\n")
    write_levels(folder / "levels.spice", corner, levels_text)


# ----------------------------------------------------------------------
# Parameters of the corner header
# ----------------------------------------------------------------------
PARAM_LINE = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")


def param_values(text):
    """Names and values of the .param lines of a SPICE text, the last definition kept."""
    values = {}
    for line in text.splitlines():
        match = PARAM_LINE.match(line.strip())
        if match:
            values.update((name.lower(), value) for name, value in ASSIGNMENT.findall(match.group(1)))
    return values


def restated(levels_text, header, params=PARAMS):
    """The levels with the header's values restated after params.spice.

    The header comes first in every deck, and ngspice keeps the last
    definition of a parameter, so params.spice would put back its own
    wire_loop and wire_all over a value that signoff sim --at set. Each
    parameter that both define is given again right after the include.
    """
    include = f".include {params}"
    lines = levels_text.splitlines()
    if include not in lines:
        return levels_text
    try:
        given = param_values(pathlib.Path(header).read_text())
        defined = param_values(pathlib.Path(params).read_text())
    except OSError as error:
        raise CornerError(f"cannot read the parameters of {error.filename}: {error.strerror}") from error
    again = [f".param {name}={given[name]}" for name in defined if name in given]
    if not again:
        return levels_text
    index = lines.index(include) + 1
    lines[index:index] = ["* values of the corner header", *again]
    return "\n".join(lines) + "\n"


def write_levels(path, corner, levels_text):
    """Writes a levels file, the corner header's parameters restated."""
    pathlib.Path(path).write_text(restated(levels_text, corner.header))


def case_folder():
    """Folder of the code table and model cases that the block benches load.

    KIEBITZ_CASES names another folder holding lane_codes.json and the
    lane_CORNER.json cases, such as those that a lane run at moved wire
    loads found; the committed tests/cases is the default.
    """
    text = os.environ.get(CASES_VARIABLE)
    if not text:
        return CASES
    folder = pathlib.Path(text)
    if not folder.is_dir():
        raise CornerError(f"{CASES_VARIABLE} names {folder}, which is not a folder")
    return folder


def lane_levels(behavioural=(), views=None):
    """Includes of the levels, each block transistor or behavioural.

    views maps a block to a file that replaces its levels, such as a
    bench's stand-in that keeps only the block's input stage.
    """
    views = views or {}
    unknown = (set(behavioural) | set(views)) - set(BLOCKS)
    if unknown:
        raise CornerError(f"no block named {', '.join(sorted(unknown))}; the blocks are {', '.join(BLOCKS)}")
    paths = [ROOT / "spice" / "params.spice"]
    if behavioural:
        paths.append(BEHAVIOURAL / "common.spice")
    for block, (_, levels) in BLOCKS.items():
        if block in behavioural:
            paths.append(BEHAVIOURAL / f"{block}.spice")
        elif block in views:
            paths.append(pathlib.Path(views[block]))
        else:
            paths += [ROOT / "spice" / f"{level}.spice" for level in levels]
    paths.append(ROOT / "spice" / "rx_lane.spice")
    for path in paths:
        if not path.is_file():
            raise CornerError(f"the SPICE level {path.name} is missing")
    return "".join(f".include {path}\n" for path in paths)


def cells_for(behavioural=()):
    """Leaf cells that the transistor blocks of a lane need."""
    return {cell for block, (cells, _) in BLOCKS.items() if block not in behavioural for cell in cells}


def transistor_levels():
    return lane_levels()


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


TOTAL = "bench total"


def log_total(folder):
    """Logs the whole process's CPU seconds, its own and every child's it has waited for.

    Per-run lines can count another thread's run where a bench runs
    workers in threads; this line cannot, so it is the bench's figure.
    """
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_cpu(folder, TOTAL, own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)


_total_folder = None


def log_total_at_exit(folder):
    """Logs the bench total into folder when the process ends, once a process."""
    global _total_folder
    if _total_folder is None:
        _total_folder = pathlib.Path(folder)
        atexit.register(lambda: _total_folder.is_dir() and log_total(_total_folder))


def log_cpu(folder, name, seconds):
    """Appends one part's CPU seconds to the folder's CPU log."""
    with open(pathlib.Path(folder) / CPU_LOG, "a") as log:
        log.write(f"{name:<40} {seconds:10.2f}\n")


FATAL = re.compile(r"\berror\b|aborted|timestep too small|fatal", re.IGNORECASE)


def is_fatal(line):
    """An ngspice log line that ends a run's use: an error, an abort or a stalled step."""
    return bool(FATAL.search(line)) and "error(s)" not in line.lower() and not line.startswith("Circuit:")


def run_ngspice(folder, name, deck, minutes=20, marker="run_end", outputs=()):
    """Runs one deck in batch mode, one thread, and checks that it ended.

    outputs names the files that the deck writes. Each is deleted before
    the run and must exist after it, so a stale file is never read. The
    run's CPU seconds go into the folder's CPU log.
    """
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck_path.write_text(deck)
    cpu_before = children_cpu_s()
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                                text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    finally:
        log_cpu(folder, f"ngspice {name}", children_cpu_s() - cpu_before)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    # ngspice can abort with exit code 0, so the log is read as well
    fatal = [line for line in log.splitlines() if is_fatal(line)]
    if result.returncode != 0 or fatal:
        detail = fatal[0] if fatal else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: {detail} (see {log_path})")
    if marker and marker not in log:
        raise SimulationError(f"{name}: the run never printed {marker} (see {log_path})")
    if missing := [output for output in outputs if not (folder / output).is_file()]:
        raise SimulationError(f"{name}: the run wrote no {', '.join(missing)} (see {log_path})")
    return log


def printed_figures(log):
    """Lines of the form 'name = number' from a deck's log."""
    figures = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        key, value = parts[0].strip(), parts[1].strip().split()
        if not key or " " in key or not value:
            continue
        try:
            figures[key.lower()] = float(value[0])
        except ValueError:
            continue
    return figures


# ----------------------------------------------------------------------
# Operating point as a start
# ----------------------------------------------------------------------
def operating_point_deck(deck, nodes_file):
    """The deck with its control block replaced by an operating point that wrnodev writes out.

    The point is solved as the deck's own runs would solve it. KLU stopped
    on a time step too small in the clock deck's operating point at ff_hot.
    """
    head, found, _ = deck.partition("\n.control\n")
    if not found:
        raise SimulationError("the deck has no control block to replace")
    return f"{head}\n.control\nop\nwrnodev {nodes_file}\necho run_end\n.endc\n.end\n"


def nodeset_lines(text):
    """.nodeset lines from the .ic lines of wrnodev; any other line but a comment fails."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line)
        try:
            value = float(match.group(2)) if match else float("nan")
        except ValueError:
            value = float("nan")
        if value != value or abs(value) == float("inf"):
            raise SimulationError(f"unreadable operating point line: {line}")
        lines.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not lines:
        raise SimulationError("the operating point holds no node")
    return "\n".join(lines) + "\n"


def write_nodeset(folder, name, deck, nodeset_file):
    """Runs the deck's operating point once and writes it as .nodeset lines.

    A deck whose runs all start from the same sources solves the same
    operating point each time, by gmin stepping where Newton alone fails.
    From these node voltages each run reaches it in a few iterations, and
    the point is still solved in full.
    """
    nodes_file = f"{name}.ic"
    run_ngspice(folder, name, operating_point_deck(deck, nodes_file), outputs=(nodes_file,))
    (folder / nodeset_file).write_text(nodeset_lines((folder / nodes_file).read_text()))


def run_deck(folder, deck, overrides=None, tag=None, outputs=(), marker=None, nodeset=None):
    """A committed bench deck with some .param lines replaced; its figures.

    With nodeset, the deck includes that file, and its operating point is
    solved first in a run of its own and written there.
    """
    text = pathlib.Path(deck).read_text()
    for key, value in (overrides or {}).items():
        lines = text.splitlines()
        hits = [i for i, line in enumerate(lines) if line.lower().replace(" ", "").startswith(f".param{key.lower()}=")]
        if len(hits) != 1:
            raise SimulationError(f"{deck} has {len(hits)} lines '.param {key}=', not one")
        lines[hits[0]] = f".param {key}={value}"
        text = "\n".join(lines) + "\n"
    name = pathlib.Path(deck).stem + (f"_{tag}" if tag else "")
    if nodeset:
        if f".include {nodeset}" not in text.splitlines():
            raise SimulationError(f"{deck} does not include {nodeset}")
        (folder / nodeset).write_text("* operating point not solved yet\n")
        write_nodeset(folder, f"{name}_op", text, nodeset)
    return printed_figures(run_ngspice(folder, name, text, marker=marker, outputs=outputs))
