"""AND/OR expressions of the thermometer decoder and their products."""

import re

TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


def parse_expression(text: str):
    """Nested tuples from 'b3 | b2 & (b1 | b0)', with & binding before |."""
    tokens = []
    for match in TOKEN.finditer(text):
        if match.group(1):
            tokens.append(match.group(1))
        elif match.group(2) in "&|()":
            tokens.append(match.group(2))
        elif match.group(2).strip():
            raise ValueError(f"expression {text!r} holds {match.group(2)!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise ValueError(f"expression {text!r} ends too early")
        position += 1
        return tokens[position - 1]

    def terms(operator, lower, tag):
        items = [lower()]
        while peek() == operator:
            take()
            items.append(lower())
        return items[0] if len(items) == 1 else (tag, *items)

    def atom():
        token = take()
        if token == "(":
            inner = either()
            if take() != ")":
                raise ValueError(f"expression {text!r} misses a ')'")
            return inner
        if token in "&|)":
            raise ValueError(f"expression {text!r} has {token!r} where a name belongs")
        return token

    def both():
        return terms("&", atom, "and")

    def either():
        return terms("|", both, "or")

    if not tokens:
        raise ValueError("empty expression")
    tree = either()
    if position != len(tokens):
        raise ValueError(f"expression {text!r} has {tokens[position]!r} left over")
    return tree


def evaluate(tree, values: dict[str, bool]) -> bool:
    if isinstance(tree, str):
        return values[tree]
    results = [evaluate(item, values) for item in tree[1:]]
    return all(results) if tree[0] == "and" else any(results)


def flatten(tree):
    if isinstance(tree, (str, bool)):
        return tree
    items = []
    for item in (flatten(item) for item in tree[1:]):
        items += list(item[1:]) if isinstance(item, tuple) and item[0] == tree[0] else [item]
    return (tree[0], *items)


def greater_than(value: int, bits: list[str]):
    """Expression of 'the word on bits (MSB first) exceeds value', or False when it never can."""
    tree = False
    for position, bit in enumerate(reversed(bits)):
        if value >> position & 1:
            tree = False if tree is False else ("and", bit, tree)
        else:
            tree = bit if tree is False else ("or", bit, tree)
    return flatten(tree)


def products(tree) -> list[tuple[str, ...]]:
    """Smallest sum of products of a monotone tree, each product a tuple of names in first-seen order."""
    if isinstance(tree, str):
        return [(tree,)]
    if tree is False:
        return []
    parts = [products(item) for item in tree[1:]]
    if tree[0] == "or":
        terms = [term for part in parts for term in part]
    else:
        terms = [()]
        for part in parts:
            terms = [left + tuple(name for name in right if name not in left) for left in terms for right in part]

    # drop repeats and every product that holds another
    kept = []
    for term in terms:
        if any(set(other) <= set(term) for other in kept):
            continue
        kept = [other for other in kept if not set(term) <= set(other)] + [term]
    return kept
