#!/usr/bin/env python3
"""Pin lists of the macro's views (GDS, LEF, Liberty, model), and their comparison."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

DIRECTIONS = ("input", "output", "inout")


# Pin table

def read_table(path):
    """Rows of the pin table as (name, direction, use, side)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected name, direction, use and side")
        name, direction, use, side = (value.strip() for value in fields)
        if direction not in DIRECTIONS:
            raise ValueError(f"{path}:{number}: direction {direction!r}")
        if use not in ("power", "ground", "analog", "signal"):
            raise ValueError(f"{path}:{number}: use {use!r}")
        if side not in ("top", "bottom", "left", "right"):
            raise ValueError(f"{path}:{number}: side {side!r}")
        rows.append((name, direction, use, side))
    if not rows:
        raise ValueError(f"{path}: no pins")
    return rows


def table_pins(path):
    return {name: direction for name, direction, _, _ in read_table(path)}


# GDS labels

# label and pin purposes of met1 to met5, and the drawing layer each one sits on
METAL_LABELS = {(layer, purpose): layer for layer in range(68, 73) for purpose in (5, 16)}


def gds_pins(path, cell=None):
    """Names of the top cell's labels that sit on metal touching the outline.

    A GDS label has no direction, so every value is None.
    """
    import klayout.db as db

    if not Path(path).is_file():
        raise FileNotFoundError(path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: {error}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise ValueError(f"{path}: no cell {cell}")
    outline = cell_outline(layout, top)

    pins = {}
    metal = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        drawing = METAL_LABELS.get((info.layer, info.datatype))
        if drawing is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            if drawing not in metal:
                metal[drawing] = _metal_region(layout, top, drawing)
            position = shape.text.trans.disp
            probe = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
            for polygon in metal[drawing].interacting(probe).each():
                box = polygon.bbox()
                if (box.left <= outline.left or box.right >= outline.right
                        or box.bottom <= outline.bottom or box.top >= outline.top):
                    pins[shape.text.string] = None
                    break
    if not pins:
        raise ValueError(f"{path}: no label on metal at the edge of {top.name}")
    return pins


def cell_outline(layout, top):
    """The top cell's own boundary (235/4) where it has one, else its bounding box."""
    import klayout.db as db

    index = layout.find_layer(235, 4)
    if index is not None and not top.shapes(index).is_empty():
        return db.Region(top.shapes(index)).bbox()
    return top.bbox()


def _metal_region(layout, top, layer):
    import klayout.db as db

    region = db.Region()
    for datatype in (20, 16):
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region += db.Region(top.begin_shapes_rec(index))
    return region.merged()


# LEF

@dataclass
class LefPin:
    direction: str = None
    use: str = None
    antenna: dict = field(default_factory=dict)
    shapes: list = field(default_factory=list)  # (layer, (x1, y1, x2, y2))


@dataclass
class LefMacro:
    name: str
    macro_class: str = None
    origin: tuple = (0.0, 0.0)
    size: tuple = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)

    def outline(self):
        x, y = -self.origin[0], -self.origin[1]
        return (x, y, x + self.size[0], y + self.size[1])


# blocks outside a macro that end with END and their own name
LEF_NAMED_BLOCKS = {"SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "UNITS", "PROPERTYDEFINITIONS",
                    "SPACING"}


class _Tokens:
    def __init__(self, path, text):
        self.path = path
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0]
            for token in line.replace(";", " ; ").split():
                self.items.append((token, number))
        self.position = 0

    def next(self):
        if self.position >= len(self.items):
            raise ValueError(f"{self.path}: unexpected end of file")
        token = self.items[self.position][0]
        self.position += 1
        return token

    def peek(self):
        return self.items[self.position][0] if self.position < len(self.items) else None

    def statement(self):
        """Tokens up to the next semicolon, which is consumed."""
        tokens = []
        while True:
            token = self.next()
            if token == ";":
                return tokens
            tokens.append(token)

    def error(self, message):
        line = self.items[min(self.position, len(self.items)) - 1][1] if self.items else 0
        return ValueError(f"{self.path}:{line}: {message}")


