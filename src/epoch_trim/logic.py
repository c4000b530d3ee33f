import re
from collections import deque
from dataclasses import dataclass
from itertools import product

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|([!&|^()]))")
MAX_SETTLE = 8


class LogicError(Exception):
    pass


# PARSING

def tokens(text):
    position, found = 0, []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read '{text[position:].strip()}' in the function '{text}'")
        found.append(match.group(match.lastindex))
        position = match.end()
    return found


# Names, 0 and 1, ! & ^ | and brackets, binding in that order, as in the cells' [function]
# tables and in Liberty
def parse(text):
    """A tree of ("or"|"xor"|"and", left, right), ("not", x), ("name", n) and ("const", v)."""
    words = tokens(text)
    if not words:
        raise LogicError("the function is empty")
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take(word=None):
        nonlocal position
        if position >= len(words) or (word and words[position] != word):
            raise LogicError(f"'{text}': expected {word or 'more'} at word {position + 1}")
        position += 1
        return words[position - 1]

    def binary(operator, kind, lower):
        def read():
            left = lower()
            while peek() == operator:
                take()
                left = (kind, left, lower())
            return left
        return read

    def unary():
        word = peek()
        if word == "!":
            take()
            return ("not", unary())
        if word == "(":
            take()
            inner = either()
            take(")")
            return inner
        if word in ("0", "1"):
            take()
            return ("const", int(word))
        if word and word[0].isalpha() or word and word[0] == "_":
            take()
            return ("name", word)
        raise LogicError(f"'{text}': unexpected {word or 'end'} at word {position + 1}")

    both = binary("&", "and", unary)
    exclusive = binary("^", "xor", both)
    either = binary("|", "or", exclusive)
    tree = either()
    if position != len(words):
        raise LogicError(f"'{text}': unexpected {words[position]} at word {position + 1}")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


# SELECT CODES

def literal(name, value):
    return name if value else f"!{name}"


def code_levels(code, select):
    """{pin: level} of a code, the first select pin its most significant bit."""
    return {name: code >> (len(select) - 1 - spot) & 1 for spot, name in enumerate(select)}


def code_text(code, select):
    return "&".join(literal(name, level) for name, level in code_levels(code, select).items())


def check_select(select, inputs, read, where):
    for name in select:
        if not isinstance(name, str) or name not in inputs:
            raise LogicError(f"{where}: select pin {name} is not an input")
        if name in read:
            raise LogicError(f"{where}: select pin {name} is read by the function")
    if len(set(select)) != len(select):
        raise LogicError(f"{where}: a select pin is named twice in {', '.join(select)}")


def split_code(when, select):
    """(code, the rest of the when) of a timing group's when, which must give each select pin once."""
    levels, rest = {}, []
    for word in filter(None, when.split("&")):
        name = word.lstrip("!")
        if name not in select:
            rest.append(word)
        elif name in levels:
            raise LogicError(f"when '{when}' gives select pin {name} twice")
        else:
            levels[name] = 0 if word.startswith("!") else 1
    missing = [name for name in select if name not in levels]
    if missing:
        raise LogicError(f"when '{when}' gives no level of select pin {', '.join(missing)}")
    code = sum(levels[name] << (len(select) - 1 - spot) for spot, name in enumerate(select))
    return code, "&".join(rest)


def arcs_by_code(arcs, select):
    """{code: [arc]} of the timing groups of a select cell (arcs with a 'when'); every code of
    every related input must have a group."""
    if not arcs:
        raise LogicError("no timing groups")
    every = range(1 << len(select))
    found = {code: [] for code in every}
    for arc in arcs:
        code, _ = split_code(arc["when"], select)
        found[code].append(arc)
    for related in sorted({arc["related"] for arc in arcs}):
        missing = [code for code in every if not any(arc["related"] == related for arc in found[code])]
        if missing:
            raise LogicError(f"no timing group of {related} for code {', '.join(map(str, missing))} "
                             f"({', '.join(code_text(code, select) for code in missing)})")
    return found


# BEHAVIOUR

@dataclass(frozen=True)
class Edge:
    """One input change and what the output does: vectors are tuples in the order of inputs."""
    pin: str
    rising: bool        # the input's edge
    before: tuple       # input vector before the edge
    state: int          # output before
    after: int          # output after

    @property
    def output_edge(self):
        return None if self.after == self.state else ("rise" if self.after else "fall")


@dataclass(frozen=True)
class Group:
    """A timing group: edges of one input under one state of the others (when), or under all (when '')."""
    pin: str
    when: str
    sense: str
    edges: tuple        # Edge, at most one per output edge, the input's rise first


@dataclass(frozen=True)
class Step:
    pin: str
    rising: bool
    vector: tuple       # after the step
    state: int          # output after the step


