import json
import os
import re
import sys
from collections import Counter
from pathlib import Path

from inlaycell.errors import Stop
from inlaycell.kit import KITS, kit_folder, layers as kit_layers


MINIMUM_KINDS = ("width", "space", "enclosure", "extension", "area")
KIND_WORDS = {
    "width": "width",
    "space": "space", "notch": "space", "distance": "space", "separation": "space",
    "enclosure": "enclosure", "overlap": "enclosure",
    "extension": "extension",
    "area": "area",
}
KIND_WORD_RE = re.compile(r"\b(" + "|".join(KIND_WORDS) + r")\b", re.IGNORECASE)

OUTPUT_RE = re.compile(r"\.output\(\s*(['\"])(.*?)\1\s*,\s*(['\"])(.*?)\3\s*[,)]", re.DOTALL)
VALUE_ASSIGN_RE = re.compile(
    r"^\s*(\w+_value)\s*=\s*drc_rules\[(['\"])([^'\"]+)\2\](\.to_f|\.to_i)?\s*(#.*)?$")
RULES_ASSIGN_RE = re.compile(
    r"^\s*(\w+)\s*=\s*drc_rules\[(['\"])([^'\"]+)\2\](\.to_f|\.to_i)?\s*(?:([*/])\s*(\d+(?:\.\d+)?))?\s*$")
NUMBER_RE = re.compile(r"(?<![\w.])\d+(?:\.\d+)?(?!\w)")
TRAILING_VALUE_RE = re.compile(r"\s*=\s*(\S+)\s*$")
LOOP_RE = re.compile(
    r"^(\s*)(\w+)(?:\.zip\(([\w\s,]+)\))?\.(each|each_with_index)\s+do\s*\|([^|]*)\|")


def run(args):
    pdk = Path(args.pdk)
    rules = read_kit(pdk)
    document = {
        "generated_by": f"inlaycell rules --pdk {shown_path(pdk)} (generated file; do not edit)",
        "kit": pdk.name,
        "rules": rules,
    }
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(document, indent=1, ensure_ascii=False) + "\n")
    counts = Counter(entry["kind"] for entry in rules)
    by_kind = ", ".join(f"{kind} {counts[kind]}" for kind in sorted(counts))
    print(f"{args.output}: {len(rules)} rules ({by_kind}) from {shown_path(pdk)}")


def shown_path(pdk):
    """The kit folder as $PDK_ROOT/..., never the machine's absolute path."""
    pdk = pdk.resolve()
    root = os.environ.get("PDK_ROOT")
    if root and pdk.is_relative_to(Path(root).resolve()):
        return "$PDK_ROOT/" + pdk.relative_to(Path(root).resolve()).as_posix()
    if pdk.is_relative_to(Path.cwd()):
        return pdk.relative_to(Path.cwd()).as_posix()
    return pdk.name


def read_kit(pdk):
    """Every rule of the kit's KLayout DRC sources with its value, merged by rule name.

    Two sources give values. In the rule decks (rule_decks/**/*.drc) an `x_value = drc_rules['KEY']`
    takes its value from the two JSON tables. In sg13g2_maximal.drc the value is the N that ends
    `.output("RULE", "text = N")`.
    """
    kit = KITS[kit_folder(pdk).name]
    decks = pdk / kit["rule_decks"]
    # The kit folder and its .lyp are left out because kit_folder and kit.layers already check them.
    for path in (decks, decks / kit["maximal"], decks / kit["tech_default"], pdk / kit["tech_mod"]):
        if not path.exists():
            raise Stop(f"{path}: no such file or folder")

    table, grid_entry = read_tables(decks / kit["tech_default"], pdk / kit["tech_mod"], decks)
    layers = read_layer_names(pdk, kit["extra_layers"])
    entries = [grid_entry] if grid_entry else []
    entries += read_maximal(decks / kit["maximal"], decks, layers, kit["disagreements"])
    for path in sorted(decks.rglob("*.drc")):
        if path.name != kit["maximal"]:
            entries += read_rule_deck(path, decks, table, layers)
    return merge(entries)


# JSON TABLES

