"""Timing arcs of a cell: which input moves, which way, which output follows, and under which side states.

A domino output is a combinational function of its inputs and clock, and its inputs move one way during
evaluation, so each data input has one arc, in the direction in which it moves then. The clock has an
evaluate and a precharge edge. Dual-rail partners (X and X_N) switch together, the partner against the
related pin, as signoff's arcs check moves them. Every side state that sensitises an arc is listed, and the
characteriser keeps the slowest.
"""

import itertools
from dataclasses import dataclass, field

import views

OPPOSITE = {"rise": "fall", "fall": "rise"}


class ArcError(Exception):
    pass


@dataclass(eq=False)
class Arc:
    output: str
    related: str
    edge: str                     # related pin's edge: rise or fall
    out_edge: str                 # the output's edge on that input edge
    role: str                     # clock (both edges), data or static (both edges)
    sense: str                    # negative_unate or positive_unate
    partner: str | None = None    # dual-rail partner, moved against the related pin
    states: list = field(default_factory=list)    # candidate side states, each {pin: 0 or 1}
    chosen: dict | None = None                     # the slowest of them, once simulated
    middle: list | None = None                     # its figures at the table's middle point
    late_sides: bool = False                       # side inputs reach their levels in evaluation, not precharge

    @property
    def name(self):
        return f"{self.related}_{self.edge}_{self.output}"


# cell description

def kind_of(cell):
    precharge = cell.get("precharge")
    if precharge is None:
        return "static"
    return "n_stack" if precharge.startswith("!") else "p_block"


def partners(cell):
    """Dual-rail pairs among the inputs, by name: X and X_N."""
    inputs = {pin["name"] for pin in cell["pins"] if pin["direction"] == "input"}
    found = {}
    for name in inputs:
        if name.endswith("_N") and name[:-2] in inputs:
            found[name], found[name[:-2]] = name[:-2], name
    return found


def read_signoff_cells(path):
    """legal and fixture of each [[cell]] of a signoff configuration, by cell name."""
    try:
        table = views.read_toml(path)
    except views.ViewsError as error:
        raise ArcError(str(error)) from None
    found = {}
    for entry in table.get("cell", []):
        if not isinstance(entry, dict) or "name" not in entry:
            raise ArcError(f"{path}: a [[cell]] has no name")
        found[entry["name"]] = {"legal": entry.get("legal"), "fixture": entry.get("fixture", "")}
    return found


def legal_tree(text):
    if text is None:
        return None
    try:
        return views.parse_function(text)
    except views.ViewsError as error:
        raise ArcError(f"legal '{text}': {error}") from None


# states

def outputs(cell):
    return [pin for pin in cell["pins"] if pin["direction"] == "output"]


def inputs(cell):
    return [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]


def allowed(state, legal, pairs):
    """A full input state keeps every dual-rail pair complementary and meets legal."""
    for name, partner in pairs.items():
        if name in state and partner in state and state[name] == state[partner]:
            return False
    return legal is None or views.evaluate(legal, state) == 1


def side_states(free, ones_first=False):
    for levels in itertools.product((1, 0) if ones_first else (0, 1), repeat=len(free)):
        yield dict(zip(free, levels))


def sensitised(tree, before, after, out_edge):
    start, end = views.evaluate(tree, before), views.evaluate(tree, after)
    return (start, end) == ((0, 1) if out_edge == "rise" else (1, 0))


def candidates(cell, pin, related, edge, out_edge, fixed, legal, pairs, resting=None):
    """Side states under which the related pin's edge (its partner moving against it) gives out_edge. With
    resting, the clock's precharge level, the side state and the related pin's start must also be allowed in
    precharge, since the side inputs settle there and only the related pin moves in evaluation."""
    partner = pairs.get(related)
    moving = {related, partner} - {None}
    free = [name for name in inputs(cell) if name not in moving and name not in fixed]
    start = 0 if edge == "rise" else 1
    found = []
    for side in side_states(free):
        before = side | fixed | {related: start}
        after = side | fixed | {related: 1 - start}
        if partner:
            before[partner], after[partner] = 1 - start, start
        if not (allowed(before, legal, pairs) and allowed(after, legal, pairs)):
            continue
        if resting and not allowed(before | resting, legal, pairs):
            continue
        if sensitised(pin["tree"], before, after, out_edge):
            found.append(side | fixed)
    return found