class Function:
    """An output's function of its inputs. Select pins (most significant first) are inputs that
    the function does not read; each of their codes gets timing groups of its own."""

    def __init__(self, output, text, inputs, select=()):
        self.output, self.text = output, text
        self.tree = parse(text)
        self.inputs = tuple(inputs)
        unknown = names(self.tree) - set(self.inputs) - {output}
        if unknown:
            raise LogicError(f"{output} = {text}: {', '.join(sorted(unknown))} is not an input")
        self.sequential = output in names(self.tree)
        self.select = tuple(select)
        check_select(self.select, self.inputs, names(self.tree), f"{output} = {text}")
        # literals name the other inputs in their order, then the select pins in theirs
        free = [spot for spot, name in enumerate(self.inputs) if name not in self.select]
        self.order = tuple(free + [self.inputs.index(name) for name in self.select])

    def next(self, vector, state):
        values = dict(zip(self.inputs, vector), **{self.output: state})
        return evaluate(self.tree, values)

    def stable(self, vector):
        """The output values that hold at this input vector."""
        return [state for state in (0, 1) if self.next(vector, state) == state]

    def settle(self, vector, state):
        for _ in range(MAX_SETTLE):
            following = self.next(vector, state)
            if following == state:
                return state
            state = following
        raise LogicError(f"{self.output} = {self.text} does not settle at {self.vector_text(vector)}")

    def start(self):
        """All inputs low, the output at what they force, or at 0 (Liberty's state 0) where
        they force nothing."""
        vector = (0,) * len(self.inputs)
        return vector, self.settle(vector, 0)

    def vector_text(self, vector, state=None):
        words = [literal(self.inputs[spot], vector[spot]) for spot in self.order]
        if state is not None:
            words.append(self.output if state else f"!{self.output}")
        return "&".join(words)

    def reachable(self):
        """{(vector, state): (previous node, Step)} from the start by single input changes."""
        first = self.start()
        seen = {first: None}
        queue = deque([first])
        while queue:
            vector, state = queue.popleft()
            for index, pin in enumerate(self.inputs):
                changed = tuple(1 - value if spot == index else value for spot, value in enumerate(vector))
                node = (changed, self.settle(changed, state))
                if node not in seen:
                    seen[node] = ((vector, state), Step(pin, changed[index] == 1, *node))
                    queue.append(node)
        return seen

    def walk(self, source, target):
        """Steps from the node source to the node target, fewest first, ties by input order."""
        seen = {source: None}
        queue = deque([source])
        while queue:
            node = queue.popleft()
            if node == target:
                steps = []
                while seen[node] is not None:
                    node, step = seen[node]
                    steps.append(step)
                return steps[::-1]
            vector, state = node
            for index, pin in enumerate(self.inputs):
                changed = tuple(1 - value if spot == index else value for spot, value in enumerate(vector))
                following = (changed, self.settle(changed, state))
                if following not in seen:
                    seen[following] = (node, Step(pin, changed[index] == 1, *following))
                    queue.append(following)
        raise LogicError(f"{self.output} = {self.text}: {self.vector_text(*target)} cannot be reached")

    def edges(self, pin):
        """Every change of pin from a reachable node, with the output's answer."""
        index = self.inputs.index(pin)
        found = []
        for vector, state in self.reachable():
            changed = tuple(1 - value if spot == index else value for spot, value in enumerate(vector))
            found.append(Edge(pin, changed[index] == 1, vector, state, self.settle(changed, state)))
        return found

    def groups(self, pin):
        """Timing groups of pin: one per state of the other inputs under which the output moves,
        merged into one group without a when where every such state gives the same edges. A cell
        with select pins gets this set once for each code, the code's levels added to each when."""
        if pin in self.select:
            return []
        index = self.inputs.index(pin)
        others = [name for name in self.inputs if name != pin]
        by_side = {}
        for edge in self.edges(pin):
            if edge.output_edge is None:
                continue
            side = tuple(value for spot, value in enumerate(edge.before) if spot != index)
            kept = by_side.setdefault(side, {})
            # From settled nodes one input edge gives each output edge (tests/test_logic.py)
            previous = kept.get(edge.output_edge)
            if previous is None or (edge.before, edge.state) < (previous.before, previous.state):
                kept[edge.output_edge] = edge
        if not by_side:
            return []

        def sense(kept):
            senses = {("positive_unate" if edge.rising == (name == "rise") else "negative_unate")
                      for name, edge in kept.items()}
            return senses.pop() if len(senses) == 1 else "non_unate"

        def shape(kept):
            return tuple(sorted((name, edge.rising) for name, edge in kept.items()))

        def ordered(kept):
            return tuple(sorted(kept.values(), key=lambda edge: not edge.rising))

        free = [name for name in others if name not in self.select]
        every_side = set(product((0, 1), repeat=len(free)))
        found = []
        for code in range(1 << len(self.select)):
            levels = code_levels(code, self.select)
            sides = {}
            for side, kept in by_side.items():
                values = dict(zip(others, side))
                if all(values[name] == level for name, level in levels.items()):
                    sides[tuple(values[name] for name in free)] = kept
            if not sides:
                continue
            condition = code_text(code, self.select)
            if set(sides) == every_side and len({shape(kept) for kept in sides.values()}) == 1:
                first = sides[min(sides)]
                found.append(Group(pin, condition, sense(first), ordered(first)))
                continue
            for side, kept in sorted(sides.items()):
                words = [literal(name, value) for name, value in zip(free, side)] + [condition]
                found.append(Group(pin, "&".join(filter(None, words)), sense(kept), ordered(kept)))
        return found

    def states(self):
        """Every reachable resting node, sorted, with its Liberty when."""
        nodes = sorted(self.reachable(), key=lambda node: (tuple(node[0][spot] for spot in self.order), node[1]))
        return [(vector, state, self.vector_text(vector, state if self.sequential else None))
                for vector, state in nodes]

    def sequence(self, group, node=None):
        """Steps from node (default: the start) through the group's edges: a list of (Step,
        measured edge or None)."""
        node, steps = node or self.start(), []
        for edge in group.edges:
            for step in self.walk(node, (edge.before, edge.state)):
                steps.append((step, None))
            index = self.inputs.index(edge.pin)
            vector = tuple(1 - value if spot == index else value for spot, value in enumerate(edge.before))
            steps.append((Step(edge.pin, edge.rising, vector, edge.after), edge))
            node = (vector, edge.after)
        return steps
