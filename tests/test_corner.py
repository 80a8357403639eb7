# ----------------------------------------------------------------------
# test_corner.py   Corner table, headers, run folders and ngspice runs
# ----------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

import pytest

from kiebitz import corner as cornerlib
from kiebitz.corner import (LIMITS, CornerError, SimulationError, corner_table, header_text, is_fatal,
                            nodeset_lines, operating_point_deck, printed_figures, run_deck, run_ngspice)

CASES    = pathlib.Path(__file__).parent / "cases"
RC_DECK  = CASES / "corner_rc.sp"
ROOT     = pathlib.Path(__file__).resolve().parent.parent
SIGNOFF  = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")


@pytest.fixture
def no_signoff(monkeypatch):
    for key in SIGNOFF:
        monkeypatch.delenv(key, raising=False)


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def fake_ngspice(folder, script):
    """A directory holding an ngspice that runs the given shell lines."""
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(0o755)
    return folder


# ----------------------------------------------------------------------
# Corner table
# ----------------------------------------------------------------------

def test_corner_table():
    corners = corner_table()
    assert list(corners) == ["tt", "ss", "ff", "ff_hot"]
    assert {name: (entry["process"], entry["vdd"], entry["temp"]) for name, entry in corners.items()} == {
        "tt": ("tt", 0.700, 25),
        "ss": ("ss", 0.665, 105),
        "ff": ("ff", 0.735, -20),
        "ff_hot": ("ff", 0.735, 105),
    }


def test_corner_table_missing(tmp_path):
    with pytest.raises(CornerError, match="cannot read the corner table .*nokit.limits.toml"):
        corner_table(tmp_path / "nokit.limits.toml")


def test_corner_table_syntax(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace("vdd     = 0.665", "vdd     = 0.665 V"))
    with pytest.raises(CornerError, match="cannot read the corner table"):
        corner_table(path)


def test_corner_table_truncated(tmp_path):
    path = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    path.write_text(text[:text.index('name    = "ss"') + 12])
    with pytest.raises(CornerError, match="cannot read the corner table"):
        corner_table(path)


def test_corner_table_without_corners(tmp_path):
    path = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    path.write_text(text[:text.index("[[corner]]")] + text[text.index("[[spec]]"):])
    with pytest.raises(CornerError, match="names no corner"):
        corner_table(path)


# Each of these tables parses as TOML, but a corner in it cannot be used.
# corner_table hands back the entries unchecked, so the fault shows up
# later as a bare KeyError or TypeError, or not at all for a repeated name.
@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nprocess = "tt"\nvdd = 0.7\ntemp = 25\n', "name"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n', "vdd"),
    ('[[corner]]\nname = "tt"\nvdd = 0.7\ntemp = 25\n', "process"),
    ('corner = 5\n', "corner"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.7\ntemp = 25\n'
     '[[corner]]\nname = "tt"\nprocess = "ss"\nvdd = 0.665\ntemp = 105\n', "tt"),
], ids=["no_name", "no_vdd", "no_process", "not_a_table", "name_twice"])
def test_corner_table_bad_entry(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=message):
        corner_table(path)


# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------

@pytest.fixture
def fake_kit(monkeypatch, tmp_path):
    """A PDK_ROOT whose asap7 folder holds empty model and OSDI files."""
    root = tmp_path / "pdk"
    for relative in ("models/ngspice/7nm_TT.pm", "models/ngspice/7nm_SS.pm", "models/ngspice/7nm_FF.pm",
                     "models/osdi/bsimcmg.osdi"):
        path = root / "asap7" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root / "asap7"


def test_kit_from_pdk_root(fake_kit):
    assert cornerlib.kit_folder() == fake_kit
    assert cornerlib.models_path("ss") == fake_kit / "models" / "ngspice" / "7nm_SS.pm"
    assert cornerlib.osdi_path() == fake_kit / "models" / "osdi" / "bsimcmg.osdi"


def test_kit_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT is not set"):
        cornerlib.kit_folder()


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CornerError, match=re.escape(f"no kit asap7 under PDK_ROOT ({tmp_path}/asap7 is missing)")):
        cornerlib.osdi_path()


def test_kit_wrong_name(fake_kit, monkeypatch):
    monkeypatch.setattr(cornerlib, "KIT", "nokit")
    with pytest.raises(CornerError, match="no kit nokit under PDK_ROOT"):
        cornerlib.models_path("tt")


