"""Margin runs: doubled wire loads, crossings and passives"""
import argparse
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/gastrel.toml"

# Margin cases: name -> (corner, --at settings, what it is)
MARGIN_CASES = {
    "tt_w2": ("tt", ["wscale=2"], "tt, every wire load doubled (wscale = 2)"),
    "ss_w2": ("ss", ["wscale=2"], "ss, every wire load doubled (wscale = 2)"),
    "ff_w2": ("ff", ["wscale=2"], "ff, every wire load doubled (wscale = 2)"),
}
PASSIVE_CASES = {
    "ss_rcfast": ("ss", ["rscale=0.8", "cscale=0.9"], "ss devices with the passives at the ff spread "
                  "(rscale 0.8, cscale 0.9; 0.665 V, 125 C)"),
    "ff_rcslow": ("ff", ["rscale=1.2", "cscale=1.1"], "ff devices with the passives at the ss spread "
                  "(rscale 1.2, cscale 1.1; 0.735 V, -40 C)"),
}
CROSSING_CASES = {
    "ss_cold": ("ss", ["temp=-40"], "ss devices at -40 C (0.665 V)"),
    "ff_hot": ("ff", ["temp=125", "vdd=0.665"], "ff devices at 125 C and 0.665 V"),
    **PASSIVE_CASES,
}

# Every corner bench, and the bench that stands for each block at the crossings (its shortest one).
MARGIN_BENCHES = ["dline", "rx", "pdcp", "regen", "div", "bias", "dd", "samp", "vmon", "enable",
                  "loop", "model", "rxdd", "noise"]
BLOCK_BENCH = {
    "dline": "delay line (six dl_stage) with its bias",
    "rx": "receiver: input inverter, trim stage, gate",
    "pdcp": "PFD and charge pump",
    "regen": "regenerator (sonand2, soinv, rcomb, cgbuf)",
    "div": "divider (div8)",
    "bias": "bias",
    "dd": "duty detector",
    "samp": "window and harmonic samplers",
    "vmon": "window monitor",
    "enable": "drain-and-arm enable path (receiver, line, four regenerators)",
}
CROSSING_BENCHES = list(BLOCK_BENCH)
# The decks among them: signoff applies rscale and cscale only to a deck whose own text names them, so the
# passives' cases run each deck through a copy that does (the command benches take them as they are)
PASSIVE_BENCHES = ["dline", "pdcp", "regen", "div", "bias", "dd", "samp", "vmon"]
PASSIVE_PARAMS = ("rscale", "cscale")
# ngspice processes a bench runs at once (loop is told to run one, GASTREL_JOBS=1)
WEIGHT = {"rx": 2, "rxdd": 2, "noise": 2}
ONLY_AT = {"noise": ["ss"]}
NOT_RUN = {
    "logic": "no corner parameter reaches the logic's bench (no_corners), so wscale and the crossings "
             "don't apply",
}

# Each bench's own pass flags that no row reads: figure pattern -> the value it must print, and the
# tolerance (the divider's ratio is a ratio of measured periods)
BENCH_CHECKS = {
    "div": {r"div_ratio_.*": (8, 0.01)},
    "bias": {r"bias_start_ok": (1, 0)},
    "dd": {r"dd_ok": (1, 0)},
    "samp": {r"samp_flags_ok": (1, 0)},
    "pdcp": {r"pfd_mask_ok": (1, 0)},
}

# Intermediate measures that a deck prints under figure-like names (vmon: flag levels at each ramp's ends)
IGNORE = {"vmon": r"(s?lo|s?hi)_[a-h]"}

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# What signoff sim prints when a run is void: an ngspice error, a failed measure, a crashed command
_VOID = re.compile(r"gave no value|ngspice: Error|Traceback|not measured|timed out|time-out|never uses|SIGNOFF ERROR")
_STATUS = re.compile(r"^rc=(-?\d+) wall=(\d+)(?: commit=(\S+))?(?: dropped=(\S+))?(?: copy=(\S+))?\s*$")


