"""Threshold mismatch of the SKY130 devices, read from the kit's own model files."""

import ast
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / "sky130A"


def combined(root=None):
    return (Path(root) if root else pdk_root()) / "libs.tech" / "combined"


def library(root=None):
    return combined(root) / "sky130.lib.spice"


def logic_cells(root=None):
    return (Path(root) if root else pdk_root()) / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def joined_lines(text):
    """SPICE lines with their continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def assignments(text):
    """name = value pairs of a parameter or instance line, names in lower case."""
    return {name.lower(): value.strip("{}'") for name, value in _ASSIGNMENT.findall(text)}


def subcircuit(path, name):
    """Lines of one .subckt block of a SPICE file."""
    wanted, inside, found = name.lower(), False, []
    for line in joined_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == wanted:
            inside = True
        if inside:
            found.append(line)
            if words[0].lower() == ".ends":
                return found
    raise KitError(f"{path} has no complete .subckt {name}")


def section_parameters(name, root=None):
    """The .param values that a section of sky130.lib.spice sets before its includes."""
    inside, values = False, {}
    for line in joined_lines(library(root).read_text()):
        words = line.split()
        if words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1].lower() == name.lower()
        elif words[0].lower() == ".endl":
            inside = False
        elif inside and words[0].lower() == ".param":
            values |= assignments(line[len(words[0]):])
    if not values:
        raise KitError(f"{library(root)} has no section {name} with parameters")
    return values


def global_parameters(root=None):
    values = {}
    for line in joined_lines((combined(root) / "continuous" / "models_global.spice").read_text()):
        if line.split()[0].lower() == ".param":
            values |= assignments(line[6:])
    return values


# Expression evaluation

_FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp, "log": math.log}
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _python(expression):
    """A SPICE expression as Python source: suffixed numbers scaled, ** for powers."""
    def number(match):
        value, suffix = match.group(1), (match.group(2) or "").lower()
        return repr(float(value) * _SUFFIX[suffix]) if suffix else value
    text = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![\w.])", number,
                  expression, flags=re.I)
    return text.replace("^", "**")


def evaluate(expression, scope, gauss):
    """Value of a kit expression. Names resolve through scope (lower case), and every
    AGAUSS(mean, deviation, n) call returns mean + gauss * deviation / n."""
    tree = ast.parse(_python(expression).strip(), mode="eval")

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name not in scope:
                raise KitError(f"the kit's expression {expression!r} uses {node.id}, which is not known here")
            found = scope[name]
            return evaluate(found, scope, gauss) if isinstance(found, str) else float(found)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            name, arguments = node.func.id.lower(), [value(argument) for argument in node.args]
            if name == "agauss" and len(arguments) == 3:
                return arguments[0] + gauss * arguments[1] / arguments[2]
            if name in _FUNCTIONS:
                return float(_FUNCTIONS[name](*arguments))
        raise KitError(f"the kit's expression {expression!r} has a form that is not understood here")

    return value(tree)


# Mismatch sigma

@dataclass(frozen=True)
class Mismatch:
    model: str
    delvto: str
    scope: dict

    def delvto_at(self, width, length, gauss):
        scope = dict(self.scope) | {"w": width, "l": length, "mult": 1.0}
        return evaluate(self.delvto, scope, gauss)

    def sigma(self, width, length):
        """Threshold sigma in volts at a drawn size (um), from the kit's delvto expression."""
        base = self.delvto_at(width, length, 0.0)
        one, two = self.delvto_at(width, length, 1.0) - base, self.delvto_at(width, length, 2.0) - base
        if not math.isclose(two, 2 * one, rel_tol=1e-9, abs_tol=1e-15):
            raise KitError(f"the delvto of {self.model} is not linear in its mismatch draw")
        return abs(one)


def mismatch(model, root=None, section="tt_mm"):
    """The delvto expression of a kit transistor, with the parameters it needs for a
    mismatch draw. Corner and process shifts of the threshold (sw_vth0_*) are set to
    zero, because sigma is the change per unit draw and they only add to it."""
    lines = subcircuit(combined(root) / "continuous" / "models_fet.spice", model)
    scope = {name: value for name, value in global_parameters(root).items() if name.startswith("sw_mm_")}
    scope |= section_parameters(section, root)
    delvto = None
    for line in lines[1:]:
        words = line.split()
        if words[0].lower() == ".param":
            scope |= assignments(line[6:])
        elif words[0][0].lower() == "m":
            delvto = assignments(line).get("delvto")
    if delvto is None:
        raise KitError(f"the subcircuit {model} sets no delvto on its transistor")
    for name in re.findall(r"[a-z_]\w*", delvto + " " + " ".join(v for v in scope.values() if isinstance(v, str)), re.I):
        if name.lower().startswith("sw_vth0_"):
            scope[name.lower()] = 0.0
    return Mismatch(model, delvto, scope)


def sigmas(devices, root=None, section="tt_mm"):
    """Threshold sigma of each device (volts), in the order given."""
    found = {}
    return [(found.setdefault(device.model, mismatch(device.model, root, section))).sigma(device.width, device.length)
            for device in devices]
