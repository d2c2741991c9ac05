"""The raw nodes of the N stacks as held state, and the input window as constraints, in Liberty and Verilog.

signoff simulates a setup or hold only where the order of the data and clock edges changes the final state,
so a raw node is written as a statetable: it rises while the clock precharges, falls while the stack
conducts in evaluation, and otherwise holds. char/window.py measures the constraints.
"""

import json
from pathlib import Path

import views

CONSTRAINT_TEMPLATE = "CONSTRAINT_2x2"
EDGES = {"rise": "posedge", "fall": "negedge"}
GROUPS = {"rise": "rise_constraint", "fall": "fall_constraint"}


class WindowViewsError(Exception):
    pass


def holds_state(cell):
    """An N stack's raw nodes hold their level between the clock and the stack, unless the description says
    that another node can reach them through a late input (held_state = false)."""
    precharge = cell.get("precharge")
    return bool(precharge) and precharge.startswith("!") and cell.get("held_state", True)


def has_window(cell):
    """N stacks and the P blocks with a head device have an input window; footless P blocks have only their
    legal set, which keeps every input high while CKB is."""
    return bool(cell.get("precharge")) and cell.get("head", True)


def state_name(output):
    return f"Q_{output}"


# figures

def read_windows(char_folder, corner_name, cell):
    """The input window figures of a cell at a corner, or None for a cell without one."""
    if not has_window(cell):
        return None
    path = Path(char_folder) / corner_name / f"{cell['name']}.window.json"
    try:
        figures = json.loads(path.read_text())
    except OSError:
        raise WindowViewsError(f"{path}: no input window; run char/window.py {cell['name']} first") from None
    except json.JSONDecodeError as error:
        raise WindowViewsError(f"{path}: {error}") from None
    if not isinstance(figures, dict) or figures.get("cell") != cell["name"] or figures.get("corner") != corner_name:
        raise WindowViewsError(f"{path}: not the input window of {cell['name']} at {corner_name}")
    check_windows(path, cell, figures)
    return figures


def check_windows(path, cell, figures):
    inputs = {pin["name"] for pin in cell["pins"] if pin["direction"] == "input"}
    size = (len(figures.get("index_1", [])), len(figures.get("index_2", [])))
    if size != (2, 2) or "windows" not in figures:
        raise WindowViewsError(f"{path}: no 2 by 2 index and windows")
    for entry in figures["windows"]:
        table = entry.get("values")
        if (entry.get("pin") not in inputs or entry.get("related") != cell["clock"]
                or entry.get("edge") not in GROUPS or not isinstance(table, list) or len(table) != 2
                or any(len(row) != 2 or not all(isinstance(value, (int, float)) for value in row) for row in table)):
            raise WindowViewsError(f"{path}: a window of {entry.get('pin')} is not a 2 by 2 table of numbers")


# Liberty

def template_lines(windows):
    return [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{", "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{views.index_text(windows["index_1"])}");',
            f'    index_2 ("{views.index_text(windows["index_2"])}");', "  }"]


def constraint_lines(windows, pin):
    """The setup and hold groups of one input pin."""
    lines = []
    for entry in windows["windows"] if windows else []:
        if entry["pin"] != pin:
            continue
        lines += ["      timing () {", f'        related_pin : "{entry["related"]}";',
                  f"        timing_type : {entry['timing_type']};"]
        lines += views.table_lines(GROUPS[entry["edge"]], CONSTRAINT_TEMPLATE, windows, entry["values"], 8)
        lines.append("      }")
    return lines


def statetable_rows(cell):
    """Rows of the raw nodes' statetable: every node high while the clock precharges, and in evaluation each
    node falls where its function is 0 and holds (N) elsewhere. Rows that differ in one input only are
    merged into a don't-care."""
    inputs = [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]
    outputs = [pin for pin in cell["pins"] if pin["direction"] == "output"]
    data = [name for name in inputs if name != cell["clock"]]
    rows = set()
    for number in range(2 ** len(data)):
        values = {name: (number >> (len(data) - 1 - index)) & 1 for index, name in enumerate(data)}
        values[cell["clock"]] = 1
        nexts = tuple("L" if views.evaluate(pin["tree"], values) == 0 else "N" for pin in outputs)
        rows.add((tuple("H" if values[name] else "L" for name in inputs), nexts))
    rows = merged(rows)
    precharge = tuple("L" if name == cell["clock"] else "-" for name in inputs)
    return [(precharge, tuple("H" for _ in outputs))] + sorted(rows, key=lambda row: (row[1], row[0]))


def merged(rows):
    """Rows with the same next states that differ in exactly one input, joined with '-' until none is left."""
    rows = set(rows)
    while True:
        joined, used = set(), set()
        ordered = sorted(rows)
        for first_index, first in enumerate(ordered):
            for second in ordered[first_index + 1:]:
                if first[1] != second[1]:
                    continue
                differ = [index for index, (a, b) in enumerate(zip(first[0], second[0])) if a != b]
                if len(differ) == 1 and "-" not in (first[0][differ[0]], second[0][differ[0]]):
                    levels = list(first[0])
                    levels[differ[0]] = "-"
                    joined.add((tuple(levels), first[1]))
                    used.update((first, second))
        if not joined:
            return rows
        rows = (rows - used) | joined


def statetable_lines(cell):
    inputs = [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]
    outputs = [pin["name"] for pin in cell["pins"] if pin["direction"] == "output"]
    states = [state_name(name) for name in outputs]
    rows = [f"{' '.join(levels)} : {' '.join('-' for _ in outputs)} : {' '.join(nexts)}"
            for levels, nexts in statetable_rows(cell)]
    body = [row + (" ,\\" if index < len(rows) - 1 else '";') for index, row in enumerate(rows)]
    lines = [f'    statetable ("{" ".join(inputs)}", "{" ".join(states)}") {{', f'      table : "{body[0]}']
    lines += [f"               {text}" for text in body[1:]]
    lines.append("    }")
    for state in states:
        lines += [f"    pin ({state}) {{", "      direction : internal;", f'      internal_node : "{state}";', "    }"]
    return lines


# Verilog

def state_model(cell):
    """The raw nodes as registers that the clock sets and the stack clears."""
    outputs = [pin for pin in cell["pins"] if pin["direction"] == "output"]
    inputs = [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]
    precharge = views.render(views.parse_function(cell["precharge"]), views.VERILOG)
    registers = [state_name(pin["name"]).lower() for pin in outputs]
    lines = [f"  reg {', '.join(registers)};", f"  always @({' or '.join(inputs)}) begin",
             f"    if ({precharge}) begin"]
    lines += [f"      {register} = 1'b1;" for register in registers]
    lines += ["    end else begin"]
    lines += [f"      if (!({views.render(pin['tree'], views.VERILOG)})) {register} = 1'b0;"
              for pin, register in zip(outputs, registers)]
    lines += ["    end", "  end"]
    lines += [f"  assign {pin['name']} = {register};" for pin, register in zip(outputs, registers)]
    return lines


def timing_checks(windows):
    """One $setup or $hold per constraint, with the largest value of its typical table."""
    lines = []
    for entry in windows["windows"] if windows else []:
        kind, clock_edge = entry["timing_type"].split("_")
        clock = f"{EDGES['rise' if clock_edge == 'rising' else 'fall']} {entry['related']}"
        data = f"{EDGES[entry['edge']]} {entry['pin']}"
        value = views.number(max(max(row) for row in entry["values"]))
        lines.append(f"    $setup({data}, {clock}, {value});" if kind == "setup"
                     else f"    $hold({clock}, {data}, {value});")
    return lines
