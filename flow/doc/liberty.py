"""A small Liberty reader: groups, simple attributes (name : value;) and complex ones (name(args);).

A group is (kind, args, attrs, children); attrs maps name -> value text (last wins)."""
import re
from docerr import DocError, read_text

_TOK = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


def _tokens(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    pos, out = 0, []
    while True:
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise DocError(f"{path}:{text.count(chr(10), 0, pos) + 1}: cannot read Liberty text")
            return out
        out.append(m.group(1) or m.group(2) or m.group(3))
        pos = m.end()


def parse(path):
    toks, i = _tokens(read_text(path), path), 0

    def fail(msg):
        raise DocError(f"{path}: {msg}")

    def body():
        nonlocal i
        attrs, kids = {}, []
        while i < len(toks) and toks[i] != "}":
            name = toks[i]
            i += 1
            if i < len(toks) and toks[i] == ":":
                j = toks.index(";", i) if ";" in toks[i:] else fail(f"attribute {name} without ';'")
                attrs[name] = " ".join(t.strip('"') for t in toks[i + 1:j])
                i = j + 1
            elif i < len(toks) and toks[i] == "(":
                j = toks.index(")", i) if ")" in toks[i:] else fail(f"{name}( without ')'")
                args = [t.strip('"') for t in toks[i + 1:j] if t != ","]
                i = j + 1
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    a, k = body()
                    if i >= len(toks):
                        fail(f"group {name} not closed")
                    i += 1
                    kids.append((name, args, a, k))
                else:
                    attrs[name] = args
                    if i < len(toks) and toks[i] == ";":
                        i += 1
            else:
                fail(f"unexpected '{name}'")
        return attrs, kids

    attrs, kids = body()
    lib = [k for k in kids if k[0] == "library"]
    if not lib:
        fail("no library group")
    return {k[1][0]: k for k in lib[0][3] if k[0] == "cell" and k[1]}


def children(group, kind):
    return [k for k in group[3] if k[0] == kind]


def mid_point(table):
    """Middle entry of an NLDM table and its (index_1, index_2) values, as strings."""
    rows = [r.split(",") for r in table[2].get("values", [])]
    if not rows or not rows[0]:
        return None
    r, c = len(rows) // 2, len(rows[0]) // 2
    pick = lambda key, n: (table[2].get(key, [""])[0].split(",") + [""] * 99)[n].strip()
    return rows[r][c].strip(), pick("index_1", r), pick("index_2", c)