def read_tables(default_path, mod_path, decks):
    """Key -> (value, path, line) from both tables, and the grid's entry or None.

    The tables merge as get_drc_values in the kit's ihp-sg13g2.drc merges them
    (tech_rules.merge(default_rules)), so a key in sg13g2_tech_default.json wins.
    """
    table = {}
    for path in (mod_path, default_path):
        try:
            rules = json.loads(path.read_text()).get("drc_rules")
        except json.JSONDecodeError as error:
            raise Stop(f"{path}:{error.lineno}: not JSON: {error.msg}")
        if not isinstance(rules, dict):
            raise Stop(f"{path}: no \"drc_rules\" object")
        lines = path.read_text().splitlines()
        for key, value in rules.items():
            table[key] = (value, path, key_line(lines, key))
    if "grid" not in table:
        return table, None
    value, path, line = table["grid"]
    grid = {"rule": "grid", "kind": "grid", "value": number(value, f"{path}:{line}"),
            "layers": [], "sources": [f"{source_name(path, decks)}:{line}"],
            "text": "Manufacturing grid"}
    return table, grid


def key_line(lines, key):
    for line_no, line in enumerate(lines, 1):
        if f'"{key}"' in line:
            return line_no
    return 0


def source_name(path, decks):
    return path.relative_to(decks).as_posix() if path.is_relative_to(decks) else path.name


def number(value, where):
    try:
        if isinstance(value, bool):
            raise ValueError
        return round(float(value), 6)
    except (TypeError, ValueError):
        raise Stop(f"{where}: cannot read {value!r} as a number")


# LAYER NAMES AND KINDS

def read_layer_names(pdk, extra):
    """A pattern for the kit's layer names as the rule texts write them (Activ, P+Activ, PWell:block)."""
    names = set(extra)
    for name in kit_layers(pdk):
        if "." not in name:
            continue
        layer, purpose = name.split(".", 1)
        names.add(layer if purpose == "drawing" else f"{layer}:{purpose}")
        names.add(layer)
    names |= {"P+Activ", "N+Activ"}
    alternatives = "|".join(re.escape(name) for name in sorted(names, key=len, reverse=True))
    return re.compile(r"(?<![\w+:])(" + alternatives + r")(?![\w:])")


def layers_in(text, layer_re):
    found = []
    for match in layer_re.finditer(text):
        if match.group(1) not in found:
            found.append(match.group(1))
    return found


def kind_of(text):
    if text.startswith("Min. and max."):
        return "exact"
    if text.startswith("Max."):
        return "max"
    if text.startswith("Min."):
        word = KIND_WORD_RE.search(text)
        return KIND_WORDS[word.group(1).lower()] if word else "other"
    return "other"


def bound_of(entry):
    """The merge that applies. A 'min' rule keeps the larger value, and any other must agree."""
    if entry["kind"] in MINIMUM_KINDS or (entry["kind"] == "other" and entry["text"].startswith("Min.")):
        return "min"
    return entry["kind"]


def make_entry(rule, value, text, source, layer_re):
    text = " ".join(text.split())
    return {"rule": rule, "kind": kind_of(text), "value": value,
            "layers": layers_in(text, layer_re), "sources": [source], "text": text}


# MAXIMAL DECK

def read_maximal(path, decks, layer_re, disagreements):
    source = path.read_text()
    lines = source.splitlines()
    entries = []
    block_start = 0
    for match in OUTPUT_RE.finditer(source):
        line = source.count("\n", 0, match.start()) + 1
        where = f"{path}:{line}"
        rule, text = match.group(2), " ".join(match.group(4).split())
        block = block_text(lines, block_start, line, source[source.rfind("\n", 0, match.start()) + 1:match.start()])
        block_start = line
        trailing = TRAILING_VALUE_RE.search(text)
        if not trailing:
            continue
        value = number(trailing.group(1), f"{where}: {rule}")
        numbers = sorted({round(float(n), 6) for n in NUMBER_RE.findall(block)})
        if len(numbers) == 1 and numbers[0] != value:
            if (rule, numbers[0], value) in disagreements:
                print(f"inlaycell rules: left out {rule} ({where}): its block checks {numbers[0]:g},"
                      f" its text says {trailing.group(1)}", file=sys.stderr)
                continue
            raise Stop(f"{where}: {rule}: the block holds {numbers[0]:g}, the text says {trailing.group(1)}")
        entries.append(make_entry(rule, value, text[:trailing.start()],
                                  f"{source_name(path, decks)}:{line}", layer_re))
    return entries