def parse_figures(text):
    """Every 'name = number' line of a bench's log, in order: name -> list of values."""
    out = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            out.setdefault(m.group(1), []).append(float(m.group(2)))
    return out


def read_values(path, where=None):
    """Row -> its values from the values.csv that signoff leaves; where picks a corner in a whole run's file."""
    out = {}
    p = Path(path)
    if not p.exists():
        return out
    lines = p.read_text().splitlines()
    for line in lines[1:]:
        f = line.split(",")
        if len(f) < 3 or (where is not None and f[1] != where):
            continue
        try:
            out.setdefault(f[0], []).append(float(f[2]))
        except ValueError:
            continue
    return out


def config_tables(config=CONFIG):
    """(path, table) of the sign-off configuration and each file it includes, in include order, once each.
    An include path is the project root's, else the including file's folder."""
    paths, seen = [Path(config)], set()
    while paths:
        path = paths.pop(0)
        if path in seen:
            continue
        seen.add(path)
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        paths += [Path(i) if Path(i).exists() else path.parent / i
                  for i in ([include] if isinstance(include, str) else include)]
        yield path, data


def load_rows(config=CONFIG):
    """The [[spec]] rows of the configuration and its included limits: bench -> list of rows."""
    rows = {}
    for _, data in config_tables(config):
        for s in data.get("spec", []):
            bench, fig = s["figure"].split(".", 1)
            rows.setdefault(bench, []).append({
                "name": s["name"], "figure": fig, "min": s.get("min"), "max": s.get("max"),
                "corners": s.get("corners"), "unit": s.get("unit", "")})
    return rows


def room(value, lo, hi):
    """Distance of value inside its limits (negative outside); the smallest of both sides."""
    r = []
    if lo is not None:
        r.append(value - lo)
    if hi is not None:
        r.append(hi - value)
    return min(r) if r else 0.0


def judged(values, lo, hi):
    """The worst of a figure's printed values against its limits, and whether it is within them."""
    if not values:
        return None, False
    v = min(values, key=lambda x: room(x, lo, hi))
    return v, room(v, lo, hi) >= 0


def limit_text(lo, hi, unit=""):
    u = f" {unit}" if unit else ""
    if lo is not None and hi is not None and lo == hi:
        return f"= {num(lo)}{u}"
    if lo is not None and hi is not None:
        return f"{num(lo)}…{num(hi)}{u}"
    return f"≥ {num(lo)}{u}" if lo is not None else f"≤ {num(hi)}{u}"


def num(x):
    if x is None:
        return "missing"
    if x == int(x) and abs(x) < 1e6:
        return str(int(x))
    return f"{x:.4g}"


def vals_text(values):
    return "missing" if not values else " / ".join(num(v) for v in values)


def move_text(base, new):
    """new - base, and its share of base."""
    if not base or not new or len(base) != len(new):
        return "—"
    parts = []
    for b, n in zip(base, new):
        d = n - b
        parts.append(f"{d:+.3g}" + (f" ({100 * d / abs(b):+.1f} %)" if b != 0 else ""))
    return " / ".join(parts)