# arcs by cell kind

def static_arcs(cell, legal, pairs):
    """Both edges of every input that an output reads, with a fixed sense."""
    arcs = []
    for pin in outputs(cell):
        for related in sorted(views.pins_of(pin["tree"]), key=inputs(cell).index):
            rising = candidates(cell, pin, related, "rise", "rise", {}, legal, pairs)
            falling = candidates(cell, pin, related, "rise", "fall", {}, legal, pairs)
            if rising and falling:
                raise ArcError(f"{cell['name']}: {related} to {pin['name']} is not unate")
            if not (rising or falling):
                continue
            sense = "positive_unate" if rising else "negative_unate"
            out_edge = "rise" if rising else "fall"
            arcs.append(Arc(pin["name"], related, "rise", out_edge, "static", sense, pairs.get(related),
                            rising or falling))
    return arcs


def dynamic_arcs(cell, legal, pairs, head):
    """Clock arcs with both edges and one data arc per input in its direction during evaluation."""
    clock, kind = cell["clock"], kind_of(cell)
    active = 1 if kind == "n_stack" else 0
    evaluated = "fall" if kind == "n_stack" else "rise"
    clock_edge = "rise" if active else "fall"
    input_edge = "rise" if kind == "n_stack" else "fall"
    arcs = []
    for pin in outputs(cell):
        read = views.pins_of(pin["tree"])
        if head and clock in read:
            states = candidates(cell, pin, clock, clock_edge, evaluated, {}, legal, pairs)
            if not states:
                raise ArcError(f"{cell['name']}: no input state lets {pin['name']} evaluate")
            arcs.append(Arc(pin["name"], clock, clock_edge, evaluated, "clock", "negative_unate", None, states))
        for related in inputs(cell):
            if related == clock or related not in read and pairs.get(related) not in read:
                continue
            arcs.append(data_arc(cell, pin, related, input_edge, evaluated, clock, active, legal, pairs))
    return arcs


def data_arc(cell, pin, related, input_edge, evaluated, clock, active, legal, pairs):
    """The input's arc in its evaluation direction, or against it where only the partner's edge discharges.

    Side states that are allowed in precharge come first. Where legal allows none (a footless P block, whose
    inputs must all be high while CKB is), the side inputs move to their levels early in evaluation."""
    fixed, resting = {clock: active}, {clock: 1 - active}
    # A P block with a head device reads raw nodes, which are high while CKB is, so its side inputs fall early
    # in evaluation. A footless one takes sides allowed while CKB is high first, as its legal set asks.
    for rest in (None,) if kind_of(cell) == "p_block" and cell.get("head", True) else (resting, None):
        for edge in (input_edge, OPPOSITE[input_edge]) if related in pairs else (input_edge,):
            states = candidates(cell, pin, related, edge, evaluated, fixed, legal, pairs, rest)
            if states:
                sense = "negative_unate" if edge != evaluated else "positive_unate"
                return Arc(pin["name"], related, edge, evaluated, "data", sense, pairs.get(related), states,
                           late_sides=rest is None)
    raise ArcError(f"{cell['name']}: no side state lets {related} move {pin['name']}")


def cell_arcs(cell, legal_text=None):
    """Every arc of a described cell, with its candidate side states."""
    legal, pairs, kind = legal_tree(legal_text), partners(cell), kind_of(cell)
    if legal is not None and (stray := views.pins_of(legal) - set(inputs(cell))):
        raise ArcError(f"{cell['name']}: legal reads {', '.join(sorted(stray))}, which is no input")
    if kind == "static":
        arcs = static_arcs(cell, legal, pairs)
    else:
        arcs = dynamic_arcs(cell, legal, pairs, cell.get("head", True))
    if not arcs:
        raise ArcError(f"{cell['name']}: no arc")
    return arcs


def when(state):
    """Liberty condition of a state, pins in the order given."""
    return " & ".join(name if level else f"!{name}" for name, level in state.items())