def read_lef(path):
    """Macros of a LEF file as LefMacro, by name."""
    tokens = _Tokens(path, Path(path).read_text())
    macros = {}
    while tokens.peek() is not None:
        token = tokens.next()
        if token == "MACRO":
            macro = _lef_macro(tokens, tokens.next())
            macros[macro.name] = macro
        elif token == "END":
            if tokens.next() != "LIBRARY":
                raise tokens.error("END outside a block")
            break
        elif token in LEF_NAMED_BLOCKS:
            name = token if token in ("UNITS", "PROPERTYDEFINITIONS", "SPACING") else tokens.next()
            _skip_block(tokens, name)
        else:
            tokens.statement()
    if tokens.peek() is not None:
        raise tokens.error("text after END LIBRARY")
    if not macros:
        raise ValueError(f"{path}: no MACRO")
    return macros


def _skip_block(tokens, name):
    while True:
        token = tokens.next()
        if token == "END" and tokens.peek() == name:
            tokens.next()
            return


def _lef_macro(tokens, name):
    macro = LefMacro(name)
    while True:
        token = tokens.next()
        if token == "END":
            if tokens.next() != name:
                raise tokens.error(f"MACRO {name} ends with another name")
            break
        if token == "PIN":
            pin_name = tokens.next()
            macro.pins[pin_name] = _lef_pin(tokens, pin_name)
        elif token == "OBS":
            macro.obstructions = _lef_shapes(tokens)
        elif token == "DENSITY":
            _lef_shapes(tokens)
        else:
            words = tokens.statement()
            try:
                if token == "CLASS":
                    macro.macro_class = " ".join(words)
                elif token == "ORIGIN":
                    macro.origin = (float(words[0]), float(words[1]))
                elif token == "SIZE":
                    if len(words) != 3 or words[1] != "BY":
                        raise ValueError
                    macro.size = (float(words[0]), float(words[2]))
            except (ValueError, IndexError):
                raise tokens.error(f"{token} {' '.join(words)}") from None
    if macro.size is None:
        raise tokens.error(f"MACRO {name} has no SIZE")
    return macro


def _lef_pin(tokens, name):
    pin = LefPin()
    while True:
        token = tokens.next()
        if token == "END":
            if tokens.next() != name:
                raise tokens.error(f"PIN {name} ends with another name")
            return pin
        if token == "PORT":
            pin.shapes += _lef_shapes(tokens)
            continue
        words = tokens.statement()
        if token == "DIRECTION":
            if not words or words[0].lower() not in DIRECTIONS + ("feedthru",):
                raise tokens.error(f"PIN {name}: DIRECTION {' '.join(words)}")
            pin.direction = words[0].lower()
        elif token == "USE":
            pin.use = words[0].lower() if words else None
        elif token.startswith("ANTENNA"):
            pin.antenna.setdefault(token, []).append(words)
        elif token in ("PIN", "MACRO", "OBS"):
            raise tokens.error(f"PIN {name} is not closed")


def _lef_shapes(tokens):
    """Shapes of a PORT or OBS block, up to its END."""
    shapes = []
    layer = None
    while True:
        token = tokens.next()
        if token == "END":
            return shapes
        words = tokens.statement()
        if token == "LAYER":
            if not words:
                raise tokens.error("LAYER without a name")
            layer = words[0]
        elif token == "RECT":
            if words and words[0] == "MASK":
                words = words[2:]
            try:
                x1, y1, x2, y2 = (float(word) for word in words)
            except ValueError:
                raise tokens.error(f"RECT {' '.join(words)}") from None
            if layer is None:
                raise tokens.error("RECT before LAYER")
            shapes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        elif token in ("PIN", "MACRO", "PORT", "OBS"):
            raise tokens.error("shapes are not closed")


def lef_pins(path, macro=None):
    macros = read_lef(path)
    if macro is None:
        if len(macros) != 1:
            raise ValueError(f"{path}: {len(macros)} macros, name one")
        macro = next(iter(macros))
    if macro not in macros:
        raise ValueError(f"{path}: no MACRO {macro}")
    pins = macros[macro].pins
    if not pins:
        raise ValueError(f"{path}: MACRO {macro} has no PIN")
    missing = [name for name, pin in pins.items() if pin.direction is None]
    if missing:
        raise ValueError(f"{path}: no DIRECTION on {', '.join(missing)}")
    return {name: pin.direction for name, pin in pins.items()}


# Liberty