class Run:
    """One bench at one corner and case, as a folder that signoff sim left (or a whole sign-off run's)."""

    def __init__(self, root, bench, corner, source, status_file=None):
        self.root, self.bench, self.corner, self.source = Path(root), bench, corner, source
        self.rc, self.wall, self.commit, self.voided, self.dropped, self.copy = (None,) * 6
        if status_file and Path(status_file).exists():
            for line in Path(status_file).read_text(errors="replace").splitlines():
                if line.startswith("signoff sim "):
                    self.voided = None
                m = _STATUS.match(line)
                if m:
                    self.rc, self.wall, self.commit = int(m.group(1)), int(m.group(2)), m.group(3)
                    self.dropped, self.copy = m.group(4), m.group(5)
                elif _VOID.search(line) and not self.voided:
                    self.voided = line.strip()[:160]
        self.log = self._log()
        self.figures = parse_figures(self.log.read_text(errors="replace")) if self.log else {}
        self.rows = read_values(self.root / "spec" / "values.csv", corner if status_file is None else None)
        if self.voided or not self.figures:
            self.figures, self.rows = {}, {}

    def _log(self):
        base = self.root / "spec" / self.bench
        if not base.is_dir():
            return None
        dirs = [d for d in base.iterdir() if d.is_dir()]
        exact = [d for d in dirs if d.name == self.corner]
        dirs = exact or [d for d in dirs if d.name.startswith(self.corner + "_")]
        if len(dirs) != 1:
            return None
        for name in ("command.log", "run.log"):
            if (dirs[0] / name).exists():
                return dirs[0] / name
        return None

    @property
    def ok(self):
        """The bench ran and printed figures (signoff exits 1 when a row is missed, so 1 is no crash)."""
        return self.log is not None and bool(self.figures) and self.rc in (None, 0, 1) and not self.voided


_UNUSED = re.compile(r"never uses \{(\w+)\}")


