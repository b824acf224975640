"""Drift runs of the transistors against the model's drift at the same trim code: CODES RUN_FOLDER..."""

import glob
import os
import re
import sys


def figures(log):
    found = {}
    with open(log) as text:
        for line in text:
            match = re.match(r"\s*(trim_code|box_ppm)\s*=\s*(\S+)", line)
            if match:
                found[match[1]] = float(match[2])
    return found


def main():
    codes_file, folders = sys.argv[1], sys.argv[2:]
    model = {}
    with open(codes_file) as lines:
        for line in lines:
            words = line.split()
            if len(words) == 6 and words[0] == "code":
                model[int(words[1])] = float(words[5])
    if sorted(model) != list(range(64)):
        print(f"model_drift_compare: {codes_file} does not hold all 64 codes", file=sys.stderr)
        return 1
    def order(log):
        return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", log)]

    logs = sorted((log for folder in folders for log in glob.glob(os.path.join(folder, "**", "run.log"), recursive=True)),
                  key=order)
    if not logs:
        print("model_drift_compare: no drift runs found", file=sys.stderr)
        return 1
    rows = []
    for log in logs:
        found = figures(log)
        if set(found) != {"trim_code", "box_ppm"}:
            print(f"model_drift_compare: {log} lacks trim_code or box_ppm", file=sys.stderr)
            return 1
        code = round(found["trim_code"])
        run = os.path.basename(os.path.dirname(log))
        rows.append((run, code, found["box_ppm"], model[code]))
    print(f"{'run':<32} {'code':>4} {'transistors':>12} {'model':>8} {'difference':>10}")
    for run, code, measured, predicted in rows:
        print(f"{run:<32} {code:>4d} {measured:>12.2f} {predicted:>8.2f} {predicted - measured:>10.2f}")
    worst = max(rows, key=lambda row: row[2])
    widest = max(rows, key=lambda row: abs(row[3] - row[2]))
    print(f"worst_transistor_ppm = {worst[2]:.2f}")
    print(f"worst_transistor_run = {worst[0]} (code {worst[1]})")
    print(f"worst_model_ppm = {max(row[3] for row in rows):.2f}")
    print(f"largest_difference_ppm = {widest[3] - widest[2]:.2f}")
    print(f"largest_difference_run = {widest[0]} (code {widest[1]})")
    differences = [row[3] - row[2] for row in rows]
    mean = sum(differences) / len(differences)
    sigma = (sum((d - mean) ** 2 for d in differences) / max(len(differences) - 1, 1)) ** 0.5
    print(f"mean_difference_ppm = {mean:.2f}")
    print(f"sigma_difference_ppm = {sigma:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
