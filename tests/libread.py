# Liberty reader for the tests

import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.DOTALL)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, **attributes):
        return [group for group in self.groups if group.kind == kind
                and all(group.attributes.get(key) == value for key, value in attributes.items())]

    def one(self, kind, *args, **attributes):
        found = [group for group in self.find(kind, **attributes) if not args or group.args == list(args)]
        if len(found) != 1:
            raise LookupError(f"{len(found)} groups {kind} {args} {attributes} in {self.kind} {self.args}")
        return found[0]

    def values(self):
        """Rows of a table group's values as numbers."""
        return [[float(value) for value in row.split(",")] for row in self.complex["values"]]


def tokens(text):
    for match in TOKEN.finditer(text):
        token = match.group(0)
        if token.isspace() or token == "\\\n" or token.startswith("/*"):
            continue
        yield token[1:-1] if token.startswith('"') else token


def parse(text):
    stream = list(tokens(text))
    position = 0

    def group_body(group):
        nonlocal position
        while stream[position] != "}":
            name = stream[position]
            position += 1
            if stream[position] == ":":
                group.attributes[name] = stream[position + 1]
                position += 3 if stream[position + 2] == ";" else 2
                continue
            if stream[position] != "(":
                raise ValueError(f"unexpected {stream[position]!r} after {name}")
            args = []
            position += 1
            while stream[position] != ")":
                if stream[position] != ",":
                    args.append(stream[position])
                position += 1
            position += 1
            if stream[position] == "{":
                position += 1
                child = Group(name, args)
                group_body(child)
                group.groups.append(child)
            else:
                group.complex[name] = args
                if stream[position] == ";":
                    position += 1
        position += 1

    if stream[:1] != ["library"]:
        raise ValueError("not a Liberty library")
    root = Group("root", [])
    stream.append("}")
    group_body(root)
    return root.one("library")