def block_text(lines, after_line, output_line, output_head):
    """The `-> do ... end.()` block before an output, from its `->` but not past the previous output.

    Comments are cut and strings emptied, so that only the block's numbers remain.
    """
    start = output_line - 1
    while start > after_line and not lines[start - 1].lstrip().startswith("->"):
        start -= 1
    block = "\n".join(lines[start:output_line - 1]) + "\n" + output_head
    block = re.sub(r"#(?!\{).*", "", block)
    return re.sub(r"'[^']*'|\"[^\"]*\"", "''", block)


# RULE DECKS

def read_rule_deck(path, decks, table, layer_re):
    source = path.read_text()
    lines = source.splitlines()
    values = {}  # variable -> [(line, key)] for x_value = drc_rules['KEY']
    for line_no, line in enumerate(lines, 1):
        if re.search(r"\w+_value\s*=\s*drc_rules\[", line):
            match = VALUE_ASSIGN_RE.match(line)
            if not match:
                raise Stop(f"{path}:{line_no}: cannot read this drc_rules assignment")
            values.setdefault(match.group(1), []).append((line_no, match.group(3)))
    entries = []
    for match in OUTPUT_RE.finditer(source):
        line = source.count("\n", 0, match.start()) + 1
        rule, text = match.group(2), " ".join(match.group(4).split())
        used = re.findall(r"#\{(\w+_value)\}", text)
        if not used:
            continue
        variable = used[-1]
        assigned = [(n, key) for n, key in values.get(variable, []) if n < line]
        if not assigned:
            raise Stop(f"{path}:{line}: {rule} uses {variable}, which no drc_rules assignment above gives")
        key = assigned[-1][1]
        if key not in table:
            raise Stop(f"{path}:{assigned[-1][0]}: drc_rules key {key!r} is in neither JSON table")
        raw, table_path, table_line = table[key]
        value = number(raw, f"{path}:{assigned[-1][0]}: {key} ({table_path}:{table_line})")
        head = text[:text.index("#{" + variable + "}")]
        head = re.sub(r"\s*(\bis|=|:)?\s*$", "", head)
        found = conditions(path, lines, line, rule, table)
        printed = rule_variables(lines, line, table) | {name: c["value"] for name, c in found.items()}
        for names in loop_bindings(path, lines, line, rule):
            named = interpolate(rule, names, path, line)
            entry_text = interpolate(head, names | printed, path, line)
            entry_text = strip_rule_prefix(entry_text, named)
            entry = make_entry(named, value, entry_text, f"{source_name(path, decks)}:{line}", layer_re)
            if found:
                entry["conditions"] = {c["name"]: {"value": c["value"], "source": c["source"]}
                                       for c in found.values()}
            entries.append(entry)
    return entries


# WIDTH AND RUN CONDITIONS
# The deck's message may print a condition other than the one it checks: M1.e halves M1_e_w to size the
# layer down and up, and prints the half. Each condition is therefore taken from the computation.

def condition_uses(variable):
    name = re.escape(variable)
    return (
        # sized down and up by the half: a line wider than twice the half survives
        (re.compile(rf"\.sized\(\s*-\s*(?:1\s*\*\s*)?{name}\.um\s*\)\.sized\(\s*{name}\.um\s*\)"),
         "wider", 2.0),
        (re.compile(rf"projection_limits\(\s*{name}\.um\s*\+\s*0\.001\.um\s*,\s*nil\s*\)"), "run", 1.0),
        (re.compile(rf"with_length\(\s*{name}\.um\s*(?:\+\s*0\.001\.um\s*)?,\s*nil\s*\)"), "length", 1.0),
    )


