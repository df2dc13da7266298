"""What the cell READMEs need from the LEF: the SITE size and, per MACRO, SIZE and pins in order."""
import re
from docerr import DocError, read_text


def parse(path, need_site=True):
    """Returns (site_w, site_h) of the first SITE, {macro: {"size": (w, h), "pins": [(name, dir, use)]}}.
    need_site=False reads a cell LEF whose SITE is in a separate technology LEF (the kit's):
    the site is then None."""
    site, macros, macro, pin = None, {}, None, None
    for n, raw in enumerate(read_text(path).splitlines(), 1):
        w = raw.split("#", 1)[0].replace(";", " ").split()
        if not w:
            continue
        where = f"{path}:{n}"
        if w[0] == "SITE" and macro is None and len(w) == 2:
            site = site or "open"
        elif w[0] == "SIZE" and macro is None and site == "open":
            site = _size(w, where)
        elif w[0] == "MACRO":
            macro = macros.setdefault(w[1], {"size": None, "pins": []})
        elif macro is None:
            continue
        elif w[0] == "SIZE" and pin is None:
            macro["size"] = _size(w, where)
        elif w[0] == "PIN":
            pin = [w[1], None, None]
        elif pin is not None and w[0] in ("DIRECTION", "USE") and len(w) > 1:
            pin[1 if w[0] == "DIRECTION" else 2] = w[1]
        elif w[0] == "END" and len(w) == 2:
            if pin is not None and w[1] == pin[0]:
                macro["pins"].append(tuple(pin))
                pin = None
            elif pin is None and w[1] in macros and macros[w[1]] is macro:
                macro = None
    if not isinstance(site, tuple):
        if need_site:
            raise DocError(f"{path}: no SITE with a SIZE")
        site = None
    for name, m in macros.items():
        if m["size"] is None:
            raise DocError(f"{path}: MACRO {name} has no SIZE")
    return site, macros


def _size(w, where):
    try:
        if len(w) == 4 and w[2] == "BY":
            return float(w[1]), float(w[3])
    except ValueError:
        pass
    raise DocError(f"{where}: bad SIZE '{' '.join(w)}'")
