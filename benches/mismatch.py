import hashlib
import math
import os
import re
import resource
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REFERENCE_LENGTH = 20e-9      # vtsigma is given for one fin at this length
WORKERS = 4                   # seeds run at once when GAZFA_WORKERS is not set
NICENESS = 5                  # added to the bench's own, for the seed runs
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", re.IGNORECASE)


class MismatchError(RuntimeError):
    pass


# NAMES AND DRAWS
def seed_names(prefix, count):
    return [f"{prefix}-{number:02d}" for number in range(1, count + 1)]


def seed_number(name):
    """The number at the end of a seed name (7 for spacing-07), printed as the seed of a figure."""
    found = re.search(r"-(\d+)$", name)
    if not found:
        raise MismatchError(f"seed name {name!r} does not end in -NUMBER")
    return int(found.group(1))


def standard_normal(seed, device):
    """One draw of N(0, 1) for a device path under a seed name.

    The draw comes from a SHA-256 of the two names, so it is the same on every machine, in any
    order of the devices, and however many other devices the netlist holds."""
    digest = hashlib.sha256(f"{seed}/{device.lower()}".encode()).digest()
    uniform = ((int.from_bytes(digest[:8], "big") >> 11) + 0.5) / 2**53
    return statistics.NormalDist().inv_cdf(uniform)


def device_sigma(vtsigma, fins, length):
    return vtsigma / math.sqrt(fins * length / REFERENCE_LENGTH)


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise MismatchError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def vtsigma_from_environment():
    text = os.environ.get("SIGNOFF_VTSIGMA")
    if text is None:
        raise MismatchError("SIGNOFF_VTSIGMA is not set; the corner gives no mismatch sigma")
    value = number(text)
    if not value > 0:
        raise MismatchError(f"SIGNOFF_VTSIGMA is {text}, not a positive sigma")
    return value


