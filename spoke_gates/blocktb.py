# Pipeline stage testbench runner

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "block", "tb_pipeline_stage.v")
TOP = "tb_pipeline_stage"
TOKENS = 20
SEED = 1
LIMIT_NS = 2000

# Bits 0 to 2 feed the majority and every bit feeds the completion tree, so
# each late case holds one bit back a whole handshake. The slow consumer
# offers ki well after the producer has moved, so that a stage which ignores
# ki shows.
CONSUMER_PS = 500
SLOW_CONSUMER_PS = 5500
CASES = {
    "tokens": {"late": -1, "consumer_ps": CONSUMER_PS},
    "slow_consumer": {"late": -1, "consumer_ps": SLOW_CONSUMER_PS},
    **{f"late_bit{bit}": {"late": bit, "consumer_ps": CONSUMER_PS} for bit in range(4)},
}

# Icarus drops these parts of the kit's specify blocks and says so on every
# flip-flop and mux; the stage's kit cells have plain path delays only.
KIT_NOTICES = (
    re.compile(r"^(?P<path>\S+):\d+: sorry: ifnone with an edge-sensitive path is not supported\.$"),
    re.compile(r"^(?P<path>\S+):\d+: warning: Timing checks are not supported\."
               r"( Delayed reference and data signals become copies of the original reference and data signals\.)?$"),
)
FINISH = re.compile(r"^(?P<path>\S+):\d+: \$finish called at (?P<ps>\d+) \(1ps\)$")
PASS = re.compile(r"^tb: PASS: (?P<tokens>\d+) tokens, 0 errors$")
PROGRESS = (
    re.compile(r"^tb: cleared at \d+\.\d{3} ns$"),
    re.compile(r"^tb: token \d+ word [01]{4} majority [01] g [01] at \d+\.\d{3} ns$"),
    re.compile(r"^tb: handshake \d+\.\d{3} ns over \d+ tokens, bit [0-3] late by that much from now$"),
    re.compile(r"^tb: g needed late bit [1-3] in \d+ of \d+ tokens$"),
)


# The watchdog ends a run that loops within one simulated time step. The kit's
# cell models have no delay, so a loop through kit cells never lets simulated
# time move on, and the testbench's limit of simulated time never comes. It is
# the VPI module built from block/spk_watchdog.c, which counts each net's value
# changes in one time step and fails the run when one count passes WATCH_LIMIT.
# It is written in C because a Verilog process per net that read the time at
# each change doubled the time vvp spent on the stage's events.
# A netlist without a loop changes a net in one time step only as often as
# events reach it along different paths, and in the six cases no net of either
# netlist changes more than once in one time step (each case passes with a
# limit of 1). The limit leaves room for the glitches of a deeper block, and
# the loop of one kit cell in the zero-delay fault passes it in a run of about
# 20 ms of wall time.
WATCH_LIMIT = 1000
WATCHDOG = "spk_watchdog"
WATCHDOG_FOLDER = os.path.join(ROOT, "build", "vpi")
WATCH_FILE = "watch.txt"
WATCH_LINE = re.compile(r"^tb: watchdog: (?P<nets>\d+) nets, limit (?P<limit>\d+) changes of one net in one time step$")
DUT = f"{TOP}.dut"
STAGE = "spk_pipeline_stage"


class BenchError(RuntimeError):
    pass


# nets of the netlist under test
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|\S")
DIRECTIONS = ("input", "output", "inout")
NET_TYPES = ("wire", "tri", "wand", "wor", "supply0", "supply1", "reg", "logic")