@dataclass
class Group:
    kind: str
    args: str
    items: list = field(default_factory=list)  # Group, Attribute or Complex

    def names(self):
        return [name.strip().strip('"') for name in self.args.split(",") if name.strip()]

    def groups(self, kind):
        return [item for item in self.items if isinstance(item, Group) and item.kind == kind]

    def attribute(self, name):
        for item in self.items:
            if isinstance(item, Attribute) and item.name == name:
                return item.value.strip().strip('"')
        return None

    def set(self, name, value):
        for item in self.items:
            if isinstance(item, Attribute) and item.name == name:
                item.value = value
                return
        self.items.insert(0, Attribute(name, value))


@dataclass
class Attribute:
    name: str
    value: str


@dataclass
class Complex:
    name: str
    args: str


class _LibertyText:
    def __init__(self, path, text):
        self.path = path
        # comments and line continuations
        text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
        self.text = text.replace("\\\n", " ")
        self.position = 0

    def error(self, message):
        line = self.text.count("\n", 0, self.position) + 1
        return ValueError(f"{self.path}:{line}: {message}")

    def skip(self):
        while self.position < len(self.text) and self.text[self.position].isspace():
            self.position += 1

    def word(self):
        self.skip()
        match = re.compile(r"[A-Za-z_][\w.]*").match(self.text, self.position)
        if not match:
            raise self.error(f"expected a name at {self.text[self.position:self.position + 20]!r}")
        self.position = match.end()
        return match.group(0)

    def until(self, stops):
        """Raw text up to the first stop character outside quotes and parentheses."""
        start = self.position
        depth = 0
        while self.position < len(self.text):
            character = self.text[self.position]
            if character == '"':
                end = self.text.find('"', self.position + 1)
                if end < 0:
                    raise self.error("unterminated string")
                self.position = end + 1
                continue
            if character == "(":
                depth += 1
            elif character == ")":
                if depth == 0 and ")" in stops:
                    return self.text[start:self.position]
                depth -= 1
            elif depth == 0 and character in stops:
                return self.text[start:self.position]
            elif character in "{}" and character not in stops:
                raise self.error(f"unexpected {character}")
            self.position += 1
        raise self.error("unexpected end of file")


def read_liberty(path):
    """The library group of a Liberty file."""
    source = _LibertyText(path, Path(path).read_text())
    if source.word() != "library":
        raise source.error("not a library")
    library = _liberty_group(source, "library")
    source.skip()
    if source.position != len(source.text):
        raise source.error("text after the library group")
    return library


def _liberty_group(source, kind):
    source.skip()
    if source.text[source.position:source.position + 1] != "(":
        raise source.error(f"{kind} without arguments")
    source.position += 1
    args = source.until(")")
    source.position += 1
    source.skip()
    if source.text[source.position:source.position + 1] != "{":
        raise source.error(f"{kind} without a body")
    source.position += 1
    group = Group(kind, args.strip())
    while True:
        source.skip()
        if source.position >= len(source.text):
            raise source.error(f"{kind} ({group.args}) is not closed")
        if source.text[source.position] == "}":
            source.position += 1
            return group
        name = source.word()
        source.skip()
        character = source.text[source.position:source.position + 1]
        if character == ":":
            source.position += 1
            # a simple attribute ends at a semicolon, or at the end of its line
            value = source.until(";\n}")
            if source.text[source.position] == ";":
                source.position += 1
            if not value.strip():
                raise source.error(f"{name} has no value")
            group.items.append(Attribute(name, value.strip()))
        elif character == "(":
            start = source.position
            source.position += 1
            args = source.until(")")
            source.position += 1
            source.skip()
            following = source.text[source.position:source.position + 1]
            if following == "{":
                source.position = start
                group.items.append(_liberty_group(source, name))
            else:
                if following == ";":
                    source.position += 1
                group.items.append(Complex(name, args.strip()))
        else:
            raise source.error(f"{name} is neither an attribute nor a group")


def write_liberty(library, path):
    lines = []

    def emit(group, depth):
        indent = "  " * depth
        lines.append(f"{indent}{group.kind} ({group.args}) {{")
        for item in group.items:
            if isinstance(item, Group):
                emit(item, depth + 1)
            elif isinstance(item, Attribute):
                lines.append(f"{indent}  {item.name} : {item.value};")
            else:
                lines.append(f"{indent}  {item.name} ({item.args});")
        lines.append(f"{indent}}}")

    emit(library, 0)
    Path(path).write_text("\n".join(lines) + "\n")