def test_kit_without_models(fake_kit):
    (fake_kit / "models" / "ngspice" / "7nm_FF.pm").unlink()
    with pytest.raises(CornerError, match="the asap7 kit has no models/ngspice/7nm_FF.pm"):
        header_text(corner_table()["ff"])


def test_named_corner_without_kit(no_signoff, monkeypatch, tmp_path):
    monkeypatch.setattr(cornerlib, "ROOT", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CornerError, match="no kit asap7 under PDK_ROOT"):
        cornerlib.from_environment("model", "tt", need_cells=())
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, lines", [
    ("tt", ["* tt", ".include {kit}/models/ngspice/7nm_TT.pm", ".temp 25", ".param vdd=0.7",
            ".param rscale=1.0", ".param cscale=1.0"]),
    ("ss", ["* ss", ".include {kit}/models/ngspice/7nm_SS.pm", ".temp 105", ".param vdd=0.665",
            ".param rscale=1.2", ".param cscale=1.2"]),
    ("ff", ["* ff", ".include {kit}/models/ngspice/7nm_FF.pm", ".temp -20", ".param vdd=0.735",
            ".param rscale=0.8", ".param cscale=0.8"]),
])
def test_header_text(fake_kit, name, lines):
    assert header_text(corner_table()[name]).splitlines() == [line.format(kit=fake_kit) for line in lines]


# ----------------------------------------------------------------------
# Corner of a run
# ----------------------------------------------------------------------

def test_unknown_corner(no_signoff):
    with pytest.raises(CornerError, match="unknown corner nokit; the corners are tt, ss, ff"):
        cornerlib.from_environment("model", "nokit")


def test_named_corner(no_signoff, monkeypatch, tmp_path):
    monkeypatch.setattr(cornerlib, "ROOT", tmp_path)
    corner = cornerlib.from_environment("model", "ss", need_cells=())
    assert (corner.name, corner.vdd, corner.temp, corner.under_signoff) == ("ss", 0.665, 105.0, False)
    assert corner.folder == tmp_path / "build" / "lane" / "ss" / "model"
    assert corner.header.read_text() == header_text(corner_table()["ss"])
    assert corner.netlist.read_text() == ""


def test_named_corner_default(no_signoff, monkeypatch, tmp_path):
    monkeypatch.setattr(cornerlib, "ROOT", tmp_path)
    corner = cornerlib.from_environment("lane", need_cells=())
    assert (corner.name, corner.vdd, corner.temp) == ("tt", 0.7, 25.0)


def test_named_corner_without_netlists(no_signoff, monkeypatch, tmp_path):
    monkeypatch.setattr(cornerlib, "ROOT", tmp_path)
    with pytest.raises(CornerError, match="no netlist for rx_term, .*div2: run make netlists"):
        cornerlib.from_environment("model", "tt")