def _identifier(token):
    return bool(re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", token))


def _name(token):
    """The name of an identifier without the backslash of an escaped one."""
    return token[1:] if token.startswith("\\") else token


def _reference(name):
    """How Verilog names the net: plainly, or escaped and ended by a space."""
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    if "/*" in text:
        raise BenchError("a comment is not closed")
    return TOKEN.findall(text)


def _statements(tokens, path):
    """Split the tokens of a module body at the semicolons."""
    statements, current = [], []
    for token in tokens:
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise BenchError(f"{path}: {' '.join(current)}: no semicolon")
    return statements


def _range(tokens, at, path):
    """A range [msb:lsb] at tokens[at], as (bits, next index), or (None, at) without one."""
    if at < len(tokens) and tokens[at] == "[":
        part = tokens[at:at + 5]
        if len(part) < 5 or not (part[1].isdigit() and part[2] == ":" and part[3].isdigit() and part[4] == "]"):
            raise BenchError(f"{path}: range {' '.join(part)} not understood")
        msb, lsb = int(part[1]), int(part[3])
        step = -1 if msb >= lsb else 1
        return list(range(msb, lsb + step, step)), at + 5
    return None, at


def _declare(declared, order, name, bits, path):
    if name in declared:
        if declared[name] is not None and bits is not None and declared[name] != bits:
            raise BenchError(f"{path}: {name} declared twice with different ranges")
        if declared[name] is None:
            declared[name] = bits
        return
    declared[name] = bits
    order.append(name)


def _declaration(tokens, declared, order, path):
    """Read one declaration: a direction or net type, an optional range and names."""
    at = 1
    if tokens[0] in DIRECTIONS and at < len(tokens) and tokens[at] in NET_TYPES:
        at += 1
    bits, at = _range(tokens, at, path)
    names = tokens[at:]
    if not names or len(names) % 2 == 0 or any(token != "," for token in names[1::2]) \
            or not all(_identifier(token) for token in names[0::2]):
        raise BenchError(f"{path}: declaration {' '.join(tokens)} not understood")
    for token in names[0::2]:
        _declare(declared, order, _name(token), bits, path)
    return [_name(token) for token in names[0::2]]


def _split(tokens):
    """Split tokens at the commas outside parentheses, or raise BenchError on unbalanced ones."""
    parts, current, depth = [], [], 0
    for token in tokens:
        if token == "," and depth == 0:
            parts.append(current)
            current = []
            continue
        depth += {"(": 1, ")": -1}.get(token, 0)
        if depth < 0:
            raise BenchError(f"unbalanced parentheses in {' '.join(tokens)}")
        current.append(token)
    if depth:
        raise BenchError(f"unbalanced parentheses in {' '.join(tokens)}")
    parts.append(current)
    return parts


def _connection(tokens, path, statement):
    """The net that one connection names, as (name, bit or None), or None for none or a constant."""
    if not tokens or (len(tokens) == 1 and re.fullmatch(r"\d*'.*|\d+", tokens[0])):
        return None
    if len(tokens) == 1 and _identifier(tokens[0]):
        return _name(tokens[0]), None
    if len(tokens) == 4 and _identifier(tokens[0]) and tokens[1] == "[" and tokens[2].isdigit() and tokens[3] == "]":
        return _name(tokens[0]), int(tokens[2])
    raise BenchError(f"{path}: connection {' '.join(tokens)} of {' '.join(statement[:2])} not understood")


def _assignments(tokens, path):
    """The nets of a continuous assignment of nets or constants to nets, or raise BenchError."""
    nets = []
    for part in _split(tokens[1:]):
        if part.count("=") != 1:
            raise BenchError(f"{path}: assignment {' '.join(part) or '(empty)'} not understood")
        at = part.index("=")
        for side in (part[:at], part[at + 1:]):
            if not side:
                raise BenchError(f"{path}: assignment {' '.join(part)} not understood")
            net = _connection(side, path, tokens)
            if net:
                nets.append(net)
    return nets


def _instance(tokens, path):
    """The nets that one instance connects, or raise BenchError on an unknown form."""
    if len(tokens) < 4 or not _identifier(tokens[0]):
        raise BenchError(f"{path}: statement {' '.join(tokens)} not understood")
    at = 1
    if tokens[at] == "#":
        depth, at = 0, at + 1
        while at < len(tokens):
            depth += {"(": 1, ")": -1}.get(tokens[at], 0)
            at += 1
            if depth == 0:
                break
    if at < len(tokens) and _identifier(tokens[at]):
        at += 1
    if at >= len(tokens) or tokens[at] != "(" or tokens[-1] != ")":
        raise BenchError(f"{path}: statement {' '.join(tokens)} not understood")
    try:
        parts = _split(tokens[at + 1:-1])
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    nets = []
    for part in parts:
        if part and part[0] == ".":
            if len(part) < 4 or not _identifier(part[1]) or part[2] != "(" or part[-1] != ")":
                raise BenchError(f"{path}: connection {' '.join(part)} of {' '.join(tokens[:2])} not understood")
            part = part[3:-1]
        net = _connection(part, path, tokens)
        if net:
            nets.append(net)
    return nets


def stage_nets(netlist, module=STAGE):
    """Every one-bit net of the module in netlist, as (name, Verilog name of its net, bit or None) in file order.

    The nets are the module's ports and declared nets, each bit of a range on
    its own, and the nets that an instance or an assignment uses without a
    declaration. Raise BenchError on a missing file or module and on any
    statement that is not understood.
    """
    if not os.path.isfile(netlist):
        raise BenchError(f"{netlist}: missing")
    with open(netlist) as stream:
        tokens = _tokens(stream.read())
    starts = [at for at in range(len(tokens) - 1) if tokens[at] == "module" and _name(tokens[at + 1]) == module]
    if len(starts) != 1:
        raise BenchError(f"{netlist}: {len(starts)} modules named {module}, not one")
    start = starts[0]
    try:
        end = tokens.index("endmodule", start)
    except ValueError:
        raise BenchError(f"{netlist}: {module} has no endmodule") from None
    body = tokens[start + 2:end]
    declared, order = {}, []

    # the header: port names declared in the body, or port declarations
    if body[:1] == ["#"]:
        raise BenchError(f"{netlist}: {module} has parameters, which a netlist does not")
    named = []
    if body[:1] == ["("]:
        if ")" not in body or body[body.index(")") + 1:body.index(")") + 2] != [";"]:
            raise BenchError(f"{netlist}: header of {module} not understood")
        close = body.index(")")
        header, body = body[1:close], body[close + 2:]
        items = _split(header) if header else []
        declarations = any(item[:1] and item[0] in DIRECTIONS for item in items)
        last = None
        for item in items:
            if item[:1] and item[0] in DIRECTIONS:
                _declaration(item, declared, order, netlist)
                last = item[:-1]
            elif len(item) == 1 and _identifier(item[0]) and (last or not declarations):
                if declarations:
                    _declaration(last + item, declared, order, netlist)
                else:
                    named.append(_name(item[0]))
                    _declare(declared, order, _name(item[0]), None, netlist)
            else:
                raise BenchError(f"{netlist}: port {' '.join(item) or '(empty)'} of {module} not understood")
    elif body[:1] == [";"]:
        body = body[1:]
    else:
        raise BenchError(f"{netlist}: header of {module} not understood")

    connected = []
    directed = set()
    for statement in _statements(body, netlist):
        if not statement:
            continue
        if statement[0] in DIRECTIONS + NET_TYPES:
            names = _declaration(statement, declared, order, netlist)
            if statement[0] in DIRECTIONS:
                directed.update(names)
        elif statement[0] == "assign":
            connected.extend(_assignments(statement, netlist))
        else:
            connected.extend(_instance(statement, netlist))
    for name in named:
        if name not in directed:
            raise BenchError(f"{netlist}: port {name} of {module} has no direction")
    for name, bit in connected:
        if name not in declared:
            if bit is not None:
                raise BenchError(f"{netlist}: {name}[{bit}] is connected but never declared")
            _declare(declared, order, name, None, netlist)
        elif bit is not None and (declared[name] is None or bit not in declared[name]):
            raise BenchError(f"{netlist}: {name}[{bit}] is outside the range of {name}")
    nets = []
    for name in order:
        bits = declared[name]
        if bits is None:
            nets.append((name, _reference(name), None))
        elif len(bits) == 1:
            # vvp gives a one-bit vector no bits, so it is watched as a net
            nets.append((f"{name}[{bits[0]}]", _reference(name), None))
        else:
            nets.extend((f"{name}[{bit}]", _reference(name), bit) for bit in sorted(bits))
    if not nets:
        raise BenchError(f"{netlist}: {module} has no nets")
    return nets


def watch_list(nets):
    """The lines of the watchdog's net file: printed name, Verilog name of the net or vector, bit or -1."""
    lines = []
    for name, reference, bit in nets:
        if "\t" in name or "\t" in reference:
            raise BenchError(f"net {name} holds a tab")
        lines.append(f"{name}\t{DUT}.{reference}\t{-1 if bit is None else bit}")
    return "\n".join(lines) + "\n"


def watchdog_module(folder=WATCHDOG_FOLDER):
    """The folder that holds the built watchdog module, or raise BenchError."""
    if not os.path.isfile(os.path.join(folder, WATCHDOG + ".vpi")):
        raise BenchError(f"{os.path.join(folder, WATCHDOG + '.vpi')}: missing, run make")
    return folder


def kit_models():
    """The kit's standard cell and primitive models, or raise BenchError."""
    root = os.environ.get("PDK_ROOT")
    kit = os.environ.get("PDK")
    if not root or not kit:
        raise BenchError("PDK_ROOT and PDK must be set")
    folder = os.path.join(root, kit, "libs.ref", "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, "sg13g2_stdcell.v"), os.path.join(folder, "sg13g2_udp.v")]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing")
    return paths


def library_models(folder):
    """Every library cell model in folder, or raise BenchError."""
    if not os.path.isdir(folder):
        raise BenchError(f"{folder}: missing")
    paths = sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".v"))
    if not paths:
        raise BenchError(f"{folder}: no cell models")
    return paths


