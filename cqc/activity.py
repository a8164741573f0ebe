# ----------------------------------------------------------------------------
# activity.py   Switching activity of RTL signals from a VCD window
# ----------------------------------------------------------------------------
import re
from pathlib import Path

SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
KINDS = ("reg", "wire", "logic")


class ActivityError(RuntimeError):
    pass


def _extend(value, width):
    pad = value[0] if value[0] in "xz" else "0"
    return (pad * (width - len(value)) + value)[-width:]


def read_window(path, scope):
    """Transitions per second and duty of every bit below scope over the dumped window.

    The window runs from the VCD's first $dumpon to the $dumpoff after it.
    Names are the scope path below scope joined by dots, bits as name[i].
    """
    path = Path(path)
    if not path.is_file():
        raise ActivityError(f"{path} is missing")
    tokens = iter(path.read_text().split())
    unit = None
    stack = []
    bits = {}
    for token in tokens:
        if token == "$timescale":
            text = ""
            for token in tokens:
                if token == "$end":
                    break
                text += token
            found = re.fullmatch(r"(\d+)(s|ms|us|ns|ps|fs)", text)
            if not found:
                raise ActivityError(f"{path}: timescale {text!r} cannot be read")
            unit = int(found.group(1)) * SCALE[found.group(2)]
        elif token == "$scope":
            next(tokens)
            stack.append(next(tokens))
        elif token == "$upscope":
            stack.pop()
        elif token == "$var":
            kind, width, code, name = next(tokens), int(next(tokens)), next(tokens), next(tokens)
            token = next(tokens)
            if token != "$end":
                name += token
                next(tokens)
            here = ".".join(stack)
            if kind not in KINDS or not (here == scope or here.startswith(scope + ".")):
                continue
            base = ".".join(stack[len(scope.split(".")):] + [re.sub(r"\[.*\]$", "", name)])
            found = re.search(r"\[(\d+):(\d+)\]$", name)
            if width == 1:
                names = [base if not found else f"{base}[{found.group(1)}]"]
            else:
                high, low = (int(found.group(1)), int(found.group(2))) if found else (width - 1, 0)
                step = -1 if high >= low else 1
                names = [f"{base}[{i}]" for i in range(high, low + step, step)]
            bits.setdefault(code, []).append(names)
        elif token == "$enddefinitions":
            next(tokens)
            break
    if unit is None:
        raise ActivityError(f"{path}: no $timescale")
    if not bits:
        raise ActivityError(f"{path}: no signal under {scope}")

    widths = {code: len(groups[0]) for code, groups in bits.items()}
    value = {}
    counts = {}
    high = {}
    since = {}
    now = 0
    start = end = None
    dumping = False

    def change(code, new):
        old = value.get(code)
        value[code] = new
        if not dumping or old is None:
            return
        for i, (a, b) in enumerate(zip(old, new)):
            if a == "1":
                high[code][i] += now - since[code][i]
            since[code][i] = now
            if a != b and a in "01" and b in "01":
                counts[code][i] += 1

    for token in tokens:
        if token.startswith("#"):
            now = int(token[1:])
        elif token == "$dumpon":
            if start is not None:
                break
            start, dumping = now, True
            for code, width in widths.items():
                counts[code] = [0] * width
                high[code] = [0] * width
                since[code] = [now] * width
            value.clear()
        elif token == "$dumpoff":
            if dumping:
                end = now
                for code in widths:
                    if code in value:
                        change(code, value[code])
                break
        elif token == "$end":
            continue
        elif token[0] in "bB":
            code = next(tokens)
            if code in widths:
                change(code, _extend(token[1:].lower(), widths[code]))
        elif token[0] in "rR":
            next(tokens)
        elif token[0] in "01xXzZ" and len(token) > 1:
            code = token[1:]
            if code in widths:
                change(code, token[0].lower())
    if start is None or end is None or end <= start:
        raise ActivityError(f"{path}: no closed $dumpon ... $dumpoff window")

    seconds = (end - start) * unit
    activity = {}
    for code, groups in bits.items():
        for names in groups:
            for i, name in enumerate(names):
                activity[name] = (counts[code][i] / seconds, high[code][i] / (end - start))
    return activity, seconds


def write_table(activity, path):
    with open(path, "w") as out:
        for name in sorted(activity):
            density, duty = activity[name]
            out.write(f"{name} {density * 1e-9:.9g} {duty:.6f}\n")
