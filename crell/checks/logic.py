"""Liberty Boolean expressions (`function`, `when`) and SDF conditions (`sdf_cond`), read by
the check's own parsers.

Liberty's syntax: `!x` or `x'` not, `&`, `*` or a space and, `|` or `+` or, `^` xor,
parentheses, `0` and `1`.  Precedence, tightest first: not, and, xor, or.  The check
derives arcs, senses and sensitising side states from the written `function` alone, each
`leakage_power` group's state from its `when`, and each timing group's side states from its
`when` and `sdf_cond`; nothing here comes from the netlist or from Crell's benches.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from typing import Callable

Expr = Callable[[dict[str, bool]], bool]

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]\.]*)|([01])|(.))")


class LogicError(ValueError):
    pass


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        tok = m.group(1) or m.group(2) or m.group(3)
        if tok:
            out.append(tok)
    return out


def parse(text: str) -> tuple[Expr, set[str]]:
    """(evaluator, names used) of a Liberty Boolean expression; LogicError names what is wrong."""
    toks = _tokens(text.strip().strip('"'))
    names: set[str] = set()
    pos = 0

    def peek() -> str | None:
        return toks[pos] if pos < len(toks) else None

    def take() -> str:
        nonlocal pos
        if pos >= len(toks):
            raise LogicError(f"'{text}': ends too soon")
        pos += 1
        return toks[pos - 1]

    def starts_operand(t: str | None) -> bool:
        return t is not None and (t in ("(", "!", "0", "1") or re.match(r"[A-Za-z_]", t) is not None)

    def atom() -> Expr:
        t = take()
        if t == "!":
            e = atom()
            f = lambda v, e=e: not e(v)
        elif t == "(":
            f = expr_or()
            if take() != ")":
                raise LogicError(f"'{text}': unbalanced parenthesis")
        elif t in ("0", "1"):
            f = lambda v, c=(t == "1"): c
        elif re.match(r"[A-Za-z_]", t):
            names.add(t)
            f = lambda v, n=t: v[n]
        else:
            raise LogicError(f"'{text}': unexpected '{t}'")
        while peek() == "'":
            take()
            f = lambda v, e=f: not e(v)
        return f

    def term() -> Expr:
        f = atom()
        while peek() in ("&", "*") or starts_operand(peek()):
            if peek() in ("&", "*"):
                take()
            g = atom()
            f = lambda v, a=f, b=g: a(v) and b(v)
        return f

    def expr_xor() -> Expr:
        f = term()
        while peek() == "^":
            take()
            g = term()
            f = lambda v, a=f, b=g: a(v) != b(v)
        return f

    def expr_or() -> Expr:
        f = expr_xor()
        while peek() in ("|", "+"):
            take()
            g = expr_xor()
            f = lambda v, a=f, b=g: a(v) or b(v)
        return f

    if not toks:
        raise LogicError(f"'{text}': empty expression")
    f = expr_or()
    if pos != len(toks):
        raise LogicError(f"'{text}': unexpected '{toks[pos]}'")
    return f, names


_SDF_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]\.]*)|(?:1?'[bB]([01]))|([01])(?![\w'])|(==|!=|&&|\|\||[!~()]))")


def parse_sdf(text: str) -> tuple[Expr, set[str]]:
    """(evaluator, names used) of an SDF condition as Liberty's `sdf_cond` holds it (SDF's COND):
    names, 1'b0 1'b1 (or 'b0, 0, 1), `!` or `~` not, `==` `!=`, `&&`, `||`, parentheses;
    precedence, tightest first: not, == and !=, &&, ||.  LogicError names what is wrong."""
    body = text.strip().strip('"')
    toks, pos = [], 0
    while pos < len(body):
        m = _SDF_TOKEN.match(body, pos)
        if not m:
            if body[pos:].strip():
                raise LogicError(f"'{text}': unexpected '{body[pos:].split()[0]}'")
            break
        pos = m.end()
        name, bit, digit, op = m.groups()
        raw = m.group(0).strip()
        toks.append(("name", name, raw) if name else ("const", (bit or digit) == "1", raw) if (bit or digit)
                    else ("op", op, raw))
    names: set[str] = set()
    at = 0

    def peek():
        return toks[at][1] if at < len(toks) and toks[at][0] == "op" else None

    def take():
        nonlocal at
        if at >= len(toks):
            raise LogicError(f"'{text}': ends too soon")
        at += 1
        return toks[at - 1]

    def atom() -> Expr:
        kind, v, raw = take()
        if kind == "const":
            return lambda s, c=v: c
        if kind == "name":
            names.add(v)
            return lambda s, n=v: s[n]
        if v in ("!", "~"):
            e = atom()
            return lambda s, e=e: not e(s)
        if v == "(":
            e = expr_or()
            if take()[:2] != ("op", ")"):
                raise LogicError(f"'{text}': unbalanced parenthesis")
            return e
        raise LogicError(f"'{text}': unexpected '{raw}'")

    def compare() -> Expr:
        f = atom()
        while peek() in ("==", "!="):
            eq = take()[1] == "=="
            g = atom()
            f = lambda s, a=f, b=g, eq=eq: (a(s) == b(s)) == eq
        return f

    def expr_and() -> Expr:
        f = compare()
        while peek() == "&&":
            take()
            g = compare()
            f = lambda s, a=f, b=g: a(s) and b(s)
        return f

    def expr_or() -> Expr:
        f = expr_and()
        while peek() == "||":
            take()
            g = expr_and()
            f = lambda s, a=f, b=g: a(s) or b(s)
        return f

    if not toks:
        raise LogicError(f"'{text}': empty expression")
    f = expr_or()
    if at != len(toks):
        raise LogicError(f"'{text}': unexpected '{toks[at][2]}'")
    return f, names


def states(inputs: list[str]) -> list[dict[str, bool]]:
    """Every input state, the first input the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((False, True), repeat=len(inputs))]


def state_text(inputs: list[str], v: dict[str, bool]) -> str:
    return "".join("1" if v[p] else "0" for p in inputs)


@dataclass(frozen=True)
class Sensitised:
    """One input edge the function says moves the output: the pin, the other inputs' levels
    (the side state), and the sense the function predicts (the measurement decides the table)."""
    pin: str
    side: tuple[tuple[str, bool], ...]
    sense: str          # positive_unate | negative_unate, from the function


def sensitised(function: str, inputs: list[str]) -> list[Sensitised]:
    """Every (pin, side state) in which the output follows the pin, from `function` alone."""
    f, names = parse(function)
    unknown = sorted(names - set(inputs))
    if unknown:
        raise LogicError(f"function '{function}' names {', '.join(unknown)}, not an input pin")
    out = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for side in itertools.product((False, True), repeat=len(others)):
            v = dict(zip(others, side))
            lo, hi = f({**v, pin: False}), f({**v, pin: True})
            if lo != hi:
                out.append(Sensitised(pin, tuple(zip(others, side)), "positive_unate" if hi else "negative_unate"))
    return out