def compile_bench(netlist, models, work, testbench=TESTBENCH):
    """Compile the testbench, the netlist and the models into work/tb.vvp, and list the nets to watch."""
    if not os.path.isfile(netlist):
        raise BenchError(f"{netlist}: missing")
    if not os.path.isfile(testbench):
        raise BenchError(f"{testbench}: missing")
    kit = kit_models()
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "tb.vvp")
    if os.path.exists(image):
        os.remove(image)
    with open(os.path.join(work, WATCH_FILE), "w") as stream:
        stream.write(watch_list(stage_nets(netlist)))
    command = ["iverilog", "-g2012", "-gspecify", "-s", TOP, "-o", image,
               testbench, netlist, *library_models(models), *kit]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog does not run: {error}") from None
    for line in (result.stdout + result.stderr).splitlines():
        paths = {match.group("path") for match in (notice.match(line) for notice in KIT_NOTICES) if match}
        if not paths & set(kit):
            raise BenchError(f"iverilog: {line}")
    if result.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"iverilog failed with status {result.returncode}")
    return image


def run_case(image, case, work, tokens=TOKENS, seed=SEED, limit_ns=LIMIT_NS, watch_limit=WATCH_LIMIT,
             watchdog=WATCHDOG_FOLDER):
    """Run one case in its own folder, watched by the watchdog, and return its output, or raise BenchError."""
    if case not in CASES:
        raise BenchError(f"unknown case {case}")
    watch = os.path.join(os.path.dirname(os.path.abspath(image)), WATCH_FILE)
    if not os.path.isfile(watch):
        raise BenchError(f"{watch}: missing")
    folder = os.path.join(work, case)
    os.makedirs(folder, exist_ok=True)
    settings = CASES[case]
    command = ["vvp", "-n", "-M", os.path.abspath(watchdog_module(watchdog)), "-m", WATCHDOG,
               os.path.abspath(image), f"+watch={watch}", f"+watch_limit={watch_limit}",
               f"+tokens={tokens}", f"+seed={seed}", f"+limit_ns={limit_ns}", f"+late={settings['late']}",
               f"+consumer_ps={settings['consumer_ps']}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise BenchError(f"vvp does not run: {error}") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "vvp.out"), "w") as stream:
        stream.write(output)
    return result.returncode, output.splitlines()


def case_line(case, tokens=TOKENS, seed=SEED, limit_ns=LIMIT_NS):
    """The line with which the testbench must echo the case it was given."""
    settings = CASES[case]
    return (f"tb: case tokens {tokens} seed {seed} late bit {settings['late']} "
            f"consumer {settings['consumer_ps']} ps limit {limit_ns} ns")


def judge(status, lines, case, tokens=TOKENS, seed=SEED, limit_ns=LIMIT_NS, watch_limit=WATCH_LIMIT):
    """The number of tokens passed, or raise BenchError on any failure or unknown line."""
    if status != 0:
        raise BenchError(f"vvp failed with status {status}")
    if lines and lines[0].startswith("tb: FAIL"):
        raise BenchError(lines[0])
    watching = WATCH_LINE.match(lines[0]) if lines else None
    if not watching or int(watching.group("limit")) != watch_limit:
        raise BenchError(f"the watchdog did not start with a limit of {watch_limit}: "
                         f"{lines[0] if lines else 'no output'}")
    if len(lines) < 2 or lines[1] != case_line(case, tokens, seed, limit_ns):
        raise BenchError(f"the run did not echo its case: {lines[1] if len(lines) > 1 else 'no output'}")
    passed = None
    finished = False
    for line in lines[2:]:
        if line.startswith("tb: ERROR") or line.startswith("tb: FAIL"):
            raise BenchError(line)
        match = PASS.match(line)
        if match:
            if passed is not None:
                raise BenchError("two PASS lines")
            passed = int(match.group("tokens"))
        elif FINISH.match(line):
            finished = True
        elif not any(pattern.match(line) for pattern in PROGRESS):
            raise BenchError(f"unknown line: {line}")
    if passed is None:
        raise BenchError("no PASS line")
    if not finished:
        raise BenchError("the run did not finish")
    if passed != tokens:
        raise BenchError(f"{passed} of {tokens} tokens passed")
    return passed


def run(netlist, models, work, cases=tuple(CASES), watch_limit=WATCH_LIMIT):
    """Run each case on one netlist and return a dictionary of case to failure or None."""
    image = compile_bench(netlist, models, work)
    failures = {}
    for case in cases:
        status, lines = run_case(image, case, work, watch_limit=watch_limit)
        try:
            judge(status, lines, case, watch_limit=watch_limit)
            failures[case] = None
        except BenchError as error:
            failures[case] = str(error)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spoke_gates.blocktb")
    parser.add_argument("--netlist", required=True, help="structural or routed Verilog of spk_pipeline_stage")
    parser.add_argument("--models", required=True, help="folder of the library's cell models")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="default: every case")
    args = parser.parse_args(argv)

    cases = args.case or list(CASES)
    print(f"blocktb: {args.netlist}: {TOKENS} tokens, seed {SEED}, cases {' '.join(cases)}", flush=True)
    try:
        failures = run(args.netlist, args.models, args.work, cases)
    except BenchError as error:
        print(f"blocktb: FAIL: {error}")
        return 1
    for case, failure in failures.items():
        print(f"blocktb: {case}: {'PASS' if failure is None else 'FAIL: ' + failure}")
    failed = [case for case, failure in failures.items() if failure is not None]
    if failed:
        print(f"blocktb: FAIL: {len(failed)} of {len(cases)} cases")
        return 1
    print(f"blocktb: PASS: {len(cases)} of {len(cases)} cases")
    return 0


if __name__ == "__main__":
    sys.exit(main())
