import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from router import CORE_CELLS  # noqa: E402

SCRIPT = ROOT / "tests" / "py" / "pin_access.tcl"
CASES = ROOT / "tests" / "cases" / "pin_access"
PLATFORM = Path("/opt/orfs/flow/platforms/ihp-sg13g2")
ORIENTS = ("R0", "MX", "MY", "R180")
TRACK_LAYERS = ("Metal1", "Metal2")
STOPPED = 3
PASS_SECONDS = 300

MISS = re.compile(r"\[ERROR DRT-0073\] No access point for ([^/\s]+)/(\S+) \((\S+)\)\.")
ERROR_LIKE = re.compile(r"error|fatal|abort|exception|segmentation|core dump|terminat|killed|traceback|crash",
                        re.I)


class LogError(Exception):
    pass


@dataclass
class Pass:
    complete: bool = False
    stopped: str = None
    tracks: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    pins: set = field(default_factory=set)
    open: set = field(default_factory=set)
    misses: list = field(default_factory=list)
    access: dict = field(default_factory=dict)


def read_line(result, line):
    """One zgs-pa line of pin_access.tcl into result."""
    fields = line.split()
    kind, args = fields[1] if len(fields) > 1 else "", fields[2:]
    if kind == "tracks" and len(args) == 3 and args[1].isdigit() and args[2].isdigit():
        result.tracks[args[0]] = (int(args[1]), int(args[2]))
    elif kind == "instance" and len(args) == 3 and args[0] not in result.instances:
        result.instances[args[0]] = (args[1], args[2])
    elif kind == "pin" and len(args) == 2 and args[0] in result.instances:
        result.pins.add(tuple(args))
    elif kind == "open" and len(args) == 2 and tuple(args) in result.pins:
        result.open.add(tuple(args))
    elif kind == "stopped" and args and result.stopped is None:
        result.stopped = " ".join(args)
    elif kind == "access" and len(args) == 3 and args[2].isdigit() and tuple(args[:2]) not in result.access:
        result.access[tuple(args[:2])] = int(args[2])
    elif kind == "complete" and not args and not result.complete:
        result.complete = True
    else:
        return False
    return True


def read_log(text, returncode):
    """The pins that pin_access reached or missed in one pass; LogError unless the pass ended cleanly."""
    result = Pass()
    lines = [line for line in text.splitlines() if line.strip()]
    for number, line in enumerate(lines, 1):
        if line.startswith("zgs-pa "):
            ok = read_line(result, line)
        elif MISS.fullmatch(line):
            inst, pin, cell = MISS.fullmatch(line).groups()
            ok = (result.instances.get(inst, (None,))[0] == cell and (inst, pin) in result.pins
                  and (inst, pin) not in result.open and (inst, pin) not in result.misses)
            result.misses.append((inst, pin))
        else:
            ok = "DRT-0073" not in line and not ERROR_LIKE.search(line)
        if not ok:
            raise LogError(f"log line {number}: cannot read '{line}'")

    missing = [layer for layer in TRACK_LAYERS if 0 in result.tracks.get(layer, (0, 0))]
    if missing:
        raise LogError(f"no tracks on {', '.join(missing)}")
    if not result.instances:
        raise LogError("no instances placed")
    if returncode == STOPPED:
        if result.stopped != "DRT-0073" or not result.misses or result.complete:
            raise LogError(f"pin_access stopped with '{result.stopped}' after {len(result.misses)} DRT-0073 lines")
        return result
    if returncode != 0:
        raise LogError(f"openroad exited with {returncode}")
    if not result.complete or result.stopped or not lines[-1].startswith("zgs-pa complete"):
        raise LogError("pin_access did not complete")
    if set(result.access) != result.pins - result.open:
        raise LogError("access points not listed for exactly the connected pins")
    return result


def read_log_file(path, returncode):
    if not path.is_file():
        raise LogError(f"{path}: no log")
    return read_log(path.read_text(errors="replace"), returncode)


def tcl_list(items):
    return " ".join("{" + str(item) + "}" for item in items)


def run_pass(cells, lefs, open_pins, folder, threads):
    folder.mkdir(parents=True)
    setup = folder / "run.tcl"
    setup.write_text(
        f"set platform_dir {{{PLATFORM}}}\n"
        f"set cells [list {tcl_list(cells)}]\n"
        f"set cell_lefs [list {tcl_list(lefs)}]\n"
        f"set open_pins [list {tcl_list(' '.join(pin) for pin in sorted(open_pins))}]\n"
        f"set run_dir {{{folder}}}\n"
        f"set threads {threads}\n"
        f"source {{{SCRIPT}}}\n")
    log = folder / "openroad.log"
    with log.open("w") as out:
        try:
            process = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(setup)], cwd=folder,
                                     stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                                     timeout=PASS_SECONDS)
        except subprocess.TimeoutExpired:
            raise LogError(f"{log}: openroad ran over {PASS_SECONDS} s") from None
    try:
        return read_log_file(log, process.returncode)
    except LogError as error:
        raise LogError(f"{log}: {error}") from None