def signoff_environment(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* ss\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path / "signoff",
              "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "105"}
    for key, value in values.items():
        monkeypatch.setenv(key, str(value))
    return values


def test_signoff_corner(monkeypatch, tmp_path):
    values = signoff_environment(monkeypatch, tmp_path)
    corner = cornerlib.from_environment("model", "tt")
    assert (corner.name, corner.vdd, corner.temp, corner.under_signoff) == ("ss", 0.665, 105.0, True)
    assert (corner.header, corner.netlist, corner.folder) == (
        values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["SIGNOFF_DIR"])


@pytest.mark.parametrize("key", SIGNOFF[1:])
def test_signoff_variable_unset(monkeypatch, tmp_path, key):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(key)
    with pytest.raises(CornerError, match=f"signoff set SIGNOFF_HEADER but not {key}"):
        cornerlib.from_environment("model")


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_signoff_file_missing(monkeypatch, tmp_path, key):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv(key, str(tmp_path / "nokit.spice"))
    with pytest.raises(CornerError, match="nokit.spice is missing"):
        cornerlib.from_environment("model")


def test_prepare_folder(fake_kit, tmp_path):
    corner = cornerlib.Corner("tt", 0.7, 25.0, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path / "run", False)
    cornerlib.prepare_folder(corner.folder, corner, "* levels\n")
    init = (corner.folder / ".spiceinit").read_text().splitlines()
    assert init[0] == "set num_threads=1"
    assert init[1] == f"osdi {fake_kit / 'models' / 'osdi' / 'bsimcmg.osdi'}"
    assert (corner.folder / "header.spice").read_text() == f".include {tmp_path / 'h.spice'}\n"
    assert (corner.folder / "cells.spice").read_text() == f".include {tmp_path / 'c.spice'}\n"
    assert (corner.folder / "levels.spice").read_text() == "* levels\n"


# ----------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------

def test_printed_figures():
    log = "\n".join([
        "Circuit: corner rc",
        "tau                 =  1.000501e-09",
        "Tau_PS = 1000.5",
        "step_mv = -2.5 mV",
        "h1_code = 12",
        "delay = 3e-12 targ= 4e-12 trig= 1e-12",
        "two words = 4",
        "note = pending",
        "empty =",
        " = 7",
        "No. of Data Rows : 5012",
    ])
    assert printed_figures(log) == {"tau": pytest.approx(1.000501e-9), "tau_ps": 1000.5, "step_mv": -2.5,
                                    "h1_code": 12.0}


@pytest.mark.parametrize("line, fatal", [
    ("Error: no such vector v(q)", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 6.515e-10", True),
    ("simulation aborted", True),
    ("Fatal error in the matrix", True),
    ("Circuit: error rates of the lane", False),
    ("No error(s) found", False),
    ("Note: Dynamic gmin stepping completed", False),
    ("errored_slots = 0", False),
])
def test_fatal_lines(line, fatal):
    assert is_fatal(line) is fatal


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

def test_run_ngspice_rc(run_folder):
    log = run_ngspice(run_folder, "rc", RC_DECK.read_text())
    assert "run_end" in log
    assert printed_figures(log)["tau_ps"] == pytest.approx(1000, rel=0.01)
    assert (run_folder / "rc.sp").read_text() == RC_DECK.read_text()
    assert (run_folder / "rc.log").read_text() == log


def test_run_ngspice_netlist_error(run_folder):
    deck = RC_DECK.read_text().replace("c1  out 0   {cval}", "d1  out 0   nokit_diode")
    with pytest.raises(SimulationError, match=r"rc: .*(?i:error).*\(see .*rc\.log\)"):
        run_ngspice(run_folder, "rc", deck)


# A failed command in the control block leaves the exit code at 0, so only
# the log shows it.
def test_run_ngspice_control_error(run_folder):
    deck = RC_DECK.read_text().replace("let tau_ps = tau * 1e12", "let tau_ps = nokit * 1e12")
    with pytest.raises(SimulationError, match=r"rc: Error: .*nokit"):
        run_ngspice(run_folder, "rc", deck)


# A clean run is taken for a failed one when its title or a printed
# figure holds the word error.
@pytest.mark.parametrize("old, new", [
    ("RC step for the corner run tests", "RC step for the error slicer"),
    ('echo "tau_ps = $&tau_ps"', 'echo "tau_error_ps = $&tau_ps"'),
], ids=["title", "figure"])
def test_run_ngspice_error_in_names(run_folder, old, new):
    deck = RC_DECK.read_text()
    assert old in deck
    log = run_ngspice(run_folder, "rc", deck.replace(old, new))
    assert "run_end" in log


def test_run_ngspice_no_marker(run_folder):
    deck = RC_DECK.read_text().replace("echo run_end\n", "")
    with pytest.raises(SimulationError, match=r"rc: the run never printed run_end \(see .*rc\.log\)"):
        run_ngspice(run_folder, "rc", deck)
    assert "tau_ps = 1000" in (run_folder / "rc.log").read_text()
    assert printed_figures(run_ngspice(run_folder, "rc", deck, marker=None))["tau_ps"] == pytest.approx(1000, rel=0.01)


def test_run_ngspice_exit_code(run_folder, monkeypatch, tmp_path):
    fake = fake_ngspice(tmp_path / "bin", "echo run_end\nexit 3")
    monkeypatch.setenv("PATH", str(fake))
    with pytest.raises(SimulationError, match=r"rc: exit code 3"):
        run_ngspice(run_folder, "rc", RC_DECK.read_text())


def test_run_ngspice_not_installed(run_folder, monkeypatch, tmp_path):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="ngspice is not installed"):
        run_ngspice(run_folder, "rc", RC_DECK.read_text())


def test_run_ngspice_timeout(run_folder, monkeypatch, tmp_path):
    fake = fake_ngspice(tmp_path / "bin", "exec sleep 10")
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    with pytest.raises(SimulationError, match="rc: ngspice ran past 0.005 minutes"):
        run_ngspice(run_folder, "rc", RC_DECK.read_text(), minutes=0.005)


# An output file that the run leaves behind from an earlier run must
# never pass for the output of this one.
WRITING_DECK = RC_DECK.read_text().replace("echo run_end\n", "wrdata rc_waves.txt v(out)\necho run_end\n")


def test_run_ngspice_output_written(run_folder):
    assert "wrdata" in WRITING_DECK
    run_ngspice(run_folder, "rc", WRITING_DECK, outputs=["rc_waves.txt"])
    assert (run_folder / "rc_waves.txt").stat().st_size > 0


def test_run_ngspice_stale_output(run_folder):
    stale = run_folder / "rc_waves.txt"
    stale.write_text("time v(out)\n0 1\n1e-9 1\n")
    with pytest.raises(SimulationError, match=r"rc: the run wrote no rc_waves.txt \(see .*rc\.log\)"):
        run_ngspice(run_folder, "rc", RC_DECK.read_text(), outputs=["rc_waves.txt"])
    assert not stale.exists()


def test_run_deck_stale_output(run_folder, tmp_path):
    deck = tmp_path / "corner_rc.sp"
    deck.write_text(WRITING_DECK.replace("wrdata rc_waves.txt", "wrdata other_waves.txt"))
    (run_folder / "rc_waves.txt").write_text("time v(out)\n0 1\n1e-9 1\n")
    with pytest.raises(SimulationError, match="wrote no rc_waves.txt"):
        run_deck(run_folder, deck, outputs=["rc_waves.txt"])
    assert not (run_folder / "rc_waves.txt").exists()


# ----------------------------------------------------------------------
# Bench decks with replaced parameters
# ----------------------------------------------------------------------

def test_run_deck(run_folder):
    assert run_deck(run_folder, RC_DECK)["tau_ps"] == pytest.approx(1000, rel=0.01)
    assert run_deck(run_folder, RC_DECK, {"rval": "2k"}, "r2k")["tau_ps"] == pytest.approx(2000, rel=0.01)
    figures = run_deck(run_folder, RC_DECK, {"rval": "500", "CVAL": "4p"}, "r500c4p")
    assert figures["tau_ps"] == pytest.approx(2000, rel=0.01)
    assert ".param rval=500" in (run_folder / "corner_rc_r500c4p.sp").read_text().splitlines()
    assert ".param CVAL=4p" in (run_folder / "corner_rc_r500c4p.sp").read_text().splitlines()
    assert (run_folder / "corner_rc_r2k.log").is_file()


@pytest.mark.parametrize("extra, count", [("", 0), (".PARAM RVAL = 3k\n", 2)])
def test_run_deck_param_line(run_folder, tmp_path, extra, count):
    deck = tmp_path / "corner_rc.sp"
    deck.write_text(RC_DECK.read_text().replace(".param cval = 1p\n", ".param cval = 1p\n" + extra))
    key = "nokit" if count == 0 else "rval"
    with pytest.raises(SimulationError, match=f"has {count} lines '.param {key}=', not one"):
        run_deck(run_folder, deck, {key: "2k"})
    assert not list(run_folder.glob("*.log"))


# Under signoff the header and cells sit in the run folder under the names
# the decks include, so they must be left as they are.
def test_prepare_folder_keeps_signoff_files(tmp_path):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text(".temp 25\n")
    cells.write_text(".subckt x a\n.ends x\n")
    corner = cornerlib.Corner("tt", 0.7, 25.0, header, cells, tmp_path, True)
    cornerlib.prepare_folder(tmp_path, corner, "* levels\n")
    assert header.read_text() == ".temp 25\n"
    assert cells.read_text() == ".subckt x a\n.ends x\n"
    assert (tmp_path / "levels.spice").read_text() == "* levels\n"


def test_prepare_folder_includes_elsewhere(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    corner = cornerlib.Corner("tt", 0.7, 25.0, source / "h.spice", source / "c.spice", tmp_path / "run", False)
    cornerlib.prepare_folder(corner.folder, corner, "* levels\n")
    assert (corner.folder / "header.spice").read_text() == f".include {source / 'h.spice'}\n"
    assert (corner.folder / "cells.spice").read_text() == f".include {source / 'c.spice'}\n"


# ----------------------------------------------------------------------
# Levels of the lane
# ----------------------------------------------------------------------

def test_lane_levels_view(tmp_path):
    view = tmp_path / "deser_view.spice"
    view.write_text("* view\n")
    text = cornerlib.lane_levels(views={"deser": view})
    assert f".include {view}\n" in text
    assert "spice/deser.spice" not in text
    assert "spice/dfe.spice" in text and "spice/rx_lane.spice" in text


def test_lane_levels_unknown_view(tmp_path):
    with pytest.raises(CornerError, match="no block named nokit"):
        cornerlib.lane_levels(views={"nokit": tmp_path / "x.spice"})


def test_lane_levels_missing_view(tmp_path):
    with pytest.raises(CornerError, match="the SPICE level nokit.spice is missing"):
        cornerlib.lane_levels(views={"deser": tmp_path / "nokit.spice"})


def test_run_ngspice_cpu_log(run_folder):
    run_ngspice(run_folder, "rc", RC_DECK.read_text())
    run_ngspice(run_folder, "rc_again", RC_DECK.read_text())
    lines = (run_folder / cornerlib.CPU_LOG).read_text().splitlines()
    assert [line.split()[:2] for line in lines] == [["ngspice", "rc"], ["ngspice", "rc_again"]]
    assert all(float(line.split()[2]) >= 0 for line in lines)


def test_run_ngspice_cpu_log_failed_run(run_folder):
    deck = RC_DECK.read_text().replace("c1  out 0   {cval}", "d1  out 0   nokit_diode")
    with pytest.raises(SimulationError):
        run_ngspice(run_folder, "rc", deck)
    assert (run_folder / cornerlib.CPU_LOG).read_text().split()[:2] == ["ngspice", "rc"]


# ----------------------------------------------------------------------
# CPU log
# ----------------------------------------------------------------------

def test_bench_total_logged_once_at_exit(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7", SIGNOFF_TEMP="25")
    script = ("import sys; sys.path.insert(0, sys.argv[1]); from kiebitz import corner\n"
              "corner.from_environment('one'); corner.from_environment('two')\n"
              "sum(range(3_000_000))\n")
    subprocess.run([sys.executable, "-c", script, str(ROOT)], env=environment, check=True, timeout=60)
    lines = (tmp_path / "cpu_seconds.txt").read_text().splitlines()
    assert len(lines) == 1 and lines[0].startswith("bench total")
    assert float(lines[0].split()[-1]) > 0


# ----------------------------------------------------------------------
# Operating point as a start
# ----------------------------------------------------------------------
WRNODEV = """* Intermediate Transient Solution
* Circuit: divider
* Recorded at simulation time: 0
.ic v(vdd) = 0.7
.ic v(xdfe.xeven.xup.outp) = -1.25e-05
.ic v(ck0) = 0
"""

DIVIDER = """divider started from its operating point
.include divider_nodeset.spice
vin in  0   1
r1  in  out 1k
r2  out 0   3k
.control
op
let vout = v(out)
echo "vout = $&vout"
echo run_end
.endc
.end
"""


def test_nodeset_lines():
    lines = nodeset_lines(WRNODEV).splitlines()
    assert lines == [".nodeset v(vdd)=0.7", ".nodeset v(xdfe.xeven.xup.outp)=-1.25e-05", ".nodeset v(ck0)=0"]


@pytest.mark.parametrize("line", [".ic v(vdd) = 0.7x", ".ic v(vdd) 0.7", ".ic i(vdd) = 0.7", ".ic v(vdd) = nan",
                                  "v(vdd) = 0.7", ".ic v(vdd) = ", ".ic v(vdd) = inf"])
def test_nodeset_lines_garbled(line):
    with pytest.raises(SimulationError, match="unreadable"):
        nodeset_lines(WRNODEV + line + "\n")


def test_nodeset_lines_empty():
    with pytest.raises(SimulationError, match="no node"):
        nodeset_lines("* Intermediate Transient Solution\n\n")


def test_operating_point_deck():
    deck = operating_point_deck(DIVIDER, "d.ic")
    assert deck.startswith("divider started from its operating point\n.include divider_nodeset.spice\n")
    assert deck.endswith(".control\nop\nwrnodev d.ic\necho run_end\n.endc\n.end\n")
    assert 'echo "vout' not in deck
    with pytest.raises(SimulationError, match="no control block"):
        operating_point_deck(DIVIDER.replace(".control\n", ""), "d.ic")


def test_run_deck_nodeset(run_folder, tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    figures = run_deck(run_folder, deck, nodeset="divider_nodeset.spice")
    assert figures["vout"] == pytest.approx(0.75, abs=1e-6)
    written = (run_folder / "divider_nodeset.spice").read_text().splitlines()
    assert ".nodeset v(out)=0.75" in written
    assert ".nodeset v(in)=1" in written
    assert (run_folder / "divider_op.log").exists()


def test_run_deck_nodeset_not_included(run_folder, tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER.replace(".include divider_nodeset.spice\n", ""))
    with pytest.raises(SimulationError, match="does not include divider_nodeset.spice"):
        run_deck(run_folder, deck, nodeset="divider_nodeset.spice")