def deck_copy(bench, folder, config=CONFIG):
    """A copy of a bench's deck whose own text names rscale and cscale, and a configuration that runs it.

    The parameters reach the cells that signoff supplies from the corner's .param lines whatever the deck
    says; the copy only adds a .param line that names them, and makes its includes absolute."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(config).read_text()
    entry = next(b for b in tomllib.loads(text)["bench"] if b["name"] == bench)
    source = Path(entry["deck"])
    lines = source.read_text().splitlines()

    # Name the spread right under the title line
    named = " ".join(f"named_{p}={{{p}}}" for p in PASSIVE_PARAMS)
    out = [lines[0], f"* copy of {source} that names the passives' spread, for the passives' cases",
           f".param {named}"]

    # Point the includes at the original deck's neighbours
    for line in lines[1:]:
        m = re.match(r"""(?i)(\s*\.inc\w*\s+['"]?)([^'"\s]+)(.*)""", line)
        if m and not Path(m.group(2)).is_absolute() and (source.parent / m.group(2)).exists():
            line = m.group(1) + str((source.parent / m.group(2)).resolve()) + m.group(3)
        out.append(line)
    deck = folder / source.name
    deck.write_text("\n".join(out) + "\n")

    # Copy the configuration with this bench's deck replaced
    pattern = rf'(?m)^deck = "{re.escape(entry["deck"])}"$'
    if len(re.findall(pattern, text)) != 1:
        raise SystemExit(f"margins: {config} names {entry['deck']} other than once")
    copy = folder / f"{bench}.toml"
    copy.write_text(re.sub(pattern, f'deck = "{deck}"', text))
    return copy


def sim(out, bench, corner, at, jobs_env, copy=False):
    """signoff sim for one bench at one corner; its output and status go beside the run folder.

    signoff refuses a setting that the bench's deck text never uses (even where its cells do): the run is
    made again without it, and the status line names what was dropped. With copy, the bench runs from a
    copy of its deck that names the passives' spread (deck_copy), and the status line names the copy."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, GASTREL_JOBS=jobs_env)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    config = deck_copy(bench, out.parent / "decks") if copy else CONFIG
    at, dropped = list(at), []
    with open(f"{out}.log", "w") as log:
        while True:
            cmd = ["signoff", "sim", str(config), bench, "--corner", corner]
            for a in at:
                cmd += ["--at", a]
            cmd += ["--out", str(out)]
            log.write(" ".join(cmd) + "\n")
            log.flush()
            t0 = time.time()
            p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=env, text=True)
            log.write(p.stdout)
            m = _UNUSED.search(p.stdout)
            if p.returncode == 2 and m and any(a.startswith(m.group(1) + "=") for a in at):
                dropped.append(m.group(1))
                at = [a for a in at if not a.startswith(m.group(1) + "=")]
                if at:
                    continue
            break
        wall = int(time.time() - t0)
        log.write(f"rc={p.returncode} wall={wall} commit={commit}"
                  + (f" dropped={','.join(dropped)}" if dropped else "")
                  + (f" copy={config}" if copy else "") + "\n")
    return p.returncode, wall


def finished(out):
    """A run left a status line that is neither a refusal nor a crash of signoff (for --resume)."""
    p = Path(f"{out}.log")
    if not p.exists():
        return False
    for line in p.read_text(errors="replace").splitlines():
        m = _STATUS.match(line)
        if m and int(m.group(1)) in (0, 1):
            return True
    return False


class Slots:
    """At most n ngspice processes at once; a bench that runs two takes two slots."""

    def __init__(self, n):
        self.n, self.free, self.cv = n, n, threading.Condition()

    def take(self, w):
        w = min(w, self.n)
        with self.cv:
            self.cv.wait_for(lambda: self.free >= w)
            self.free -= w
        return w

    def give(self, w):
        with self.cv:
            self.free += w
            self.cv.notify_all()


def base_source(bench, corner, base_run, base_label, base_dir):
    """Where a bench's 1x figures at a corner come from: the whole sign-off run if it ran there, else our own."""
    if base_run:
        r = Run(base_run, bench, corner, base_label)
        if r.log is not None:
            return r, None
    out = Path(base_dir) / corner / bench
    return Run(out, bench, corner, "own 1x run", f"{out}.log"), (out, bench, corner, [], False)


def judge(bench, corner, rows, base, new, others=True):
    """Table lines for one bench: each row's figure, each bench check, then every other printed figure."""
    lines, fails = [], 0
    used = set()
    for r in rows.get(bench, []):
        used.add(r["figure"])
        b = base.rows.get(r["name"], []) if base else []
        n = new.rows.get(r["name"], [])
        bv, _ = judged(b, r["min"], r["max"])
        nv, ok = judged(n, r["min"], r["max"])
        if r["corners"] and corner not in r["corners"]:
            verdict = f"row judged at {', '.join(r['corners'])} only"
        elif nv is None:
            verdict, fails = "**FAIL (missing)**", fails + 1
        else:
            verdict = "pass" if ok else "**FAIL**"
            fails += 0 if ok else 1
        lines.append((r["figure"], f"{r['name']} ({limit_text(r['min'], r['max'], r['unit'])})",
                      num(bv) if b else "missing", num(nv), move_text([bv] if b else [], [nv] if n else []),
                      verdict))
    for pat, (want, tol) in BENCH_CHECKS.get(bench, {}).items():
        names = sorted(set(k for k in list(new.figures) + list(base.figures if base else {})
                           if re.fullmatch(pat, k))) or [pat]
        for k in names:
            used.add(k)
            b = base.figures.get(k, []) if base else []
            n = new.figures.get(k, [])
            if not n:
                verdict, fails = "**FAIL (missing)**", fails + 1
            elif all(abs(v - want) <= tol for v in n):
                verdict = "pass"
            else:
                verdict, fails = "**FAIL**", fails + 1
            lines.append((k, f"bench check (= {num(want)}{f' ± {num(tol)}' if tol else ''})", vals_text(b),
                          vals_text(n), move_text(b, n),
                          verdict))
    names = list(base.figures if base else {}) + [k for k in new.figures if not (base and k in base.figures)]
    for k in names if others else []:
        if k in used or "_" not in k or k in ("wall_s", "cpu_s") or re.fullmatch(IGNORE.get(bench, "$^"), k):
            continue
        b = base.figures.get(k, []) if base else []
        n = new.figures.get(k, [])
        if not n:
            verdict, fails = "**FAIL (missing)**", fails + 1
        else:
            verdict = ""
        lines.append((k, "", vals_text(b), vals_text(n), move_text(b, n), verdict))
    return lines, fails


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=["margins", "crossings", "passives"])
    ap.add_argument("--benches", help="comma-separated benches (default: all of the target)")
    ap.add_argument("--cases", help="comma-separated cases (default: all of the target)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (at most 2)")
    ap.add_argument("--base-run", help="a whole sign-off run's folder (build/signoff/gastrel) for 1x figures")
    ap.add_argument("--base-label", default="whole sign-off run")
    ap.add_argument("--table-only", action="store_true", help="write the table from the run folders only")
    ap.add_argument("--resume", action="store_true", help="run only what has no finished run folder yet")
    ap.add_argument("--not-run", action="append", default=[],
                    help="BENCH=reason or BENCH@CASE=reason for a bench left out (everywhere or in one case)")
    ap.add_argument("--doc", help="markdown file whose generated section gets the table (doc/margins_tables.md)")
    a = ap.parse_args(argv)
    jobs = max(1, min(a.jobs, 2))
    cases = {"margins": MARGIN_CASES, "crossings": CROSSING_CASES, "passives": PASSIVE_CASES}[a.what]
    allb = {"margins": MARGIN_BENCHES, "crossings": CROSSING_BENCHES, "passives": PASSIVE_BENCHES}[a.what]
    if a.cases:
        cases = {k: cases[k] for k in a.cases.split(",") if k in cases}
    benches = [b for b in a.benches.split(",") if b in allb] if a.benches else allb
    if not cases or not benches:
        print(f"margins: no case or bench of {a.what} selected; its table stays as it is", flush=True)
        return 0
    not_run = dict(NOT_RUN)
    # The decks take the passives' cases in full from the passives target, through copies
    if a.what == "crossings":
        not_run.update({f"{b}@{case}": "run by the passives' cases, through a copy of the deck that names "
                        "rscale and cscale (passives tables)" for b in PASSIVE_BENCHES for case in PASSIVE_CASES})
    for nr in a.not_run:
        k, _, why = nr.partition("=")
        not_run[k] = why
    not_run = {k: v for k, v in not_run.items() if k.split("@")[0] in allb or a.what == "margins"}
    for b in allb:
        if b not in benches and b not in not_run:
            not_run[b] = "left out of this run"
    outdir = Path("build") / a.what
    rows = load_rows()

    # what to run
    todo, plan = [], []
    for b in benches:
        for case, (corner, at, _) in cases.items():
            if (b in ONLY_AT and corner not in ONLY_AT[b]) or f"{b}@{case}" in not_run:
                continue
            out = outdir / case / b
            plan.append((case, b, corner, out))
            todo.append((out, b, corner, at, a.what == "passives"))
            _, job = base_source(b, corner, a.base_run, a.base_label, Path("build") / "base")
            if job and job not in todo:
                todo.append(job)
    if a.resume:
        todo = [j for j in todo if not finished(j[0])]
    if not a.table_only:
        slots = Slots(jobs)
        n = len(todo)
        print(f"margins: {n} runs, {jobs} ngspice processes at once", flush=True)

        def one(i, job):
            out, b, corner, at, copy = job
            w = slots.take(WEIGHT.get(b, 1))
            try:
                print(f"[{i + 1}/{n}] {b} at {corner} {' '.join(at)} -> {out}", flush=True)
                rc, wall = sim(out, b, corner, at, "1", copy)
                print(f"[{i + 1}/{n}] {b} at {corner} {' '.join(at)}: exit {rc}, {wall} s", flush=True)
            finally:
                slots.give(w)

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            list(pool.map(lambda ij: one(*ij), enumerate(todo)))

    text, total_fail = write_table(a.what, cases, plan, rows, not_run, a, benches)
    (outdir / "table.md").parent.mkdir(parents=True, exist_ok=True)
    (outdir / "table.md").write_text(text)
    print(f"margins: table in {outdir / 'table.md'}; {total_fail} failures", flush=True)
    if a.doc:
        put_section(Path(a.doc), a.what, text)
    return 1 if total_fail else 0