def conditions(path, lines, line, rule, table):
    """Variable -> condition for each drc_rules key other than the value that the rule's block reads.

    The block runs from the line after the previous output up to this one. A key that the block reads in
    a way not listed in condition_uses stops the run, since its meaning would be a guess.
    """
    start = line - 1
    while start > 0 and ".output(" not in lines[start - 1]:
        start -= 1
    block = "\n".join(lines[start:line - 1])
    found = {}
    for offset, text in enumerate(lines[start:line - 1]):
        if "drc_rules[" not in text or re.match(r"^\s*\w+_value\s*=", text):
            continue
        where = f"{path}:{start + offset + 1}"
        match = RULES_ASSIGN_RE.match(text)
        if not match or match.group(4) != ".to_f":
            raise Stop(f"{where}: {rule}: cannot read this drc_rules assignment")
        variable, key = match.group(1), match.group(3)
        if key not in table:
            raise Stop(f"{where}: drc_rules key {key!r} is in neither JSON table")
        raw, table_path, table_line = table[key]
        amount = scaled(number(raw, f"{where}: {key} ({table_path}:{table_line})"), match)
        uses = [(name, factor) for pattern, name, factor in condition_uses(variable) if pattern.search(block)]
        if len(uses) != 1:
            raise Stop(f"{where}: {rule}: cannot read how the deck uses {key} ({variable})")
        name, factor = uses[0]
        found[variable] = {"name": name, "value": round(amount * factor, 6), "source": key}
    return found


def strip_rule_prefix(text, rule):
    """'5.14. Cnt.a : Min. and max. Cont width' -> 'Min. and max. Cont width'."""
    prefix = re.compile(r"^(?:[\d.]+\s*)?" + re.escape(rule) + r"\s*:?\s*", re.IGNORECASE)
    while prefix.match(text):
        text = prefix.sub("", text, count=1)
    return text


def interpolate(text, names, path, line):
    def replace(match):
        if match.group(1) not in names:
            raise Stop(f"{path}:{line}: cannot give a value to #{{{match.group(1)}}}")
        return str(names[match.group(1)])
    return re.sub(r"#\{(\w+)\}", replace, text)


def rule_variables(lines, line, table):
    """Other `x = drc_rules['KEY'].to_f / 2` values a text prints, as Ruby would print them."""
    names = {}
    for text in lines[:line]:
        match = RULES_ASSIGN_RE.match(text)
        if match and match.group(3) in table:
            try:
                value = float(table[match.group(3)][0])
            except (TypeError, ValueError):
                continue
            value = scaled(value, match)
            names[match.group(1)] = int(value) if match.group(4) == ".to_i" else round(value, 6)
    return names


def scaled(value, match):
    """value with the `/ N` or `* N` that ends a RULES_ASSIGN_RE match applied."""
    if match.group(5) == "/":
        return value / float(match.group(6))
    if match.group(5) == "*":
        return value * float(match.group(6))
    return value


# LOOPS THAT NAME RULES (M#{met_no}.a, Seal.b_#{seal_b_lay}, Pad.fR_#{met_abbrev})

def loop_bindings(path, lines, line, rule):
    """One name -> value dict per pass of the loop that the output's rule name depends on."""
    wanted = set(re.findall(r"#\{(\w+)\}", rule))
    if not wanted:
        return [{}]
    indent = len(lines[line - 1]) - len(lines[line - 1].lstrip())
    for header_line in range(line - 1, 0, -1):
        loop = LOOP_RE.match(lines[header_line - 1])
        if loop and len(loop.group(1)) < indent:
            break
    else:
        raise Stop(f"{path}:{line}: {rule}: no loop above gives {', '.join(sorted(wanted))}")
    lists = [loop.group(2)] + [name.strip() for name in (loop.group(3) or "").split(",") if name.strip()]
    columns = [list_literal(path, lines, header_line, name) for name in lists]
    params = loop.group(5)
    index_name = None
    if loop.group(4) == "each_with_index":
        params, index_name = params.rsplit(",", 1)
        index_name = index_name.strip()
    params = [name.strip() for name in params.strip().strip("()").split(",")]
    body = lines[header_line:line]
    passes = []
    for index, items in enumerate(zip(*columns)):
        if len(items) == 1 and len(params) > 1:
            items = items[0] if isinstance(items[0], tuple) else (items[0],)
        names = dict(zip(params, items))
        if index_name:
            names.update(counters(path, lines, header_line, body, index_name, index))
        missing = [name for name in wanted if not isinstance(names.get(name), (str, int))]
        if missing:
            raise Stop(f"{path}:{header_line}: {rule}: cannot give a value to {', '.join(missing)}")
        passes.append(names)
    return passes