def survey(cells, lef_dir, run_dir, threads):
    """Repeats pin_access with every reported pin left open; returns the unreached (cell, orient, pin) and passes."""
    lefs = [lef_dir / f"{cell}.lef" for cell in cells]
    expected = {(cell, orient) for cell in cells for orient in ORIENTS}
    open_pins = set()
    unreached = []
    limit = None
    number = 0
    while limit is None or number < limit:
        number += 1
        result = run_pass(cells, lefs, open_pins, run_dir / f"pass{number:02d}", threads)
        if set(result.instances.values()) != expected or len(result.instances) != len(expected):
            raise LogError(f"pass {number} placed {sorted(result.instances.values())}")
        if result.open != open_pins:
            raise LogError(f"pass {number} left open {sorted(result.open)}, not {sorted(open_pins)}")
        if limit is None:
            limit = len(result.pins) + 1

        if result.complete:
            reached = {pin for pin, count in result.access.items() if count > 0}
            missed = unreached + sorted(result.pins - result.open - reached)
            return sorted((*result.instances[inst], pin) for inst, pin in missed), number

        open_pins |= set(result.misses)
        unreached += result.misses
    raise LogError(f"no complete pass in {limit} passes")


def test_every_pin_has_an_access_point(build_dir, tmp_path):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH", pytrace=False)
    for path in [PLATFORM / "lef" / "sg13g2_tech.lef", PLATFORM / "make_tracks.tcl"]:
        if not path.is_file():
            pytest.fail(f"{path} does not exist", pytrace=False)
    lef_dir = build_dir / "lef"
    for cell in CORE_CELLS:
        if not (lef_dir / f"{cell}.lef").is_file():
            pytest.fail(f"{lef_dir / cell}.lef does not exist: run `make` first", pytrace=False)

    start = time.monotonic()
    threads = len(os.sched_getaffinity(0))
    unreached, passes = survey(CORE_CELLS, lef_dir, tmp_path, threads)
    print(f"{passes} pin_access passes in {time.monotonic() - start:.1f} s on {threads} threads")
    for cell, orient, pin in unreached:
        print(f"no access point: {cell} {orient} {pin}")
    assert not unreached, "no access point for " + ", ".join(f"{c} {o} {p}" for c, o, p in unreached)


# log reader

def test_reads_a_miss():
    result = read_log_file(CASES / "one_miss.txt", STOPPED)
    assert result.misses == [("zgs_modl_gen2_1_MX", "A1")]
    assert result.instances["zgs_modl_gen2_1_MX"] == ("zgs_modl_gen2_1", "MX")
    assert not result.complete


def swap_misses(text):
    lines = text.splitlines()
    places = [i for i, line in enumerate(lines) if MISS.fullmatch(line)]
    assert len(places) == 2
    first, second = places
    lines[first], lines[second] = lines[second], lines[first]
    return "\n".join(lines) + "\n"


def test_reads_two_pins_in_either_order():
    text = (CASES / "two_misses.txt").read_text()
    forward = read_log(text, STOPPED).misses
    backward = read_log(swap_misses(text), STOPPED).misses
    assert forward == [("zgs_ckdrv_4_R0", "CLK"), ("zgs_modl_gen2_1_R180", "A1")]
    assert backward == forward[::-1]


def test_reads_a_complete_pass():
    result = read_log_file(CASES / "complete.txt", 0)
    assert result.complete and not result.misses
    assert ("zgs_modl_gen2_1_MX", "A1") in result.open
    assert result.access[("zgs_modl_gen2_1_MX", "B1")] > 0


@pytest.mark.parametrize("name, returncode, message", [
    ("garbled_miss.txt", STOPPED, "cannot read"),
    ("other_error.txt", STOPPED, "cannot read"),
    ("missed_open_pin.txt", STOPPED, "cannot read"),
    ("truncated.txt", 0, "did not complete"),
    ("one_miss.txt", 0, "did not complete"),
    ("one_miss.txt", -11, "exited with -11"),
    ("complete.txt", 1, "exited with 1"),
    ("complete.txt", STOPPED, "stopped with"),
    ("no_such.txt", 0, "no log"),
])
def test_bad_log_fails(name, returncode, message):
    with pytest.raises(LogError, match=message):
        read_log_file(CASES / name, returncode)