def _bus_bits(library, bus):
    type_name = bus.attribute("bus_type")
    for group in library.groups("type"):
        if type_name in group.names():
            width = group.attribute("bit_width")
            first, last = group.attribute("bit_from"), group.attribute("bit_to")
            if first is None or last is None:
                first, last = 0, int(width) - 1
            first, last = int(first), int(last)
            step = 1 if last >= first else -1
            return list(range(first, last + step, step))
    raise ValueError(f"bus {bus.args} has no type {type_name}")


def _bit_names(name):
    match = re.fullmatch(r"(.+)\[(\d+):(\d+)\]", name)
    if not match:
        return [name]
    first, last = int(match.group(2)), int(match.group(3))
    step = 1 if last >= first else -1
    return [f"{match.group(1)}[{bit}]" for bit in range(first, last + step, step)]


def liberty_pins(path, cell=None):
    library = read_liberty(path)
    cells = library.groups("cell")
    if cell is not None:
        cells = [group for group in cells if cell in group.names()]
    if len(cells) != 1:
        raise ValueError(f"{path}: {len(cells)} cells" + (f" named {cell}" if cell else ", name one"))
    pins = {}

    def add(name, direction):
        if direction not in DIRECTIONS:
            raise ValueError(f"{path}: pin {name} has direction {direction!r}")
        pins[name] = direction

    for item in cells[0].items:
        if not isinstance(item, Group):
            continue
        if item.kind == "pg_pin":
            for name in item.names():
                pins[name] = "inout"
        elif item.kind == "pin":
            for name in item.names():
                for bit in _bit_names(name):
                    add(bit, item.attribute("direction"))
        elif item.kind == "bus":
            bits = {}
            for name in item.names():
                for bit in _bus_bits(library, item):
                    bits[f"{name}[{bit}]"] = item.attribute("direction")
            for inner in item.groups("pin"):
                for name in inner.names():
                    for bit in _bit_names(name):
                        if bit not in bits:
                            raise ValueError(f"{path}: pin {bit} is outside bus {item.args}")
                        bits[bit] = inner.attribute("direction") or bits[bit]
            for name, direction in bits.items():
                add(name, direction)
    if not pins:
        raise ValueError(f"{path}: no pins")
    return pins


# SystemVerilog model

def _strip_verilog(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)


def _balanced(text, start, path):
    """Index just past the bracket that closes the one at start."""
    pairs = {"(": ")", "[": "]", "{": "}"}
    stack = []
    for index in range(start, len(text)):
        character = text[index]
        if character in pairs:
            stack.append(pairs[character])
        elif character in pairs.values():
            if not stack or stack.pop() != character:
                raise ValueError(f"{path}: unbalanced {character}")
            if not stack:
                return index + 1
    raise ValueError(f"{path}: unbalanced brackets")


def _split_top(text):
    parts, depth, start = [], 0, 0
    for index, character in enumerate(text):
        if character in "([{":
            depth += 1
        elif character in ")]}":
            depth -= 1
        elif character == "," and depth == 0:
            parts.append(text[start:index])
            start = index + 1
    parts.append(text[start:])
    return [part.strip() for part in parts]


def _dimension(text, path):
    """Indices of one dimension, [16] or [15:0]."""
    def value(expression):
        if not re.fullmatch(r"[\d\s+\-*/()]+", expression):
            raise ValueError(f"{path}: dimension [{text}] is not a constant")
        return int(eval(expression, {"__builtins__": {}}))  # digits and operators only

    if ":" in text:
        first, last = (value(part) for part in text.split(":", 1))
        step = 1 if last >= first else -1
        return list(range(first, last + step, step))
    size = value(text)
    if size <= 0:
        raise ValueError(f"{path}: dimension [{text}]")
    return list(range(size))


PORT_KEYWORDS = {"wire", "logic", "reg", "bit", "real", "realtime", "shortreal", "wreal", "var", "tri",
                 "signed", "unsigned", "integer", "int", "byte", "shortint", "longint", "supply0",
                 "supply1", "interconnect", "uwire", "wand", "wor", "triand", "trior", "tri0", "tri1"}


