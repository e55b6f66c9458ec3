#!/usr/bin/env python3
"""Goals on bench figures"""

import argparse
import ast
import operator
import re
import sys
import tomllib
from pathlib import Path

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NAME = re.compile(r"\b([A-Za-z_]\w*)\.([A-Za-z_]\w*)\b")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class GoalError(Exception):
    pass


def read_printed(folder):
    """Return the last value printed under each name in a run's logs."""
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise GoalError(f"{folder}: no run.log")
    values = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if not match:
                continue
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                values[match.group(1)] = None
    return values


def evaluate(formula, run):
    """Evaluate a formula of BENCH.NAME figures for one run."""
    def value(node):
        match node:
            case ast.Attribute(value=ast.Name(id=bench), attr=name):
                if run.get(bench, {}).get(name) is None:
                    raise GoalError(f"no number printed for {bench}.{name}")
                return run[bench][name]
            case ast.Constant(value=int(number) | float(number)):
                return number
            case ast.UnaryOp(op=ast.USub()):
                return -value(node.operand)
            case ast.BinOp() if type(node.op) in OPERATORS:
                return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise GoalError(f"{formula!r}: only BENCH.NAME figures, numbers and + - * /")
    return value(ast.parse(formula, mode="eval").body)


def collect(runs_dir, benches):
    """Return {run label: {bench: {name: value}}} over every run of the benches."""
    runs = {}
    for bench in sorted(benches):
        folders = sorted(path for path in (runs_dir / bench).glob("*") if path.is_dir()) if (runs_dir / bench).is_dir() else []
        if not folders:
            raise GoalError(f"{runs_dir / bench}: no runs")
        for folder in folders:
            runs.setdefault(folder.name, {})[bench] = read_printed(folder)
    return runs


def judge(goal, runs):
    """Return (worst, where, met) of a goal over the runs that its benches made."""
    formula = goal.get("value", goal["figure"])
    benches = {match.group(1) for match in NAME.finditer(formula)}
    values = []
    for label, run in runs.items():
        if benches <= run.keys():
            values.append((evaluate(formula, run), label))
    if not values:
        raise GoalError(f"{goal['figure']}: no run of {', '.join(sorted(benches))}")
    if "min" in goal:
        worst = min(values)
        return worst[0], worst[1], worst[0] >= goal["min"]
    worst = max(values)
    return worst[0], worst[1], worst[0] <= goal["max"]


def listed_unmet(pending, key):
    """True if the pending list carries the goal as unmet."""
    if not pending.is_file():
        return False
    for line in pending.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0] == key and len(words) > 1 and "unmet" in words[1]:
            return True
    return False


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path)
    parser.add_argument("runs", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    arguments = parser.parse_args()

    try:
        config = tomllib.loads(arguments.config.read_text())
        name = config.get("name", arguments.config.stem)
        goals = [goal for goal in config.get("goal", []) if "min" in goal or "max" in goal]
        if not goals:
            raise GoalError(f"{arguments.config}: no bounded [[goal]]")
        benches = {match.group(1) for goal in goals for match in NAME.finditer(goal.get("value", goal["figure"]))}
        runs = collect(arguments.runs, benches)
        misses = 0
        for goal in goals:
            worst, where, met = judge(goal, runs)
            bound = f"at least {goal['min']}" if "min" in goal else f"at most {goal['max']}"
            key = f"{name}:goals:{goal['figure']}"
            if met:
                status = "met"
            elif listed_unmet(arguments.pending, key):
                status = "unmet, listed as pending"
            else:
                status = "MISSED"
                misses += 1
            print(f"{goal['figure']} = {worst:.5g} ({bound}) at {where}: {status}")
    except (GoalError, OSError, KeyError, tomllib.TOMLDecodeError, SyntaxError, ZeroDivisionError) as error:
        print(f"goal_figures: {error}", file=sys.stderr)
        return 1
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
