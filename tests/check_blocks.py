"""Netlist rules of the analog blocks"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gastrel.flatten import logical_lines  # noqa: E402

KIT_MODELS = {f"{k}mos_{v}" for k in "np" for v in ("lvt", "rvt", "slvt", "sram")}
ALLOWED = set("MRCX")


def check_file(path):
    """No B, E, F, G, H, S, W, T, O or A instance. Every transistor is one of the kit's models with l=20n and
    an nfin, and every subcircuit has vss as its last port.
    """
    findings = []
    for line in logical_lines(Path(path).read_text()):
        word = line.split()[0]
        low = word.lower()
        if low.startswith("."):
            if low == ".subckt":
                ports = line.split()[2:]
                ports = [p for p in ports if "=" not in p and p.lower() != "params:"]
                if not ports or ports[-1].lower() != "vss":
                    findings.append(f"{path}: subcircuit {line.split()[1]} does not end with vss")
            continue
        kind = word[0].upper()
        if kind not in ALLOWED:
            findings.append(f"{path}: '{word}' is a {kind} element; blocks hold only M, R, C and X")
        elif kind == "M":
            toks = line.split()
            model = toks[5].lower() if len(toks) > 5 else ""
            if model not in KIT_MODELS:
                findings.append(f"{path}: {word} uses model '{model}', not one of the kit's")
            if not re.search(r"\bl\s*=\s*20n\b", line, re.IGNORECASE):
                findings.append(f"{path}: {word} has no l=20n")
            if not re.search(r"\bnfin\s*=", line, re.IGNORECASE):
                findings.append(f"{path}: {word} has no nfin")
    return findings


def main(argv):
    if len(argv) != 2:
        print("usage: check_blocks.py DIR_OR_FILE", file=sys.stderr)
        return 2
    target = Path(argv[1])
    files = sorted(target.glob("*.sp")) if target.is_dir() else [target]
    if not files:
        print(f"check_blocks: no .sp file under {target}", file=sys.stderr)
        return 1
    findings = [f for p in files for f in check_file(p)]
    for f in findings:
        print(f)
    print(f"check_blocks: {len(files)} files, {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
