"""Kit model files"""
import re
from functools import lru_cache
from pathlib import Path

from . import SizerError

PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"
DIODE = "diode_pw2nd_05v5"
PREFIX = "sky130_fd_pr__"
QUOTES = "\"'"
RESCAP = {"nom": "typical"}

MIM_PARAMETER = re.compile(r"^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*"
                           r"\s*([-+0-9.eE]+)\s*\}", re.M)


@lru_cache(maxsize=None)
def statements(path):
    """Logical lines of a SPICE file, with comments dropped and continuations joined."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise SizerError(f"{path}: cannot read the model file ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s;|\s\$\s", line)[0].rstrip()
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return tuple(lines)


def section_statements(library, section, depth=0):
    """Statements of one .lib section with every .include and nested .lib expanded."""
    if depth > 20:
        raise SizerError(f"{library}: .include chain deeper than 20 files")
    library = Path(library)
    found = False
    inside = False
    result = []
    for line in statements(library):
        words = line.split()
        keyword = words[0].lower()
        if not inside:
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                inside = found = True
            continue
        if keyword == ".endl":
            break
        result.extend(expand(line, library.parent, depth))
    if not found:
        raise SizerError(f"{library}: no section {section}")
    return result


@lru_cache(maxsize=None)
def section_lines(library, section):
    """The statements of one section of a kit library, each .include and nested .lib given its absolute path.

    ngspice reads the whole library file for every .lib statement, and a deck that names the section's
    files itself runs faster: the fpn testbench on the extracted cells took 6.9 s with the .lib statement
    and 1.1 s with these lines, with the same figures printed (one run each).
    """
    library = Path(library)
    lines, inside, found = [], False, False
    for line in statements(library):
        words = line.split()
        keyword = words[0].lower()
        if not inside:
            inside = found = keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower()
            continue
        if keyword == ".endl":
            return tuple(lines)
        if keyword in (".include", ".inc") and len(words) == 2:
            line = f".include {(library.parent / words[1].strip(QUOTES)).resolve()}"
        elif keyword == ".lib" and len(words) == 3:
            line = f".lib {(library.parent / words[1].strip(QUOTES)).resolve()} {words[2]}"
        lines.append(line)
    raise SizerError(f"{library}: {'no .endl closes' if found else 'no'} section {section}")


def section_names(library):
    """Names of the .lib sections of a kit library, in lower case."""
    return {line.split()[1].lower() for line in statements(Path(library))
            if len(line.split()) == 2 and line.split()[0].lower() == ".lib"}


def corner_lines(library, section, res="nom", cap="nom"):
    """A section's lines with the resistor and capacitor corner's files in place of the nominal ones.

    signoff writes a corner the same way: parameters_res_RES and parameters_cap_CAP in place of the nominal
    parameter files, and rescap/res_RES__cap_CAP in place of res_typical__cap_typical, with nom named typical
    there.
    """
    lines = section_lines(library, section)
    if res == "nom" and cap == "nom":
        return lines
    swaps = {
        "parameters_res_nom.spice": f"parameters_res_{res}.spice",
        "parameters_cap_nom.spice": f"parameters_cap_{cap}.spice",
        "res_typical__cap_typical": f"res_{RESCAP.get(res, res)}__cap_{RESCAP.get(cap, cap)}",
    }

    # the combined set names its parameter files, and every set names its legacy rescap files
    needed = set(swaps) if any("/parameters_" in line for line in lines) else {"res_typical__cap_typical"}
    found, result = set(), []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) == 2:
            folder, name = Path(words[1]).parent, Path(words[1]).name
            for nominal, wanted in swaps.items():
                if name.startswith(nominal):
                    path = folder / name.replace(nominal, wanted, 1)
                    if not path.is_file():
                        raise SizerError(f"{path}: the kit has no file for res {res} and cap {cap}")
                    line = f".include {path}"
                    found.add(nominal)
        result.append(line)
    lacking = needed - found
    if lacking:
        raise SizerError(f"{library} section {section}: no {', '.join(sorted(lacking))} line to set res {res} and "
                         f"cap {cap} on")
    return tuple(result)


def file_statements(path, depth):
    if depth > 20:
        raise SizerError(f"{path}: .include chain deeper than 20 files")
    result = []
    for line in statements(path):
        result.extend(expand(line, Path(path).parent, depth))
    return result


def expand(line, folder, depth):
    words = line.split()
    keyword = words[0].lower()
    if keyword in (".include", ".inc") and len(words) >= 2:
        return file_statements((folder / words[1].strip(QUOTES)).resolve(), depth + 1)
    if keyword == ".lib" and len(words) == 3:
        return section_statements((folder / words[1].strip(QUOTES)).resolve(), words[2], depth + 1)
    return [line]


def model_bins(library, section, kind):
    """Parameters of every binned model card behind the kit's subcircuit for one device."""
    lines = section_statements(library, section)
    subckt = f"{PREFIX}{kind}".lower()
    model = None
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
        elif inside and keyword == ".ends":
            break
        elif inside and keyword.startswith("m") and len(words) > 5:
            model = words[5].lower()
    if model is None:
        raise SizerError(f"{library} section {section}: no subcircuit {subckt} with a transistor inside")

    bins = []
    for line in lines:
        words = line.split()
        if words[0].lower() != ".model" or len(words) < 3:
            continue
        name = words[1].lower()
        if name != model and not re.fullmatch(re.escape(model) + r"\.\d+", name):
            continue
        card = {"name": name}
        for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s=]+)", line.split(None, 3)[3] if len(words) > 3 else ""):
            try:
                card[key.lower()] = float(value)
            except ValueError:
                card[key.lower()] = value
        bins.append(card)
    if not bins:
        raise SizerError(f"{library} section {section}: no model cards {model}")
    return bins


