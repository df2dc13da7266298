"""The kit's FET models of one corner section, without the rest of the library.

`.lib sky130.lib.spice tt` loads every device kind and costs ~7 s per ngspice run; the
FETs alone (the section's .param lines, its parameters_* files, models_global and
models_fet) load in ~0.1 s and give identical results for netlists of the standard FETs. The
kit's own cells also use special_nfet_01v8 (not in models_fet): fet_models(special=True) adds
that model's files, as the section's corners/<section>.spice includes them. flow/bench/clk2q.py
keeps the full library for kit netlists. The C++ tool does the same as fet_models
(tool/src/char/deck.cpp, fet_models).
"""
import os


def spice_lib():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                        "libs.tech", "combined", "sky130.lib.spice")


def fet_models(section, lib=None, special=False):
    """Deck lines loading the FET models of `section` ('tt', 'ss', 'ff' ...) of the kit's
    combined library, with special=True also sky130_fd_pr__special_nfet_01v8's. Raises OSError /
    ValueError naming the file on a missing section or model."""
    lib = lib or spice_lib()
    out = _fets(section, lib)
    if special:
        out += _special_nfet(section, lib)
    return out


def _special_nfet(section, lib):
    corner = os.path.join(os.path.dirname(lib), "corners", section + ".spice")
    out = []
    with open(corner) as f:
        for ln in f:
            t = ln.split()
            if len(t) >= 2 and t[0] == ".include" and "special_nfet_01v8__" in t[1]:
                out.append(f'.include "{os.path.normpath(os.path.join(os.path.dirname(corner), t[1].strip(chr(34))))}"')
    if not out:
        raise ValueError(f"{corner}: no sky130_fd_pr__special_nfet_01v8 model files")
    return out


def _fets(section, lib):
    base = os.path.dirname(lib)
    out, inside, found, fets = [f"* FET models of section {section} of {lib}"], False, False, 0
    with open(lib) as f:
        for ln in f:
            t = ln.split()
            if len(t) >= 2 and t[0] == ".lib" and t[1] == section:
                inside = found = True
                continue
            if not inside:
                continue
            if t and t[0] == ".endl":
                break
            if t and t[0] == ".param":
                out.append(ln.rstrip("\n"))
            if len(t) >= 2 and t[0] == ".include":
                rel = t[1].strip('"')
                name = os.path.basename(rel)
                if name.startswith("parameters_") or name in ("models_global.spice", "models_fet.spice"):
                    out.append(f'.include "{os.path.join(base, rel)}"')
                    fets += name == "models_fet.spice"
    if not found or not fets:
        raise ValueError(f"{lib}: no section {section} with models_fet.spice")
    return out