def model_pins(path, module=None):
    """Ports of a SystemVerilog module with an ANSI port list."""
    text = _strip_verilog(Path(path).read_text())
    pattern = r"\bmodule\s+(?:automatic\s+|static\s+)?(\w+)"
    found = [match for match in re.finditer(pattern, text) if module is None or match.group(1) == module]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} modules" + (f" named {module}" if module else ", name one"))
    position = found[0].end()

    # parameters, then the port list
    while True:
        match = re.compile(r"\s*(import\s+[^;]*;|#)").match(text, position)
        if not match:
            break
        position = match.end()
        if match.group(1) == "#":
            opening = text.index("(", position)
            position = _balanced(text, opening, path)
    match = re.compile(r"\s*\(").match(text, position)
    if not match:
        raise ValueError(f"{path}: no port list")
    opening = match.end() - 1
    body = text[opening + 1:_balanced(text, opening, path) - 1]

    pins = {}
    direction = None
    packed = []
    declarations = [part for part in _split_top(body) if part]
    if not declarations:
        raise ValueError(f"{path}: empty port list")
    for number, declaration in enumerate(declarations):
        declaration = declaration.split("=", 1)[0].strip()
        tokens = re.findall(r"\[[^\]]*\]|[A-Za-z_$][\w$]*|\S", declaration)
        if tokens and tokens[0] in DIRECTIONS + ("ref",):
            direction = tokens.pop(0)
            packed = []
        elif number == 0:
            raise ValueError(f"{path}: first port {declaration!r} has no direction (not an ANSI list)")
        identifiers = [index for index, token in enumerate(tokens)
                       if re.fullmatch(r"[A-Za-z_$][\w$]*", token) and token not in PORT_KEYWORDS]
        if not identifiers:
            raise ValueError(f"{path}: no name in port {declaration!r}")
        name_index = identifiers[-1]
        prefix, unpacked = tokens[:name_index], tokens[name_index + 1:]
        if any(not (token.startswith("[") or re.fullmatch(r"[A-Za-z_$][\w$]*", token)) for token in prefix) \
                or any(not token.startswith("[") for token in unpacked):
            raise ValueError(f"{path}: cannot read port {declaration!r}")
        # a bare name takes the packed dimensions of the port before it
        if prefix:
            packed = [token[1:-1] for token in prefix if token.startswith("[")]
        bits = [tokens[name_index]]
        for dimension in [token[1:-1] for token in unpacked] + packed:
            bits = [f"{bit}[{index}]" for bit in bits for index in _dimension(dimension, path)]
        for bit in bits:
            pins[bit] = direction
    return pins


# Comparison

def compare(views):
    """Problems between views, each a dict {pin: direction or None}; empty when they agree."""
    problems = []
    names = sorted(set().union(*views.values()), key=_natural)
    for name in names:
        holding = [view for view in views if name in views[view]]
        for view in views:
            if name not in views[view]:
                problems.append(f"{name}: missing from {view} (in {', '.join(holding)})")
        directions = {view: views[view][name] for view in holding if views[view][name] is not None}
        if len(set(directions.values())) > 1:
            problems.append(f"{name}: direction differs, "
                            + ", ".join(f"{direction} in {view}" for view, direction in directions.items()))
    return problems


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="burstpixelcolumn")
    parser.add_argument("--table", help="pin table, tab-separated")
    parser.add_argument("--gds")
    parser.add_argument("--lef")
    parser.add_argument("--lib", action="append", default=[])
    parser.add_argument("--model")
    arguments = parser.parse_args()

    readers = [("table", arguments.table, lambda path: table_pins(path)),
               ("gds", arguments.gds, lambda path: gds_pins(path, arguments.cell)),
               ("lef", arguments.lef, lambda path: lef_pins(path, arguments.cell)),
               ("model", arguments.model, lambda path: model_pins(path, arguments.cell))]
    readers += [(Path(path).name, path, lambda path: liberty_pins(path, arguments.cell)) for path in arguments.lib]
    views = {}
    for view, path, reader in readers:
        if path is None:
            continue
        try:
            views[view] = reader(path)
        except (OSError, ValueError) as error:
            print(f"pins: {view}: {error}", file=sys.stderr)
            return 1
    if len(views) < 2:
        print("pins: name at least two views", file=sys.stderr)
        return 1
    problems = compare(views)
    for problem in problems:
        print(problem)
    count = len(set().union(*views.values()))
    print(f"{count} pins in {len(views)} views, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