def size_limits(library, section, kind):
    """W and L limits over the model bins, in um."""
    bins = model_bins(library, section, kind)
    limits = {}
    for key, pick in (("wmin", min), ("wmax", max), ("lmin", min), ("lmax", max)):
        values = [card[key] for card in bins if isinstance(card.get(key), float)]
        if len(values) != len(bins):
            raise SizerError(f"{library} section {section}: a {kind} model card lacks a numeric {key}")
        limits[key] = pick(values) * 1e6
    return {"w_min_um": limits["wmin"], "w_max_um": limits["wmax"], "l_min_um": limits["lmin"], "l_max_um": limits["lmax"]}



def narrowest_limits(library, sections, kinds=(PFET, NFET)):
    """W and L limits of each device that hold in every section named."""
    limits = {}
    for kind in kinds:
        found = [size_limits(library, section, kind) for section in sorted(sections)]
        limits[kind] = {
            "w_min_um": max(item["w_min_um"] for item in found), "w_max_um": min(item["w_max_um"] for item in found),
            "l_min_um": max(item["l_min_um"] for item in found), "l_max_um": min(item["l_max_um"] for item in found),
        }
    return limits


def mim_model(library, cap):
    """Area capacitance and edge growth of cap_mim_m3_1 at one capacitor corner, from the kit's parameter file.

    The model is C = ca (W + dw) (L + dw). Every section of the kit's library sets corner_factor to 1.
    """
    path = Path(library).parent / "continuous" / f"parameters_cap_{cap}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizerError(f"{path}: cannot read the MIM capacitor parameters ({error.strerror})") from None
    found = {name: float(base) + float(step) for name, base, step in MIM_PARAMETER.findall(text)}
    lacking = [name for name in ("sw_cap_mim_ca", "sw_cap_mim_dw") if name not in found]
    if lacking:
        raise SizerError(f"{path}: no {', '.join(lacking)} in the form {{A+corner_factor*B}}")
    return {"cap": cap, "ca_f_um2": found["sw_cap_mim_ca"], "dw_um": found["sw_cap_mim_dw"] * 1e6}
