"""Threshold mismatch of the cell's devices, read from the kit's own model files.

In the kit's continuous models each nfet_01v8 and pfet_01v8 instance gets

    delvto = f(l, w) (sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1, 1) / sqrt(l w mult) + ...)

where f is a geometry factor (the NMOS scales the whole shift, the PMOS only its process part)
and sw_mm_vth0 comes from models_global.spice. The delvto expression is linear in the
AGAUSS draw, so each device's sigma is delvto(draw = 1) - delvto(draw = 0) with the
switch on, and the model draws its own shifts delta V_T = sigma z, z ~ N(0, 1).
"""

import ast
import math
import operator
import re
from pathlib import Path

import numpy as np

# Devices in bitcell.spice order: kit model, w, l (um)
DEVICES = {
    "pulldown_q": ("sky130_fd_pr__nfet_01v8", 1.0, 0.15),
    "pullup_q": ("sky130_fd_pr__pfet_01v8", 0.42, 0.30),
    "pass_q": ("sky130_fd_pr__nfet_01v8", 0.55, 0.20),
    "pulldown_qb": ("sky130_fd_pr__nfet_01v8", 1.0, 0.15),
    "pullup_qb": ("sky130_fd_pr__pfet_01v8", 0.42, 0.30),
    "pass_qb": ("sky130_fd_pr__nfet_01v8", 0.55, 0.20),
}

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class KitError(RuntimeError):
    pass


def kit_folder(pdk_root, pdk="sky130A"):
    return Path(pdk_root) / pdk / "libs.tech" / "combined" / "continuous"


def spice_lines(text):
    """Lines with their '+' continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subckt_parameters(text, name):
    """The brace expressions of a subckt's own lines, before its first model card."""
    start = re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M | re.I)
    if start is None:
        raise KitError(f"no subckt {name} in the kit's models")
    end = re.compile(r"^\.(model|ends)\b", re.M | re.I).search(text, start.end())
    expressions = {}
    for line in spice_lines(text[start.start():end.start() if end else len(text)]):
        for key, value in re.findall(r"(\w+)\s*=\s*\{([^{}]*)\}", line):
            expressions[key] = value
    return expressions


def global_parameters(text):
    found = {}
    for key, value in re.findall(r"(sw_mm_vth0_\w+)\s*=\s*([-+0-9.eE]+)", text):
        found[key] = float(value)
    return found


def evaluate(expression, names):
    """A SPICE brace expression of numbers, names, + - * / ** and sqrt or AGAUSS."""
    expression = expression.replace("^", "**")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Name):
            if node.id in names:
                return names[node.id]
            if node.id.startswith("sw_") and not node.id.startswith("sw_mm_"):
                return 0.0  # process and corner shifts: no part of the mismatch
            raise KitError(f"unknown name {node.id} in '{expression}'")
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            arguments = [walk(argument) for argument in node.args]
            if node.func.id == "sqrt" and len(arguments) == 1:
                return math.sqrt(arguments[0])
            if node.func.id.upper() == "AGAUSS" and len(arguments) == 3:
                mean, deviation, sigmas = arguments
                return mean + deviation / sigmas * names["draw"]
        raise KitError(f"cannot read '{expression}'")

    try:
        return walk(ast.parse(expression.strip(), mode="eval"))
    except SyntaxError:
        raise KitError(f"cannot read '{expression}'") from None


def device_sigma(models_text, global_text, model, width, length, mismatch_factor=1.0):
    """Threshold sigma in V of one device instance, from the kit's delvto expression."""
    expressions = subckt_parameters(models_text, model)
    if "delvto" not in expressions:
        raise KitError(f"subckt {model} has no delvto expression")
    names = dict(global_parameters(global_text), l=length, w=width, mult=1.0, nf=1.0,
                 mismatch_factor=mismatch_factor, MC_MM_SWITCH=1.0)

    def shift(draw):
        names["draw"] = draw
        if "swx_vth" in expressions:
            names["swx_vth"] = evaluate(expressions["swx_vth"], names)
        return evaluate(expressions["delvto"], names)

    sigma = abs(shift(1.0) - shift(0.0))
    if not sigma > 0:
        raise KitError(f"subckt {model} draws no threshold mismatch")
    return sigma


def cell_sigmas(folder, mismatch_factor=1.0):
    """Each device's threshold sigma in V, in DEVICES order."""
    folder = Path(folder)
    try:
        models_text = (folder / "models_fet.spice").read_text()
        global_text = (folder / "models_global.spice").read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's models: {error}") from None
    return np.array([device_sigma(models_text, global_text, model, width, length, mismatch_factor)
                     for model, width, length in DEVICES.values()])
