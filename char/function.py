import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class FunctionError(Exception):
    pass


def tokens(text):
    found, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"cannot read {text[position:]!r} in {text!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


class Function:
    """A Liberty function of ! & | ^ and parentheses, with the usual precedence (! over & over ^ over |)."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        if not self.tokens:
            raise FunctionError("empty function")
        self.tree, end = self._or(0)
        if end != len(self.tokens):
            raise FunctionError(f"unexpected {self.tokens[end]!r} in {text!r}")
        self.pins = sorted({token for token in self.tokens if token[0].isalpha() or token[0] == "_"})

    def _or(self, index):
        left, index = self._xor(index)
        while index < len(self.tokens) and self.tokens[index] == "|":
            right, index = self._xor(index + 1)
            left = ("|", left, right)
        return left, index

    def _xor(self, index):
        left, index = self._and(index)
        while index < len(self.tokens) and self.tokens[index] == "^":
            right, index = self._and(index + 1)
            left = ("^", left, right)
        return left, index

    def _and(self, index):
        left, index = self._not(index)
        while index < len(self.tokens) and self.tokens[index] == "&":
            right, index = self._not(index + 1)
            left = ("&", left, right)
        return left, index

    def _not(self, index):
        if index >= len(self.tokens):
            raise FunctionError(f"{self.text!r} ends too soon")
        token = self.tokens[index]
        if token == "!":
            operand, index = self._not(index + 1)
            return ("!", operand), index
        if token == "(":
            inner, index = self._or(index + 1)
            if index >= len(self.tokens) or self.tokens[index] != ")":
                raise FunctionError(f"unbalanced parenthesis in {self.text!r}")
            return inner, index + 1
        if token in "&|^)":
            raise FunctionError(f"unexpected {token!r} in {self.text!r}")
        return token, index + 1

    def __call__(self, levels):
        return self._value(self.tree, levels)

    def _value(self, node, levels):
        if isinstance(node, str):
            if node not in levels:
                raise FunctionError(f"no level for {node} in {self.text!r}")
            return 1 if levels[node] else 0
        if node[0] == "!":
            return 1 - self._value(node[1], levels)
        left, right = self._value(node[1], levels), self._value(node[2], levels)
        return {"&": left & right, "|": left | right, "^": left ^ right}[node[0]]

    def verilog(self):
        """The same expression in Verilog, with ~ for !."""
        return " ".join(self.tokens).replace("!", "~").replace("( ", "(").replace(" )", ")").replace("~ ", "~")
