"""Distribution of the undershoot over mismatch samples"""

import re
import statistics
import sys
from collections import Counter
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LIMIT_PCT = 2.0


def figure(text, name):
    match = re.search(rf"^{name} = ({NUMBER})$", text, re.MULTILINE)
    return float(match.group(1)) if match else None


def tails(text):
    return {case: float(value) for case, value in
            re.findall(rf"^case (pos|neg):.* level at the end ({NUMBER}) % of peak$", text, re.MULTILINE)}


def spread(values):
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return f"mean {statistics.mean(values):.4f}, sigma {sigma:.4f}, least {min(values):.4f}, greatest {max(values):.4f}"


def summarize(folder, corner):
    samples = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    print(f"== {corner}: {len(samples)} sample folders")
    rows, missing = [], []
    for sample in samples:
        post = sample / "post.log"
        text = post.read_text(errors="replace") if post.is_file() else ""
        value = figure(text, "undershoot_pct")
        if value is None:
            missing.append(sample.name)
            continue
        codes = tuple(int(figure(text, name)) for name in ("tau_code", "iadj_code_pos", "iadj_code_neg"))
        tau_f = (figure(text, "tau_f_pos_us"), figure(text, "tau_f_neg_us"))
        rows.append((sample.name, value, codes, tails(text), tau_f))

    if missing:
        print(f"samples without a figure: {len(missing)} ({', '.join(missing)})")
    if not rows:
        print("no sample has a figure")
        return False

    # Report the undershoot figure
    values = [row[1] for row in rows]
    worst = max(rows, key=lambda row: row[1])
    print(f"samples with a figure: {len(rows)}")
    print(f"undershoot_pct: {spread(values)}")
    print(f"worst sample: {worst[0]}, {worst[1]:.4f} %, codes tau {worst[2][0]} iadj {worst[2][1]}/{worst[2][2]}")
    print(f"samples over {LIMIT_PCT} %: {sum(value > LIMIT_PCT for value in values)}")
    print(f"samples above 0 %: {sum(value > 0 for value in values)}")

    # Report the signed tail, which shows the pole-zero error where the undershoot is clipped at zero
    for case in ("pos", "neg"):
        levels = [row[3][case] for row in rows if case in row[3]]
        if levels:
            print(f"level at the end, {case}, % of peak: {spread(levels)}")
    for index, case in enumerate(("pos", "neg")):
        times = [row[4][index] for row in rows if row[4][index] is not None]
        if times:
            print(f"tau_f {case}, us: least {min(times):.1f}, greatest {max(times):.1f}")

    # Count the trimmed codes
    for index, name in enumerate(("tau", "iadj pos", "iadj neg")):
        counts = Counter(row[2][index] for row in rows)
        print(f"{name} codes: " + ", ".join(f"{code} x{count}" for code, count in sorted(counts.items())))
    return not missing


def main(folder, corners):
    complete = True
    for corner in corners:
        complete = summarize(Path(folder), corner) and complete
    return 0 if complete else 1


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: python3 records/samples.py FOLDER CORNER [CORNER ...]")
    sys.exit(main(sys.argv[1], sys.argv[2:]))