# NETLIST
def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, and 'a = b' closed up."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("*"):
            continue
        line = re.sub(r"\s[;$].*", "", " " + raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with no line before it: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def parameters(tokens):
    return {key.lower(): value for key, _, value in (token.partition("=") for token in tokens if "=" in token)}


def reference(tokens):
    """Last token that is not a parameter: the subcircuit of an X line, the model of a device line."""
    names = [token for token in tokens[1:] if "=" not in token]
    if not names:
        raise MismatchError(f"no subcircuit or model on the line {' '.join(tokens)}")
    return names[-1]


def read_library(texts):
    """Subcircuits of the netlist texts by lower-case name, and the lines that stand outside them."""
    library, loose = {}, []
    for text in texts:
        current = None
        for line in logical_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                if current is not None:
                    raise MismatchError(f"subcircuit {line.split()[1]} is defined inside {current['name']}")
                tokens = line.split()
                if len(tokens) < 2:
                    raise MismatchError("a .subckt line without a name")
                current = {"name": tokens[1], "header": " ".join(tokens[2:]), "body": []}
            elif word == ".ends":
                if current is None:
                    raise MismatchError(".ends with no open subcircuit")
                if current["name"].lower() in library:
                    raise MismatchError(f"subcircuit {current['name']} is defined twice")
                library[current["name"].lower()] = current
                current = None
            elif current is not None:
                current["body"].append(line)
            elif word[0] in "nmx":
                raise MismatchError(f"element outside any subcircuit in the netlist: {line}")
            else:
                loose.append(line)
        if current is not None:
            raise MismatchError(f"subcircuit {current['name']} has no .ends")
    return library, loose


def model_names(header_text):
    """Models that the header's included model files define."""
    names = set()
    for line in header_text.splitlines():
        found = INCLUDE.match(line)
        if found:
            path = Path(found.group(1))
            if not path.is_file():
                raise MismatchError(f"the header includes {path}, which is missing")
            names |= {match.lower() for match in
                      re.findall(r"(?im)^\s*\.model\s+(\S+)", path.read_text(errors="replace"))}
    if not names:
        raise MismatchError("the header defines no device model")
    return names


# DRAWN COPIES
class Drawing:
    """Uniquified copies of the subcircuits reached from the deck, each device with its own offset."""

    def __init__(self, library, models, vtsigma, seed):
        self.library, self.models, self.vtsigma, self.seed = library, models, vtsigma, seed
        self.definitions, self.devices, self.names = [], [], {}

    def instance(self, tokens, path):
        """The X line with its subcircuit replaced by the copy drawn for this path."""
        name = reference(tokens)
        if name.lower() not in self.library:
            raise MismatchError(f"{'.'.join(path)}: subcircuit {name} is not defined")
        copy = self.expand(self.library[name.lower()], path)
        index = len(tokens) - 1 - tokens[::-1].index(name)
        return " ".join(tokens[:index] + [copy] + tokens[index + 1:])

    def expand(self, subcircuit, path):
        copy = f"{subcircuit['name']}__{'_'.join(path)}"
        if copy.lower() in self.names:
            raise MismatchError(f"instance paths {self.names[copy.lower()]} and {'.'.join(path)} give one copy name")
        self.names[copy.lower()] = ".".join(path)
        lines = [f".subckt {copy} {subcircuit['header']}".rstrip()]
        for line in subcircuit["body"]:
            tokens = line.split()
            kind = tokens[0][0].lower()
            if kind == "x":
                lines.append(self.instance(tokens, path + [tokens[0]]))
            elif kind in "nm":
                lines.append(self.device(tokens, path))
            else:
                lines.append(line)
        lines.append(f".ends {copy}")
        self.definitions.append("\n".join(lines))
        return copy

    def device(self, tokens, path):
        where = ".".join(path + [tokens[0]])
        model = reference(tokens)
        if model.lower() not in self.models:
            raise MismatchError(f"{where}: model {model} is not defined by the header")
        given = parameters(tokens)
        if "delvtrand" in given:
            raise MismatchError(f"{where} already carries delvtrand")
        if "m" in given:
            raise MismatchError(f"{where}: a multiplied device would share one offset among its copies")
        try:
            fins, length = number(given["nfin"]), number(given["l"])
        except KeyError as missing:
            raise MismatchError(f"{where} gives no {missing.args[0]}") from None
        except MismatchError as failure:
            raise MismatchError(f"{where}: {failure}") from None
        if not (fins > 0 and length > 0):
            raise MismatchError(f"{where}: nfin and l must be positive")
        sigma = device_sigma(self.vtsigma, fins, length)
        offset = sigma * standard_normal(self.seed, where)
        self.devices.append({"path": where, "model": model.lower(), "nfin": fins, "l": length,
                             "sigma": sigma, "delvtrand": offset})
        return " ".join(tokens) + f" delvtrand={offset:.7f}"


def draw(deck, netlists, models, vtsigma, seed):
    """The deck with every IP device under its own threshold offset, and the list of devices drawn.

    netlists maps each file that the deck includes as IP to its text. Those .include lines give way
    to copies of the subcircuits, one per instance path, so that two instances of one subcircuit
    draw apart. Elements written in the deck itself (sources, wire loads, and the inverters that
    stand in for the next stage) are bench parts, not IP, and keep their nominal threshold."""
    if not vtsigma > 0:
        raise MismatchError("the mismatch sigma must be positive")
    library, loose = read_library(netlists.values())
    drawing = Drawing(library, {name.lower() for name in models}, vtsigma, seed)
    wanted = {Path(path).resolve() for path in netlists}
    found, lines, control, pending = set(), [], False, []
    raw = deck.splitlines()
    index = 0
    while index < len(raw):
        line = raw[index]
        index += 1
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        if control or index == 1:
            lines.append(line)
            continue
        include = INCLUDE.match(line)
        if include and Path(include.group(1)).resolve() in wanted:
            found.add(Path(include.group(1)).resolve())
            lines.append(f"* IP under mismatch seed {seed}: {include.group(1)}")
            pending.append(len(lines))
            continue
        if word == ".subckt":
            raise MismatchError("the deck defines a subcircuit of its own; bench parts go at its top level")
        if word.startswith("x"):
            while index < len(raw) and raw[index].lstrip().startswith("+"):
                line += " " + raw[index].lstrip()[1:]
                index += 1
            tokens = re.sub(r"\s*=\s*", "=", re.sub(r"\s[;$].*", "", " " + line)).split()
            lines.append(drawing.instance(tokens, [tokens[0]]))
            continue
        lines.append(line)
    missing = wanted - found
    if missing:
        raise MismatchError(f"the deck does not include {', '.join(sorted(map(str, missing)))}")
    if not drawing.devices:
        raise MismatchError("the deck reaches no IP device")
    block = loose + drawing.definitions
    lines[pending[0]:pending[0]] = block
    return "\n".join(lines) + "\n", drawing.devices


def draw_for_bench(deck, seed, extra=()):
    """draw() with the leaf netlist, models and sigma of the bench's environment; extra names more IP files."""
    paths = []
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise MismatchError(f"{name} is not set to a file")
        paths.append(Path(path))
    netlists = {path: Path(path).read_text(errors="replace") for path in [paths[0], *extra]}
    return draw(deck, netlists, model_names(paths[1].read_text(errors="replace")), vtsigma_from_environment(), seed)


# SEED POOL
def worker_count(default=WORKERS):
    text = os.environ.get("GAZFA_WORKERS", str(default))
    try:
        count = int(text)
    except ValueError:
        raise MismatchError(f"GAZFA_WORKERS is {text!r}, not a whole number") from None
    if count < 1:
        raise MismatchError(f"GAZFA_WORKERS is {count}; at least one worker is needed")
    return count


class SeedFailure(MismatchError):
    """One or more seeds failed. results maps each seed that passed to its result, failures each
    seed that failed to its exception."""

    def __init__(self, results, failures):
        self.results, self.failures = results, failures
        first = next(iter(failures.values()))
        super().__init__(f"{len(failures)} of {len(results) + len(failures)} seeds failed, first {first}")


def run_seeds(job, seeds, workers=None):
    """job(seed) for every seed on a pool of threads, each thread one ngspice run at a time.

    Results come back in seed order. Every seed runs even after one has failed, so the table of a
    failed bench is complete, and then SeedFailure is raised: a seed is never dropped."""
    seeds = list(seeds)
    if not seeds:
        raise MismatchError("no seed to run")
    # The seeds yield the cores to single runs that start beside them in a sign-off, since those
    # set its length and the seeds can fill whatever the others leave.
    os.nice(NICENESS)
    with ThreadPoolExecutor(max_workers=workers or worker_count()) as pool:
        futures = {seed: pool.submit(job, seed) for seed in seeds}
    failures = {seed: future.exception() for seed, future in futures.items() if future.exception() is not None}
    if failures:
        results = {seed: future.result() for seed, future in futures.items() if seed not in failures}
        raise SeedFailure(results, failures)
    return [futures[seed].result() for seed in seeds]


def children_cpu():
    """CPU seconds of every finished child process so far, ngspice runs included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def worst_seed(values, lowest=False):
    """(seed, value) of the largest value, or of the least with lowest; a tie goes to the first seed in order."""
    if not values:
        raise MismatchError("no seed values to pick from")
    pick = min if lowest else max
    seed = pick(sorted(values), key=lambda name: values[name])
    return seed, values[seed]


def sigma_range(devices):
    sigmas = [device["sigma"] for device in devices]
    return min(sigmas), max(sigmas)