def counters(path, lines, header_line, body, index_name, index):
    """Counters such as `met_no = index + metal_start_index` inside the loop, at this pass."""
    names = {}
    for text in body:
        match = re.match(rf"^\s*(\w+)\s*=\s*(?:{index_name}\s*\+\s*(\w+)|(\w+)\s*\+\s*{index_name})\s*$", text)
        if match:
            start = match.group(2) or match.group(3)
            names[match.group(1)] = index + (int(start) if start.isdigit()
                                             else int(assigned_literal(path, lines, header_line, start)))
    return names


def assigned_literal(path, lines, before_line, name):
    for line_no in range(before_line - 1, 0, -1):
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(.*)$", lines[line_no - 1])
        if match:
            text = match.group(1)
            while text.count("[") > text.count("]") and line_no < len(lines):
                text += " " + lines[line_no]
                line_no += 1
            return text.strip()
    raise Stop(f"{path}:{before_line}: no assignment of {name} above")


def list_literal(path, lines, before_line, name):
    """A Ruby list literal such as [a, 'M1', [b, 'M2']] or %w[metal1 metal2], with bare names as None."""
    text = assigned_literal(path, lines, before_line, name)
    words = re.match(r"^%w\[(.*)\]$", text)
    if words:
        return words.group(1).split()
    if not text.startswith("["):
        raise Stop(f"{path}:{before_line}: cannot read the list {name}")
    value, _ = parse_list(text, 0)
    return list(value)


def parse_list(text, at):
    items, token = [], ""
    at += 1
    while at < len(text):
        char = text[at]
        if char == "[":
            item, at = parse_list(text, at)
            items.append(item)
            token = None
        elif char in ",]":
            if token and token.strip():
                items.append(ruby_item(token.strip()))
            token = ""
            if char == "]":
                return tuple(items), at
        elif token is not None:
            token += char
        at += 1
    return tuple(items), at


def ruby_item(token):
    quoted = re.match(r"^(['\"])(.*)\1$", token)
    return quoted.group(2) if quoted else None


# MERGING

def merge(entries):
    merged = {}
    for entry in entries:
        rule = entry["rule"]
        if rule not in merged:
            merged[rule] = entry
            continue
        kept = merged[rule]
        both = kept["sources"] + entry["sources"]
        if bound_of(kept) != bound_of(entry):
            raise Stop(f"{rule}: rule_decks/{kept['sources'][0]} gives a {kept['kind']} rule,"
                       f" rule_decks/{entry['sources'][0]} a {entry['kind']} rule")
        if bound_of(kept) == "min":
            if entry["value"] > kept["value"]:
                kept, merged[rule] = entry, entry
        elif kept["value"] != entry["value"]:
            raise Stop(f"{rule}: rule_decks/{kept['sources'][0]} gives {kept['value']:g},"
                       f" rule_decks/{entry['sources'][0]} gives {entry['value']:g}")
        kept["sources"] = both
    return [merged[rule] for rule in sorted(merged)]


# LOADER

class Rules:
    """Rule name -> value, read from a rules.json. A name that it does not hold stops the run."""

    def __init__(self, path, entries):
        self.path = path
        self.entries = {entry["rule"]: entry for entry in entries}

    def __getitem__(self, rule):
        return self.entry(rule)["value"]

    def __contains__(self, rule):
        return rule in self.entries

    def __iter__(self):
        return iter(self.entries)

    def __len__(self):
        return len(self.entries)

    def entry(self, rule):
        if rule not in self.entries:
            raise Stop(f"{self.path}: no rule {rule!r} (the kit's DRC sources do not give it)")
        return self.entries[rule]

    @property
    def grid(self):
        return self["grid"]


def load(path):
    path = Path(path)
    if not path.exists():
        raise Stop(f"{path}: no such file")
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise Stop(f"{path}:{error.lineno}: not JSON: {error.msg}")
    return Rules(path, document["rules"])