def write_table(what, cases, plan, rows, not_run, a, benches):
    """The markdown tables: a runs table and one figure table a case."""
    out = [f"Generated by `python3 -m gastrel.margins {what}` from the run folders under `build/{what}/` and"
           f" `build/base/`{' and ' + a.base_label if a.base_run else ''}; do not edit by hand.", ""]
    total = 0
    runs = ["| bench | case | corner, settings | run: commit, wall s, exit | 1x base run |", "|---|---|---|---|---|"]
    body = []
    for case, (corner, at, label) in cases.items():
        body += [f"#### {case}: {label}", ""]
        body += ["| bench | figure | row (limit) | 1x at " + corner + " | " + case + " | move | verdict |",
                 "|---|---|---|---|---|---|---|"]
        nfail = nnot = 0
        for (c, b, corner_, rdir) in plan:
            if c != case:
                continue
            new = Run(rdir, b, corner, f"{case}", f"{rdir}.log")
            base, _ = base_source(b, corner, a.base_run, a.base_label, Path("build") / "base")
            bsrc = (f"{base.source}" + (f", commit {base.commit}, {base.wall} s" if base.wall else "")
                    if base.log else "missing")
            settings = " ".join(x for x in cases[case][1]
                                if not (new.dropped and x.split("=")[0] in new.dropped.split(",")))
            if new.dropped:
                settings += f" ({new.dropped} refused by signoff for this deck, not applied)"
            if new.copy:
                settings += " (through a copy of the deck that names rscale and cscale)"
            runs.append(f"| {b} | {case} | {corner} {settings} | "
                        f"{new.commit or '?'}, {new.wall if new.wall is not None else '?'}, "
                        f"{new.rc if new.rc is not None else '?'} | {bsrc} |")
            if new.voided and "never uses" in new.voided:
                body.append(f"| {b} | (whole bench) | | | | | **not run**: {new.voided.replace('|', '/')} |")
                nnot += 1
                continue
            if not new.ok:
                why = new.voided or ("no run folder" if new.log is None else f"exit {new.rc}, no figures")
                body.append(f"| {b} | (whole bench) | | | run void: {why.replace('|', '/')} | | **FAIL** |")
                nfail += 1
            lines, f = judge(b, corner, rows, base if base.log else None, new, others=new.ok)
            nfail += f
            for fig, row, bv, nv, mv, v in lines:
                body.append(f"| {b} | `{fig}` | {row} | {bv} | {nv} | {mv} | {v} |")
        for b in benches:
            if b in ONLY_AT and corner not in ONLY_AT[b] and b not in not_run:
                body.append(f"| {b} | (not run) | | | | | not run: the bench runs at {', '.join(ONLY_AT[b])} only |")
        for k, why in not_run.items():
            b, _, only = k.partition("@")
            if not only or only == case:
                body.append(f"| {b} | (not run) | | | | | not run: {why} |")
        body += ["", f"{nfail} failures in {case}" + (f"; {nnot} benches refused by signoff, not run" if nnot else "")
                 + ".", ""]
        total += nfail
    out += ["### Runs", ""] + runs + ["", "### Figures", ""] + body
    return "\n".join(out) + "\n", total


TABLES_HEAD = ("Generated by `make margins`, `make crossings` (python3 -m gastrel.margins) from the run folders of "
               "the margin runs. Do not edit it by hand.\n\n# gastrel margin tables\n")
SECTION_TITLE = {"margins": "Every wire load doubled", "crossings": "Crossings",
                 "passives": "Passives at the opposite spread"}


def put_section(doc, what, text):
    """Replace the generated section named what in doc (between its two marker lines)."""
    start, end = f"<!-- generated: {what} -->", f"<!-- end generated: {what} -->"
    src = doc.read_text() if doc.exists() else TABLES_HEAD
    if start in src and end in src:
        pre, rest = src.split(start, 1)
        _, post = rest.split(end, 1)
        src = pre + start + "\n" + text + end + post
    else:
        src += f"\n## {SECTION_TITLE[what]}\n\n{start}\n{text}{end}\n"
    doc.write_text(src)


if __name__ == "__main__":
    sys.exit(main())
