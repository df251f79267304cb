import os
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
TOP = "flash_slice"


class NetlistError(Exception):
    pass


def read_lines(path, seen=None):
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise NetlistError(f"netlist file {path} is missing")

    # JOIN CONTINUATIONS
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)

    # FOLLOW PROJECT INCLUDES
    # Kit model files are given with absolute paths and hold no project subcircuit, so only
    # relative includes are read.
    out = []
    for line in lines:
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            name = words[1].strip("'\"")
            if not os.path.isabs(name):
                out.extend(read_lines(path.parent / name, seen))
                continue
        out.append(line)
    return out


def instance_target(line):
    words = line.split()
    head = []
    for word in words[1:]:
        if "=" in word:
            break
        head.append(word)
    if len(head) < 2:
        raise NetlistError(f"cannot read the instance line: {line}")
    return head[-1].lower()


def parse_subcircuits(lines):
    subcircuits = {}
    current = None
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"subcircuit line without a name: {line}")
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1].lower()
            subcircuits[current] = []
        elif lower.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without a subcircuit")
            current = None
        elif current is not None and lower.startswith("x"):
            subcircuits[current].append(instance_target(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits


def count_devices(subcircuits, top=TOP, stack=()):
    top = top.lower()
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not in the netlist")
    if top in stack:
        raise NetlistError(f"subcircuit {top} instantiates itself")
    total = 0
    for target in subcircuits[top]:
        if target.startswith(KIT_PREFIX):
            total += 1
        elif target in subcircuits:
            total += count_devices(subcircuits, target, stack + (top,))
        else:
            raise NetlistError(f"{top} instantiates {target}, which is neither a kit device nor a subcircuit")
    return total


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        count = count_devices(parse_subcircuits(read_lines(Path(run_dir) / "run.sp")))
    except NetlistError as error:
        print(f"device count failed: {error}", file=sys.stderr)
        return 1
    print(f"slice_devices = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
