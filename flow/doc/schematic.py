"""What the cell READMEs need from a hand schematic: the description comment, subckt pins, devices."""
from docerr import DocError, read_text

STANDARD_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def parse(path, cell):
    """Returns (description, pins, devices); devices are dicts name/d/g/s/b/model/params."""
    desc, in_head, pins, devs, inside = [], True, None, [], False
    for n, line in enumerate(read_text(path).splitlines(), 1):
        s = line.strip()
        if in_head and s.startswith("*"):
            text = s[1:].strip()
            if not text and desc:
                in_head = False
            elif text:
                desc.append(text)
            continue
        in_head = False
        w = s.split()
        if not w or s.startswith("*"):
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            pins, inside = w[2:], True
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "Xx":
            pos = [t for t in w[1:] if "=" not in t]
            if len(pos) != 5:
                raise DocError(f"{path}:{n}: device {w[0]}: expected 4 terminals and a model")
            params = dict(t.lower().split("=", 1) for t in w[1:] if "=" in t)
            devs.append(dict(name=w[0], d=pos[0], g=pos[1], s=pos[2], b=pos[3], model=pos[4], params=params))
    if pins is None:
        raise DocError(f"{path}: no .subckt {cell}")
    d = " ".join(desc)
    if d.startswith(cell + ":"):
        d = d[len(cell) + 1:].strip()
    return d, pins, devs
